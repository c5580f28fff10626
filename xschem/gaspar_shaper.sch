v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=csa}
C {devices/opin.sym} -400 -570 0 0 {name=p2 lab=sh}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=vbl}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1A model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=cr}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=csa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1B model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 lab=cr}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 lab=csa}
T {C1 = 1 pF in two 0.5 pF plates, so capm stays under 20 um
bottom plate (m3) on csa, the driven side} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R1A L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=cr}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=r1n1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 0 0 0 {name=R1B L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l8 lab=r1n1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=r1n2}
C {devices/lab_pin.sym} 400 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 0 0 0 {name=R1C L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 lab=r1n2}
C {devices/lab_pin.sym} 540 30 0 0 {name=l12 lab=r1n3}
C {devices/lab_pin.sym} 520 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 0 0 0 {name=R1D L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l14 lab=r1n3}
C {devices/lab_pin.sym} 660 30 0 0 {name=l15 lab=r1n4}
C {devices/lab_pin.sym} 640 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 0 0 0 {name=R1E L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l17 lab=r1n4}
C {devices/lab_pin.sym} 780 30 0 0 {name=l18 lab=r1n5}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R1F L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l20 lab=r1n5}
C {devices/lab_pin.sym} 900 30 0 0 {name=l21 lab=vbl}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=vss}
T {R1 = 0.84 MOhm in 6 units. The unit length puts the peak at 0.96 us at tt in the channel, midway in ratio between
the limits at the crossings ff_hot_rchigh and ss_cold_rclow with the reset on the vdd well,
with tauF, the core's output resistance, the poly capacitance and the follower load included} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 200 0 0 {name=R2A L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l23 lab=cr}
C {devices/lab_pin.sym} 300 230 0 0 {name=l24 lab=r2n1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 200 0 0 {name=R2B L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l26 lab=r2n1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l27 lab=r2n2}
C {devices/lab_pin.sym} 400 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 200 0 0 {name=R2C L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 170 0 0 {name=l29 lab=r2n2}
C {devices/lab_pin.sym} 540 230 0 0 {name=l30 lab=r2n3}
C {devices/lab_pin.sym} 520 200 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 200 0 0 {name=R2D L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 170 0 0 {name=l32 lab=r2n3}
C {devices/lab_pin.sym} 660 230 0 0 {name=l33 lab=r2n4}
C {devices/lab_pin.sym} 640 200 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 200 0 0 {name=R2E L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 170 0 0 {name=l35 lab=r2n4}
C {devices/lab_pin.sym} 780 230 0 0 {name=l36 lab=r2n5}
C {devices/lab_pin.sym} 760 200 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 200 0 0 {name=R2F L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l38 lab=r2n5}
C {devices/lab_pin.sym} 900 230 0 0 {name=l39 lab=r2n6}
C {devices/lab_pin.sym} 880 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 360 0 0 {name=R2G L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l41 lab=r2n6}
C {devices/lab_pin.sym} 300 390 0 0 {name=l42 lab=r2n7}
C {devices/lab_pin.sym} 280 360 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 360 0 0 {name=R2H L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l44 lab=r2n7}
C {devices/lab_pin.sym} 420 390 0 0 {name=l45 lab=r2n8}
C {devices/lab_pin.sym} 400 360 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 360 0 0 {name=R2I L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 330 0 0 {name=l47 lab=r2n8}
C {devices/lab_pin.sym} 540 390 0 0 {name=l48 lab=r2n9}
C {devices/lab_pin.sym} 520 360 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 360 0 0 {name=R2J L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 330 0 0 {name=l50 lab=r2n9}
C {devices/lab_pin.sym} 660 390 0 0 {name=l51 lab=r2n10}
C {devices/lab_pin.sym} 640 360 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 360 0 0 {name=R2K L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 330 0 0 {name=l53 lab=r2n10}
C {devices/lab_pin.sym} 780 390 0 0 {name=l54 lab=r2n11}
C {devices/lab_pin.sym} 760 360 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 360 0 0 {name=R2L L=141.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 330 0 0 {name=l56 lab=r2n11}
C {devices/lab_pin.sym} 900 390 0 0 {name=l57 lab=sh}
C {devices/lab_pin.sym} 880 360 0 0 {name=l58 lab=vss}
T {R2 = 1.69 MOhm, 12 units of the R1 unit, so R2/R1 = 2 tracks} 260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l59 lab=sh}
C {devices/lab_pin.sym} 0 330 0 0 {name=l60 lab=vss}
T {C2 = 0.5 pF, the C1 plate} -40 350 0 0 0.2 0.2 {}
T {Written by xschem/draw_shaper_buffer.py} -400 -700 0 0 0.3 0.3 {}
