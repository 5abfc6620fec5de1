v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vctrl}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=ibias_cp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit termination of ibias_cp} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {unit copy, 50 uA} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pmos diode, two units of 25 uA} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=1 W=4.33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {one unit, 25 uA, trimmed for Icp at tt} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {low-overdrive sink unit for 0.4 V headroom} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.5 W=30 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {eight units, wide for 0.25 V headroom at 1.4 V} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {up switch, eight units} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M8 L=0.15 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l29 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 420 270 0 1 {name=l31 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {idle switch, as the up switch} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=0.6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {down switch, eight units} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.15 W=0.6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {idle switch, as the down switch} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M11 L=1 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {eight sink units, 200 uA} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M12 L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {replica, one unit of the source} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {replica of a closed up switch} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 sig_type=std_logic lab=replica_sink}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {replica of a closed down switch} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M15 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 sig_type=std_logic lab=replica_sink}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {replica, one sink unit} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 sig_type=std_logic lab=buffer_nload}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 sig_type=std_logic lab=buffer_ntail}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {buffer 25 uA a side, nmos pair for the upper range} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l65 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l67 sig_type=std_logic lab=buffer_ntail}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {nmos pair} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M18 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l69 sig_type=std_logic lab=buffer_ntail}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {tail, scaled from the sink unit} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M19 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=buffer_nload}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=buffer_nload}
C {devices/lab_pin.sym} 20 870 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {mirror load, L=1 against the vbuf swing} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M20 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l77 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=buffer_nload}
C {devices/lab_pin.sym} 420 870 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 900 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {mirror load, L=1 against the vbuf swing} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M21 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l81 sig_type=std_logic lab=buffer_pload}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 820 870 0 1 {name=l83 sig_type=std_logic lab=buffer_ptail}
C {devices/lab_pin.sym} 820 900 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {low-vt pmos pair overlaps the nmos pair at mid-range} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M22 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l85 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l87 sig_type=std_logic lab=buffer_ptail}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {pmos pair} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M23 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l89 sig_type=std_logic lab=buffer_ptail}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {tail, scaled from the pmos diode} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M24 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l93 sig_type=std_logic lab=buffer_pload}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=buffer_pload}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l96 sig_type=std_logic lab=vss}
T {mirror load, L=1 against the vbuf swing} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M25 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=buffer_pload}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {mirror load, L=1 against the vbuf swing} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M26 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l101 sig_type=std_logic lab=match_nload}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l103 sig_type=std_logic lab=match_ntail}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {replica amplifier 12.5 uA a side, nmos pair for the upper range} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M27 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l105 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l107 sig_type=std_logic lab=match_ntail}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {nmos pair} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M28 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l109 sig_type=std_logic lab=match_ntail}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {tail, scaled from the sink unit} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M29 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l113 sig_type=std_logic lab=match_nload}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 sig_type=std_logic lab=match_nload}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {mirror load, L=1 against the vbuf swing} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M30 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l117 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 sig_type=std_logic lab=match_nload}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {mirror load, L=1 against the vbuf swing} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M31 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l121 sig_type=std_logic lab=match_pload}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l123 sig_type=std_logic lab=match_ptail}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {low-vt pmos pair overlaps the nmos pair at mid-range} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l125 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l126 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l127 sig_type=std_logic lab=match_ptail}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {pmos pair} 460 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M33 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l129 sig_type=std_logic lab=match_ptail}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l130 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {tail, scaled from the pmos diode} 860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M34 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l133 sig_type=std_logic lab=match_pload}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 sig_type=std_logic lab=match_pload}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l136 sig_type=std_logic lab=vss}
T {mirror load, L=1 against the vbuf swing} 1260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M35 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l137 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l138 sig_type=std_logic lab=match_pload}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l140 sig_type=std_logic lab=vss}
T {mirror load, L=1 against the vbuf swing} 1660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l141 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l142 sig_type=std_logic lab=vss}
T {2 pF holds vbuf through a pulse} 2060 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l143 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l144 sig_type=std_logic lab=replica}
T {1 pF miller, replica loop near 10 MHz} 60 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1800 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1770 0 1 {name=l145 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 400 1830 0 1 {name=l146 sig_type=std_logic lab=vss}
T {wire estimate} 460 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1800 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l147 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l148 sig_type=std_logic lab=vss}
T {wire estimate} 860 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l149 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l150 sig_type=std_logic lab=vss}
T {wire estimate} 1260 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1770 0 1 {name=l151 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1600 1830 0 1 {name=l152 sig_type=std_logic lab=vss}
T {wire estimate} 1660 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1800 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1770 0 1 {name=l153 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2000 1830 0 1 {name=l154 sig_type=std_logic lab=vss}
T {wire estimate} 2060 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2100 0 0 {name=Cw6 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l155 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l156 sig_type=std_logic lab=vss}
T {wire estimate} 60 2140 0 0 0.2 0.2 {}
