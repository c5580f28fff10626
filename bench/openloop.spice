Gaspar openloop: DC gain of the core amplifier, loop closed at DC by a bench inductor
* The amplifier is biased by the channel's own bias block and loaded by
* the sensor and the shaper, as in the channel.

* SUPPLIES AND REFERENCE
vchannel vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
iset nref 0 5u

* BIAS DAC STAND-IN, TRIM AND POWER-DOWN LOW
.include bench/fixture/controls.spice
rpd 0 pd 1k

* AMPLIFIER, BIAS AND SHAPER LOAD
xbias iref pd pdb trim3 trim2 trim1 trim0 vbn vbp vcasn ir vbl fast rsrc rsrc vdd 0 gaspar_bias
xamp in csa vbn vbp vcasn vdd 0 gaspar_amp
xshaper csa sh vbl 0 gaspar_shaper
csensor in 0 1p
ccsa csa 0 10f

* DC FEEDBACK AND AC DRIVE
lfeedback csa in 1G
cdrive drive in 1
vdrive drive 0 DC 0 AC 1

.control
op
let vfold = v(xamp.fold)
echo "levels: in $&v(in) csa $&v(csa) V"
ac dec 10 0.1 1g
let gain = db(v(csa)/v(in))
meas ac gain_1hz find gain at=1
meas ac unity_hz when gain=0
let gain_db = gain_1hz
echo "gain_db = $&gain_db"
.endc
.end
