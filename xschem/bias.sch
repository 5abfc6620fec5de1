v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=pbias}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=ibias_cp}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=ibias_div}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
T {unit diode, nbias reference device} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=nbias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=source}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 lab=vss}
T {m=4 sets the beta ratio} 360 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l16 lab=pbias}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l18 lab=vdd}
T {unit pfet diode, pbias reference device} 360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M4 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l22 lab=vdd}
T {unit mirror into the nfet diode} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M5 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l24 lab=pbias}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l25 lab=ibias_cp}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l26 lab=vdd}
T {one unit out to the charge pump} 660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M6 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l28 lab=pbias}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l29 lab=ibias_div}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l30 lab=vdd}
T {one unit out to the divider} 960 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=R1 W=2 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l31 lab=source}
C {devices/lab_pin.sym} 320 230 0 0 {name=l32 lab=trim}
C {devices/lab_pin.sym} 300 200 0 0 {name=l33 lab=vss}
T {poly section, 0.69 kohm} 380 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 320 400 0 0 {name=R2 W=2 L=33 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l34 lab=trim}
C {devices/lab_pin.sym} 320 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 300 400 0 0 {name=l36 lab=vss}
T {n diffusion, tc1 1.4e-3 holds iu within 18 %} 380 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M7 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 720 30 0 1 {name=l39 lab=start}
C {devices/lab_pin.sym} 720 0 0 1 {name=l40 lab=vdd}
T {L=4 gives a few uA of pull-up} 760 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l41 lab=start}
C {devices/lab_pin.sym} 680 200 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 720 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l44 lab=vss}
T {unit copy sinks iu, well above M7} 760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l45 lab=pbias}
C {devices/lab_pin.sym} 980 100 0 0 {name=l46 lab=start}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l48 lab=vss}
T {pulls pbias low until the core runs} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 0 330 0 0 {name=l50 lab=vss}
T {0.8 pF filters core noise} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 600 130 0 0 {name=l52 lab=pbias}
T {0.8 pF filters core noise} 660 130 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 0 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l53 lab=nbias}
C {devices/lab_pin.sym} -300 30 0 0 {name=l54 lab=vss}
T {wire estimate} -270 30 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 200 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 170 0 0 {name=l55 lab=pbias}
C {devices/lab_pin.sym} -300 230 0 0 {name=l56 lab=vss}
T {wire estimate} -270 230 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 400 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 370 0 0 {name=l57 lab=source}
C {devices/lab_pin.sym} -300 430 0 0 {name=l58 lab=vss}
T {wire estimate} -270 430 0 0 0.2 0.2 {}
