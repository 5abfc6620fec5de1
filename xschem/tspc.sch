v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=rstb}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input stack, 1.26 for the 2 GHz slow corner} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {clocked pmos, as M1} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum, n1 falls while ck is high} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.63 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharge, half of M1} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {evaluate stack, 0.84 for 250 ps} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as M5} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {output pull-up, as M1} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {three-high stack, as M5} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as M5} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {reset opens the stack} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {reset pull-up, minimum} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {output inverter, 2:1 for equal edges} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l53 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 570 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {as M12} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {as M13} 860 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 600 0 0 {name=Cw1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l61 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l62 sig_type=std_logic lab=vss}
T {wire estimate} 1260 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 600 0 0 {name=Cw2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l63 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l64 sig_type=std_logic lab=vss}
T {wire estimate} 1660 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 600 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l65 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l66 sig_type=std_logic lab=vss}
T {wire estimate} 2060 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 870 0 1 {name=l67 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 0 930 0 1 {name=l68 sig_type=std_logic lab=vss}
T {wire estimate} 60 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 900 0 0 {name=Cw5 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 870 0 1 {name=l69 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 400 930 0 1 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate} 460 940 0 0 0.2 0.2 {}
