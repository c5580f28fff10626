.subckt gaspar_reset in csa vg ir pd pdb fast vbp hold sink vdd vss
XMR1 series1 vg in vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMWK wakemid wake in vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
XMSW replica pd csa csa sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XMLK in sink vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1
XMFB irg settleb vg vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XRWK1 wakemid wakeres1 vss sky130_fd_pr__res_high_po_0p35 L=90 mult=1 m=1
.ends gaspar_reset

.subckt gaspar_amp in csa vbn vbp vcasn vdd vss
X0 drain1 in vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.18
X19 fold vcasn csa vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
Cw0 csa fold 3.764e-16
.ends
