Gaspar reset: small-signal resistance of MR at the channel's operating point against N^2 UT / 10 nA
* The channel is built from its leaves as in netlist/gaspar.spice, with a
* meter in the ir line. A copy of the reset is then set to the channel's
* levels of in and csa and to its Ir, and its own replica sets its gate.
* The test voltage is on csa, as a pulse moves it, and ir is held by a
* bench capacitor, so vg does not follow the test, as it does not follow a
* pulse.

* SUPPLIES AND REFERENCE
vchannel vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
iset nref 0 5u

* BIAS DAC STAND-IN, TRIM AND POWER-DOWN LOW
.include bench/fixture/controls.spice
rpd 0 pd 1k

* CHANNEL
xamp in csa vbn vbp vcasn vdd 0 gaspar_amp
xreset in csa vg ir_reset pd pdb fast vbp hold hold vdd 0 gaspar_reset
xshaper csa sh vbl 0 gaspar_shaper
xbuffer sh out vbp vdd 0 gaspar_buffer
xbias iref pd pdb trim3 trim2 trim1 trim0 vbn vbp vcasn ir vbl fast rsrc rsrc vdd 0 gaspar_bias
vir ir_reset ir 0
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
csensor in 0 1p
cload out 0 1p

* RESET UNDER TEST
* Its servo sink is held off: with in and csa forced, the servo would
* integrate to a rail and MLK's conductance would count as RF.
xcopy in_copy csa_copy vg_copy ir_copy pd pdb_copy fast_copy vbp hold_copy 0 vdd 0 gaspar_reset
vin_copy in_copy 0 DC 1
vcsa_copy csa_copy 0 DC 1 AC 1
iir_copy ir_copy 0 DC 10n
cir_copy ir_copy 0 1
vpdb_copy pdb_copy 0 {vdd}
vfast_copy fast_copy 0 0
btemperature temperature 0 V=temper

* The intended RF is N^2 UT / Ir with N = 20 and Ir = 10 nA, 1.035 GOhm at 27 C.
.control
op
set in_level = $&v(in)
set csa_level = $&v(csa)
let ir_channel = i(vir)
set ir_level = $&ir_channel
let offset_mv = 1000*(v(in) - v(csa))
echo "channel: in $in_level V, csa $csa_level V, in - csa $&offset_mv mV, Ir $ir_level A"
let ut = 8.617333e-5*(v(temperature) + 273.15)
let mc_vds_ut = (v(xreset.replica_drain) - v(ir))/ut
let mrep_vds_ut = (v(xreset.replica) - v(xreset.replica_drain))/ut
echo "replica: irg $&v(xreset.irg) V, ir $&v(ir) V, MREP Vds $&mrep_vds_ut UT"
echo "mc_vds_ut = $&mc_vds_ut"
alter vin_copy dc = $in_level
alter vcsa_copy dc = $csa_level
alter iir_copy dc = $ir_level
op
let intended = 1.035e9*(v(temperature) + 273.15)/300.15
echo "copy: vg $&v(vg_copy) V, channel vg $&v(vg) V"
ac lin 1 1 1
let rf = 1/real(i(vin_copy))
let rf_gohm = rf/1e9
let rf_error_pct = 100*(rf/op2.intended - 1)
echo "rf_gohm = $&rf_gohm"
echo "rf_error_pct = $&rf_error_pct"
.endc
.end
