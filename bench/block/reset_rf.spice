Gaspar reset RF against absolute temperature, and its sleep current

* SUPPLY
Vdd vdd 0 {vdd}
Vddreset vdd_reset 0 {vdd}
Vddsleep vdd_sleep 0 {vdd}

* LEVEL OF IN AND CSA
* An amplifier with stand-in bias and in tied to csa gives the corner's own DC level.
Ibn vdd vbn 4u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Ibp vbp 0 4u
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Icas vdd vcasn 4u
XCR vcasn vcasn stack0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XCS1 stack0 vcasn stack1 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCS2 stack1 vcasn stack2 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCS3 stack2 vcasn stack3 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCS4 stack3 vcasn stack4 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCS5 stack4 vcasn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xamp level level vbn vbp vcasn vdd 0 gaspar_amp

* RESET IN OPERATION
Bcsa csa 0 V=v(level)
Bin in_bias 0 V=v(level)
Vstep in_drive in_bias dc 0 ac 1
Vmeter in_drive in 0
Ir ir 0 10n
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xreset in csa vg ir pd pdb 0 vbp hold hold vdd_reset 0 gaspar_reset
Btemp temperature 0 V=temper

* RESET JUST AFTER RELEASE
* The gate of MR is held at vss, as C_f holds it at release, to read the on-resistance.
Bin_wake in_wake_bias 0 V=v(level)
Vstep_wake in_wake_drive in_wake_bias dc 0 ac 1
Vmeter_wake in_wake_drive in_wake 0
Vvg_wake vg_wake 0 0
Ir_wake ir_wake 0 10n
Xwake in_wake csa vg_wake ir_wake pd pdb 0 vbp hold_wake hold_wake vdd 0 gaspar_reset

* RESET IN POWER-DOWN
* csa and in are left to the pull-up and the bias sink is off, as in the channel.
Xsleep in_sleep csa_sleep vg_sleep ir_sleep vdd_sleep 0 vdd_sleep vdd_sleep hold_sleep hold_sleep vdd_sleep 0 gaspar_reset

.control
op
let replica_drop = 1000*(v(csa)-v(xreset.replica))
let sleep = -1e9*i(Vddsleep)
let supply = -1e9*i(Vddreset)
let expected = 1.035*(v(temperature)+273.15)/300.15
set level_v = $&v(level)
set vg_v = $&v(vg)
set ir_v = $&v(ir)
set replica_drop_mv = $&replica_drop
let replica_vds = 1000*(v(xreset.replica)-v(xreset.replica_drain))
set replica_vds_mv = $&replica_vds
set sleep_na = $&sleep
set reset_na = $&supply
set expected_gohm = $&expected
ac lin 1 1 1
let rf_gohm = 1/real(i(Vmeter))/1e9
let wake_mohm = 1/real(i(Vmeter_wake))/1e6
let rf_error_pct = 100*(rf_gohm/op1.expected-1)
echo "rf_gohm = $&rf_gohm"
echo "expected_gohm = $expected_gohm"
echo "rf_error_pct = $&rf_error_pct"
echo "wake_mohm = $&wake_mohm"
echo "level_v = $level_v"
echo "vg_v = $vg_v"
echo "ir_v = $ir_v"
echo "replica_drop_mv = $replica_drop_mv"
echo "replica_vds_mv = $replica_vds_mv"
echo "reset_na = $reset_na"
echo "sleep_na = $sleep_na"
.endc
.end
