gaspar_bias dc levels, line currents and trim codes
.param pdlevel=0 code3=1 code2=0 code1=0 code0=0
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* REFERENCE CURRENT FROM A BENCH MIRROR
Iset bg 0 5u
XMB1 bg bg vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMB2 irm bg vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Viref irm iref 0

* CONTROLS THROUGH 1 KOHM
Vpd pds 0 {pdlevel*vdd}
Rpd pds pd 1k
Vt3 t3s 0 {code3*vdd}
Rt3 t3s trim3 1k
Vt2 t2s 0 {code2*vdd}
Rt2 t2s trim2 1k
Vt1 t1s 0 {code1*vdd}
Rt1 t1s trim1 1k
Vt0 t0s 0 {code0*vdd}
Rt0 t0s trim0 1k

X1 iref pd pdb trim3 trim2 trim1 trim0 vbn vbp vcasn ir vbl fast rsrc rsrc vdd 0 gaspar_bias


* LOADS ON THE LINES
Vload vddl 0 {vdd}
Vfold fold 0 0.3
XMS0 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMS1 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMS2 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMS3 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMS4 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMS5 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMS6 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMS7 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMS8 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMS9 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMS10 fold vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Vcd cd 0 1.3
XM3 cd vcasn cs 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Ics cs 0 4u
Vpl pl 0 1
XML0 pl vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMLF0 out vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMLF1 out vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMLF2 out vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMLF3 out vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMLF4 out vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMFL0 0 vbl out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XMFL1 0 vbl out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XMFL2 0 vbl out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XMFL3 0 vbl out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XMFL4 0 vbl out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XMFL5 0 vbl out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XMFL6 0 vbl out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XMFL7 0 vbl out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XMFL8 0 vbl out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XMFL9 0 vbl out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
Vir ir 0 0.8

.control
op
echo vbn = $&v(vbn)
echo vbp = $&v(vbp)
echo vcasn = $&v(vcasn)
echo fold = $&v(cs)
echo pdb = $&v(pdb)
let i_vbn_unit = -i(Vfold)/11*1e6
let i_vbp_unit = i(Vpl)*1e6
let ir_na = -i(Vir)*1e9
let idd_ua = -i(Vdd)*1e6
let iref_ua = i(Viref)*1e6
let total_ua = idd_ua + iref_ua
echo i_vbn_unit_ua = $&i_vbn_unit
echo i_vbp_unit_ua = $&i_vbp_unit
echo ir_na = $&ir_na
echo vbl = $&v(vbl)
echo out = $&v(out)
echo tap = $&v(x1.tap)
let amp_offset_mv = (v(x1.rsrc) - v(x1.tap))*1e3
echo amp_offset_mv = $&amp_offset_mv
echo tail = $&v(x1.tail)
echo om = $&v(x1.om)
let follower_mv = (v(out) - v(x1.rsrc))*1e3
echo follower_mv = $&follower_mv
echo idd_ua = $&idd_ua
echo iref_ua = $&iref_ua
echo total_ua = $&total_ua

setplot const
let outs = vector(16)
let vbls = vector(16)
let code = 0
while code < 16
  let b3 = floor(const.code/8)
  let b2 = floor(const.code/4) - 2*b3
  let b1 = floor(const.code/2) - 4*b3 - 2*b2
  let b0 = const.code - 8*b3 - 4*b2 - 2*b1
  alterparam code3 = $&b3
  alterparam code2 = $&b2
  alterparam code1 = $&b1
  alterparam code0 = $&b0
  reset
  op
  let vout = v(out)
  let vbase = v(vbl)
  let const.outs[const.code] = vout
  let const.vbls[const.code] = vbase
  let index = const.code
  echo code = $&index vbl = $&vbase out = $&vout
  let const.code = const.code + 1
end
setplot const
let lsb_mv = (outs[15] - outs[0])/15*1e3
let steps = (outs[1,15] - outs[0,14])*1e3
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let vbl_min = vecmin(vbls)
let out_1000 = outs[8]
echo lsb_mv = $&lsb_mv
echo step_min_mv = $&step_min_mv
echo step_max_mv = $&step_max_mv
echo vbl_min = $&vbl_min
echo out_1000 = $&out_1000
.endc
.end
