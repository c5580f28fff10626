Gaspar amp charge-loop gain and phase margin with stand-in bias

* SUPPLY
Vdd vdd 0 {vdd}

* STAND-IN BIAS
Ibn vdd vbn 4u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Ibp vbp 0 4u
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* Cascode gate from a replica of M3 over a triode stack of sink units, so the fold node sits near 0.27 V.
Icas vdd vcasn 4u
XCR vcasn vcasn stack0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XCS1 stack0 vcasn stack1 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCS2 stack1 vcasn stack2 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCS3 stack2 vcasn stack3 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCS4 stack3 vcasn stack4 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCS5 stack4 vcasn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* AMPLIFIER
Xamp in csa vbn vbp vcasn vdd 0 gaspar_amp

* LOOP BROKEN AT THE GATE OF M1
* The return node carries the sensor, the reset cell and a copy of M1 whose drain follows the real one, so it loads Cf as the gate does.
Lloop csa in 1G
Cdrive in drive 1
Vdrive drive 0 dc 0 ac 1
Lreturn return in 1G
Csensor return 0 1p
Bdrain drain_copy 0 V=v(xamp.drain1)
XM1copy drain_copy return vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0
Xreset return csa vg ir pd pdb 0 vbp hold hold vdd 0 gaspar_reset
Ir ir 0 10n
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* WAKE CASE
* The second run holds the gate of MR at vss, as just after power-down release.
.param wake=0
Vwake vg_forced 0 0
Rwake vg vg_forced {wake ? 1 : 1e15}

* SHAPER-LIKE LOAD
C1 csa sh 1p
R1 sh vbl 1Meg
R2 sh c2 2Meg
C2 c2 0 0.5p
Vbl vbl 0 0.4

.control
op
ac dec 20 1e3 1e9
let loop = v(return)/v(in)
let loop_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac low_db find loop_db at=1e4
meas ac crossover when loop_db=0
meas ac pm_deg find phase when loop_db=0
let crossover_mhz = crossover/1e6
echo "loop_db = $&low_db"
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"

alterparam wake=1
reset
ac dec 20 1e3 1e9
let loop = v(return)/v(in)
let loop_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac wake_crossover when loop_db=0
meas ac wake_pm_deg find phase when loop_db=0
let wake_crossover_mhz = wake_crossover/1e6
echo "wake_crossover_mhz = $&wake_crossover_mhz"
echo "wake_pm_deg = $&wake_pm_deg"
.endc
.end
