Gaspar loop: charge-loop phase margin with a Tian probe at csa
* The leaves are connected as in netlist/gaspar.spice, with the probe
* between the amplifier output and the rest of csa. Keep the two alike.

* SUPPLIES AND REFERENCE
vchannel vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
iset nref 0 5u

* BIAS DAC STAND-IN, TRIM AND POWER-DOWN LOW
.include bench/fixture/controls.spice
rpd 0 pd 1k

* CHANNEL WITH THE PROBE
xamp in csa_amp vbn vbp vcasn vdd 0 gaspar_amp
vprobe csa csa_amp DC 0 AC 1
iprobe 0 csa_amp DC 0 AC 0
xreset in csa vg ir pd pdb fast vbp hold hold vdd 0 gaspar_reset
xshaper csa sh vbl 0 gaspar_shaper
xbuffer sh out vbp vdd 0 gaspar_buffer
xbias iref pd pdb trim3 trim2 trim1 trim0 vbn vbp vcasn ir vbl fast rsrc rsrc vdd 0 gaspar_bias
cw_in in 0 5f
cw_csa csa 0 10f
cw_sh sh 0 10f
cw_out out 0 10f
cw_vbl vbl 0 15f
cw_ir ir 0 15f
cw_vbn vbn 0 20f
cw_vbp vbp 0 25f
cw_vcasn vcasn 0 20f
cw_pdb pdb 0 20f
cw_fast fast 0 20f

* SENSOR AND LOAD
csensor in 0 1p
cload out 0 1p

* Tian's method: one run with the series voltage, one with the shunt
* current, both at the probe. T is the return ratio, positive at DC.
.control
ac dec 20 1 10g
let tv = -v(csa_amp)/v(csa)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 10g
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tphase = 180/pi*cph(t)
meas ac crossover_hz when tdb=0 fall=1
meas ac phase_deg find tphase at=crossover_hz
let pm_deg = 180 + phase_deg
echo "pm_deg = $&pm_deg"
echo "crossover at $&crossover_hz Hz"
.endc
.end
