Gaspar amp and reset, one MIP into the sensor node with stand-in bias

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

* REPLICA CURRENT AND POWER-DOWN LINES
Ir ir 0 10n
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* CORE
Xamp in csa vbn vbp vcasn vdd 0 gaspar_amp
Xreset in csa vg ir pd pdb 0 vbp hold hold vdd 0 gaspar_reset

* SENSOR AND ONE MIP
Csensor in 0 1p
Imip 0 in PULSE(0 6.4u 5u 10p 10p 0.1n 1)

* SHAPER-LIKE LOAD
C1 csa sh 1p
R1 sh vbl 1Meg
R2 sh c2 2Meg
C2 c2 0 0.5p
Vbl vbl 0 0.4

.control
op
set in_v = $&v(in)
set csa_v = $&v(csa)
set vg_v = $&v(vg)
set ir_v = $&v(ir)
set fold_v = $&v(xamp.fold)
tran 1n 125u 0 20n
meas tran baseline avg v(csa) from=3u to=4.9u
meas tran bottom min v(csa) from=5u to=8u
let step = baseline-bottom
let target = baseline-step*exp(-1)
meas tran recovered when v(csa)=target rise=1 td=5.2u
let step_mv = 1000*step
let decay_us = (recovered-5e-6)/1e-6
let charge_fc = step*20e-15/1e-15
echo "csa_step_mv = $&step_mv"
echo "decay_us = $&decay_us"
echo "in_v = $in_v"
echo "csa_v = $csa_v"
echo "fold_v = $fold_v"
echo "vg_v = $vg_v"
echo "ir_v = $ir_v"
.endc
.end
