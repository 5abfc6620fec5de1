v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1200 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 100 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1200 -150 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 400 -250 0 1 {name=p5 lab=out}
C {devices/opin.sym} 400 150 0 1 {name=p6 lab=outb}
C {devices/ipin.sym} -1200 200 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -1200 400 0 0 {name=p8 lab=t3}
C {devices/ipin.sym} -1200 430 0 0 {name=p9 lab=t2}
C {devices/ipin.sym} -1200 460 0 0 {name=p10 lab=t1}
C {devices/ipin.sym} -1200 490 0 0 {name=p11 lab=t0}
C {devices/ipin.sym} -1200 520 0 0 {name=p12 lab=tsign}
C {sky130_fd_pr/res_high_po.sym} -1000 -330 0 0 {name=R2 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 -330 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1000 -360 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {1.4 kohm, gain 1.3 at 2 GHz into the coupling load} -980 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -800 -330 0 0 {name=R1 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -820 -330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -800 -360 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {as R2} -780 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -150 0 0 {name=M2 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -150 0 1 {name=l5 sig_type=std_logic lab=vss}
T {input pair, as in the first converter} -1180 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -820 -150 0 0 {name=M3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -800 -150 0 1 {name=l6 sig_type=std_logic lab=vss}
T {as M2} -790 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -920 -20 0 0 {name=M1 L=0.5 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -900 10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -900 -20 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 units of nbias, 500 uA for the larger coupling load} -1180 20 0 0 0.2 0.2 {}
C {devices/capa.sym} -840 -40 0 0 {name=Cw1 m=1 value=1f}
C {devices/lab_pin.sym} -840 -10 0 1 {name=l9 sig_type=std_logic lab=vss}
T {wire} -820 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} -700 -240 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} -700 -210 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wire} -680 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -280 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {ac coupling, 0.7 of the swing onto the larger inverter} -570 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} -700 90 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} -700 120 0 1 {name=l11 sig_type=std_logic lab=vss}
T {wire} -680 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 120 0 0 {name=C2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {as C1} -570 100 0 0 0.2 0.2 {}
C {devices/capa.sym} -580 -190 0 0 {name=Cw4 m=1 value=1f}
C {devices/lab_pin.sym} -580 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {wire} -560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -300 0 0 {name=M5 L=0.7 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -400 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {low threshold, 4x the first area for matching} -390 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -200 0 0 {name=M4 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -400 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {self-biased at its trip point, W and L doubled} -390 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -520 -130 0 0 {name=R3 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -540 -130 0 0 {name=l17 sig_type=std_logic lab=vss}
T {23 kohm, settles in about 10 ns} -500 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} -440 -70 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} -440 -40 0 1 {name=l18 sig_type=std_logic lab=vss}
T {wire} -420 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 -300 0 0 {name=M17 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {gain stage, twice the width, trims on its output} -250 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 -200 0 0 {name=M16 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -170 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -240 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {n:p 2:5 keeps its trip near that of M4} -250 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 -190 0 0 {name=Cw10 m=1 value=2f}
C {devices/lab_pin.sym} -200 -160 0 1 {name=l23 sig_type=std_logic lab=vss}
T {wire} -180 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 0 {name=M7 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -330 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {drives clkinv_8 and 30 fF} -90 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 -200 0 0 {name=M6 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -170 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
T {as M7} -90 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 -220 0 0 {name=Cw6 m=1 value=3f}
C {devices/lab_pin.sym} 340 -190 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wire} 360 -230 0 0 0.2 0.2 {}
C {devices/capa.sym} -580 210 0 0 {name=Cw7 m=1 value=1f}
C {devices/lab_pin.sym} -580 240 0 1 {name=l29 sig_type=std_logic lab=vss}
T {wire} -560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 100 0 0 {name=M9 L=0.7 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -400 70 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 100 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {as M5} -390 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 200 0 0 {name=M8 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -400 230 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 200 0 1 {name=l33 sig_type=std_logic lab=vss}
T {as M4} -390 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -520 270 0 0 {name=R4 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -540 270 0 0 {name=l34 sig_type=std_logic lab=vss}
T {as R3} -500 260 0 0 0.2 0.2 {}
C {devices/capa.sym} -440 330 0 0 {name=Cw8 m=1 value=2f}
C {devices/lab_pin.sym} -440 360 0 1 {name=l35 sig_type=std_logic lab=vss}
T {wire} -420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 100 0 0 {name=M19 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 70 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 100 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {as M17} -250 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 200 0 0 {name=M18 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 230 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -240 200 0 1 {name=l39 sig_type=std_logic lab=vss}
T {as M16} -250 250 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 90 0 0 {name=Cw11 m=1 value=2f}
C {devices/lab_pin.sym} -200 60 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wire} -180 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 100 0 0 {name=M11 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 70 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 100 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {as M7} -90 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 200 0 0 {name=M10 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as M6} -90 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 180 0 0 {name=Cw9 m=1 value=3f}
C {devices/lab_pin.sym} 340 210 0 1 {name=l45 sig_type=std_logic lab=vss}
T {wire} 360 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -190 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -190 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {a third of M7, so that the trims keep their sign at ss and -40 C} 250 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -100 0 0 {name=M12 L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -70 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l49 sig_type=std_logic lab=vss}
T {a third of M6} 250 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 40 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 10 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 40 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {as M13} 250 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 130 0 0 {name=M14 L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 160 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 130 0 1 {name=l53 sig_type=std_logic lab=vss}
T {as M12} 250 140 0 0 0.2 0.2 {}
T {inp on M3, because three inversions follow the coupling} -1180 130 0 0 0.2 0.2 {}
T {cross-coupled inverters hold out and outb complementary without setting their edges} 300 -40 0 0 0.2 0.2 {}
N -1000 -120 -1000 -90 {lab=tail}
N -1000 -90 -900 -90 {lab=tail}
N -900 -90 -840 -90 {lab=tail}
N -840 -90 -800 -90 {lab=tail}
N -800 -120 -800 -90 {lab=tail}
N -900 -90 -900 -50 {lab=tail}
N -840 -90 -840 -70 {lab=tail}
N -1200 -150 -1040 -150 {lab=inn}
N -1200 100 -880 100 {lab=inp}
N -880 -150 -880 100 {lab=inp}
N -880 -150 -840 -150 {lab=inp}
N -1200 200 -960 200 {lab=nbias}
N -960 -20 -960 200 {lab=nbias}
N -960 -20 -940 -20 {lab=nbias}
N -1000 -300 -1000 -180 {lab=pre_n}
N -1060 -300 -1000 -300 {lab=pre_n}
N -1060 -300 -1060 60 {lab=pre_n}
N -1060 60 -700 60 {lab=pre_n}
N -700 60 -600 60 {lab=pre_n}
N -600 60 -600 90 {lab=pre_n}
N -800 -300 -800 -180 {lab=pre_p}
N -800 -300 -700 -300 {lab=pre_p}
N -700 -310 -700 -300 {lab=pre_p}
N -700 -310 -600 -310 {lab=pre_p}
N -700 -300 -700 -270 {lab=pre_p}
N -600 -250 -580 -250 {lab=gate_a}
N -580 -250 -520 -250 {lab=gate_a}
N -520 -250 -460 -250 {lab=gate_a}
N -580 -250 -580 -220 {lab=gate_a}
N -460 -300 -460 -250 {lab=gate_a}
N -460 -250 -460 -200 {lab=gate_a}
N -460 -300 -440 -300 {lab=gate_a}
N -460 -200 -440 -200 {lab=gate_a}
N -520 -250 -520 -160 {lab=gate_a}
N -400 -270 -400 -250 {lab=mid_a}
N -400 -250 -400 -230 {lab=mid_a}
N -520 -100 -440 -100 {lab=mid_a}
N -440 -100 -360 -100 {lab=mid_a}
N -360 -250 -360 -100 {lab=mid_a}
N -400 -250 -360 -250 {lab=mid_a}
N -360 -250 -300 -250 {lab=mid_a}
N -300 -300 -300 -250 {lab=mid_a}
N -300 -250 -300 -200 {lab=mid_a}
N -300 -300 -280 -300 {lab=mid_a}
N -300 -200 -280 -200 {lab=mid_a}
N -240 -270 -240 -250 {lab=drive_a}
N -240 -250 -240 -230 {lab=drive_a}
N -240 -250 -200 -250 {lab=drive_a}
N -200 -250 -160 -250 {lab=drive_a}
N -200 -250 -200 -220 {lab=drive_a}
N -160 -300 -160 -250 {lab=drive_a}
N -160 -250 -160 -200 {lab=drive_a}
N -160 -300 -140 -300 {lab=drive_a}
N -160 -200 -140 -200 {lab=drive_a}
N -100 -270 -100 -250 {lab=out}
N -100 -250 -100 -230 {lab=out}
N -100 -250 160 -250 {lab=out}
N 160 -250 280 -250 {lab=out}
N 280 -250 340 -250 {lab=out}
N 340 -250 400 -250 {lab=out}
N 240 -160 240 -145 {lab=out}
N 240 -145 240 -130 {lab=out}
N 240 -145 280 -145 {lab=out}
N 280 -250 280 -145 {lab=out}
N 160 40 200 40 {lab=out}
N 160 130 200 130 {lab=out}
N 160 40 160 130 {lab=out}
N 160 -250 160 40 {lab=out}
N -600 150 -580 150 {lab=gate_b}
N -580 150 -520 150 {lab=gate_b}
N -520 150 -460 150 {lab=gate_b}
N -580 150 -580 180 {lab=gate_b}
N -460 100 -460 150 {lab=gate_b}
N -460 150 -460 200 {lab=gate_b}
N -460 100 -440 100 {lab=gate_b}
N -460 200 -440 200 {lab=gate_b}
N -520 150 -520 240 {lab=gate_b}
N -400 130 -400 150 {lab=mid_b}
N -400 150 -400 170 {lab=mid_b}
N -520 300 -440 300 {lab=mid_b}
N -440 300 -360 300 {lab=mid_b}
N -360 150 -360 300 {lab=mid_b}
N -400 150 -360 150 {lab=mid_b}
N -360 150 -300 150 {lab=mid_b}
N -300 100 -300 150 {lab=mid_b}
N -300 150 -300 200 {lab=mid_b}
N -300 100 -280 100 {lab=mid_b}
N -300 200 -280 200 {lab=mid_b}
N -240 130 -240 150 {lab=drive_b}
N -240 150 -240 170 {lab=drive_b}
N -240 150 -200 150 {lab=drive_b}
N -200 150 -160 150 {lab=drive_b}
N -200 120 -200 150 {lab=drive_b}
N -160 100 -160 150 {lab=drive_b}
N -160 150 -160 200 {lab=drive_b}
N -160 100 -140 100 {lab=drive_b}
N -160 200 -140 200 {lab=drive_b}
N -100 130 -100 150 {lab=outb}
N -100 150 -100 170 {lab=outb}
N -100 150 180 150 {lab=outb}
N 180 150 280 150 {lab=outb}
N 280 150 340 150 {lab=outb}
N 340 150 400 150 {lab=outb}
N 180 -190 200 -190 {lab=outb}
N 180 -100 200 -100 {lab=outb}
N 180 -190 180 -100 {lab=outb}
N 180 -100 180 150 {lab=outb}
N 240 70 240 85 {lab=outb}
N 240 85 240 100 {lab=outb}
N 240 85 280 85 {lab=outb}
N 280 85 280 150 {lab=outb}
N -200 -250 -200 -760 {lab=drive_a}
N -200 -760 -60 -760 {lab=drive_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -730 0 0 {name=Cta3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 -670 0 0 {name=Mta3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 -610 0 0 {name=Msa3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -670 0 0 {name=lt1 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -60 -670 0 1 {name=lt2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 -610 0 1 {name=lt3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 -580 0 1 {name=lt4 sig_type=std_logic lab=vss}
N -100 -610 -100 -540 {lab=tsignb}
N -60 -760 40 -760 {lab=drive_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -730 0 0 {name=Cta2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 -670 0 0 {name=Mta2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 -610 0 0 {name=Msa2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -670 0 0 {name=lt5 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 40 -670 0 1 {name=lt6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -610 0 1 {name=lt7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -580 0 1 {name=lt8 sig_type=std_logic lab=vss}
N 0 -610 0 -540 {lab=tsignb}
N 40 -760 140 -760 {lab=drive_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -730 0 0 {name=Cta1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -670 0 0 {name=Mta1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -610 0 0 {name=Msa1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -670 0 0 {name=lt9 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 140 -670 0 1 {name=lt10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -610 0 1 {name=lt11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -580 0 1 {name=lt12 sig_type=std_logic lab=vss}
N 100 -610 100 -540 {lab=tsignb}
N 140 -760 240 -760 {lab=drive_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -730 0 0 {name=Cta0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 -670 0 0 {name=Mta0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 -610 0 0 {name=Msa0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -670 0 0 {name=lt13 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 240 -670 0 1 {name=lt14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -610 0 1 {name=lt15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -580 0 1 {name=lt16 sig_type=std_logic lab=vss}
N 200 -610 200 -540 {lab=tsignb}
T {unit 1 x 1 um MIM, binary weights} 280 -740 0 0 0.2 0.2 {}
T {series switches, minimum width} 280 -680 0 0 0.2 0.2 {}
T {bank a: positive codes delay the rising edge of out} -60 -830 0 0 0.2 0.2 {}
N -200 150 -200 960 {lab=drive_b}
N -200 960 -60 960 {lab=drive_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 930 0 0 {name=Ctb3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 870 0 0 {name=Mtb3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 810 0 0 {name=Msb3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 870 0 0 {name=lt17 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -60 870 0 1 {name=lt18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 810 0 1 {name=lt19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 780 0 1 {name=lt20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 810 0 0 {name=lt21 sig_type=std_logic lab=tsign}
N -60 960 40 960 {lab=drive_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 930 0 0 {name=Ctb2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 870 0 0 {name=Mtb2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 810 0 0 {name=Msb2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=lt22 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 40 870 0 1 {name=lt23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 810 0 1 {name=lt24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 780 0 1 {name=lt25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 810 0 0 {name=lt26 sig_type=std_logic lab=tsign}
N 40 960 140 960 {lab=drive_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 930 0 0 {name=Ctb1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 870 0 0 {name=Mtb1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 810 0 0 {name=Msb1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=lt27 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 140 870 0 1 {name=lt28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 810 0 1 {name=lt29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 780 0 1 {name=lt30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 810 0 0 {name=lt31 sig_type=std_logic lab=tsign}
N 140 960 240 960 {lab=drive_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 930 0 0 {name=Ctb0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 870 0 0 {name=Mtb0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 810 0 0 {name=Msb0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 0 {name=lt32 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 240 870 0 1 {name=lt33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 810 0 1 {name=lt34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 780 0 1 {name=lt35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 810 0 0 {name=lt36 sig_type=std_logic lab=tsign}
T {unit 1 x 1 um MIM, binary weights} 280 920 0 0 0.2 0.2 {}
T {series switches, minimum width} 280 860 0 0 0.2 0.2 {}
T {bank b: negative codes delay the rising edge of outb} -60 1000 0 0 0.2 0.2 {}
N -100 -540 0 -540 {lab=tsignb}
N 0 -540 100 -540 {lab=tsignb}
N 100 -540 200 -540 {lab=tsignb}
N 200 -540 380 -540 {lab=tsignb}
N 380 -540 380 -610 {lab=tsignb}
N 340 -610 380 -610 {lab=tsignb}
C {sky130_fd_pr/pfet_01v8.sym} 320 -640 0 0 {name=Msip L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -580 0 0 {name=Msin L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -670 0 1 {name=lt37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -640 0 1 {name=lt38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -550 0 1 {name=lt39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -580 0 1 {name=lt40 sig_type=std_logic lab=vss}
N 300 -640 300 -580 {lab=tsign}
N 260 -610 300 -610 {lab=tsign}
C {devices/lab_pin.sym} 260 -610 0 0 {name=lt41 sig_type=std_logic lab=tsign}
T {tsign inverter, selects bank a} 360 -700 0 0 0.2 0.2 {}
N 240 -760 300 -760 {lab=drive_a}
C {devices/capa.sym} 300 -730 0 0 {name=Cw12 m=1 value=2f}
C {devices/lab_pin.sym} 300 -700 0 1 {name=lt200 sig_type=std_logic lab=vss}
T {bank wire} 320 -790 0 0 0.2 0.2 {}
N 240 960 300 960 {lab=drive_b}
C {devices/capa.sym} 300 990 0 0 {name=Cw13 m=1 value=2f}
C {devices/lab_pin.sym} 300 1020 0 1 {name=lt201 sig_type=std_logic lab=vss}
T {bank wire} 320 1000 0 0 0.2 0.2 {}
