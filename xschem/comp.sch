v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 160 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 190 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -300 220 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -300 250 0 0 {name=p6 lab=out}
C {sky130_fd_pr/res_xhigh_po.sym} 0 300 0 0 {name=R1 W=0.35 L=80 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -20 300 0 1 {name=l3 sig_type=std_logic lab=vss}
T {sets about 2.5 uA from vdd less one vgs} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l4 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 380 300 0 1 {name=l5 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 420 330 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l7 sig_type=std_logic lab=vss}
T {reference diode, long for mirror match} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l8 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 780 300 0 1 {name=l9 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 820 330 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l11 sig_type=std_logic lab=vss}
T {4x: 10 uA nmos pair tail} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l12 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l13 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {copy of the reference for the pmos side} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l16 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l17 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {pmos reference diode} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M5 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l20 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l21 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {4x: 10 uA pmos pair tail, wide for headroom} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M6 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l24 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2380 300 0 1 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l26 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {80 um2: 0.5 mV pair sigma, weak inversion} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M7 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l28 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2780 300 0 1 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l30 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l31 sig_type=std_logic lab=vss}
T {80 um2: 0.5 mV pair sigma, weak inversion} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M8 L=0.5 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l32 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} -20 600 0 1 {name=l33 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 570 0 0 {name=l34 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 20 600 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {short l keeps vth low for the 0.24 vdd window} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M9 L=0.5 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l36 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 380 600 0 1 {name=l37 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 570 0 0 {name=l38 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 420 600 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {short l keeps vth low for the 0.24 vdd window} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M10 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l40 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 780 600 0 1 {name=l41 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 820 630 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l43 sig_type=std_logic lab=vss}
T {long l for fold mirror match} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M11 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l44 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l45 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l47 sig_type=std_logic lab=vss}
T {long l for fold mirror match} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M12 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l48 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l49 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {long l for fold mirror match} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M13 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l52 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l53 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l55 sig_type=std_logic lab=vss}
T {long l for fold mirror match} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=R2 W=1 L=240 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l57 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2380 600 0 1 {name=l58 sig_type=std_logic lab=vss}
T {80k: 0.4 V drop per pair, gain near 11} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=R3 W=1 L=240 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l60 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2780 600 0 1 {name=l61 sig_type=std_logic lab=vss}
T {80k: 0.4 V drop per pair, gain near 11} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M45 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l62 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} -20 900 0 1 {name=l63 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 20 930 0 0 {name=l64 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 900 0 0 {name=l65 sig_type=std_logic lab=vss}
T {4 um2: offset divided by the first gain} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M46 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l66 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 380 900 0 1 {name=l67 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 930 0 0 {name=l68 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 420 900 0 0 {name=l69 sig_type=std_logic lab=vss}
T {4 um2: offset divided by the first gain} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M47 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l70 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 780 900 0 1 {name=l71 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 820 930 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l73 sig_type=std_logic lab=vss}
T {4x: 10 uA second stage tail} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=R4 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l75 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l76 sig_type=std_logic lab=vss}
T {60k: 0.3 V drop, gain near 8} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=R5 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l78 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l79 sig_type=std_logic lab=vss}
T {60k: 0.3 V drop, gain near 8} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l80 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1980 900 0 1 {name=l81 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l83 sig_type=std_logic lab=vss}
T {evaluate switch} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=M19 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l84 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2380 900 0 1 {name=l85 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l86 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l87 sig_type=std_logic lab=vss}
T {latch input, offset divided by preamp gain} 2440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=M20 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l88 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2780 900 0 1 {name=l89 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l90 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l91 sig_type=std_logic lab=vss}
T {latch input, offset divided by preamp gain} 2840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l92 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l93 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l94 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l95 sig_type=std_logic lab=vss}
T {regenerative pair} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l96 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l97 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l98 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l99 sig_type=std_logic lab=vss}
T {regenerative pair} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l100 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l101 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {regenerative pair} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l104 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l105 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {regenerative pair} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l108 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l109 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {precharge} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l112 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l113 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {precharge} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l116 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2380 1200 0 1 {name=l117 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {precharge} 2440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l120 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2780 1200 0 1 {name=l121 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {precharge} 2840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l124 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l125 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {isolates la from the sr latch state} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l128 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l129 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l131 sig_type=std_logic lab=vss}
T {isolates la from the sr latch state} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l132 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 780 1500 0 1 {name=l133 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {isolates lb from the sr latch state} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l136 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1180 1500 0 1 {name=l137 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l139 sig_type=std_logic lab=vss}
T {isolates lb from the sr latch state} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l140 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1580 1500 0 1 {name=l141 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {minimum nor, series pmos doubled} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l144 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1980 1500 0 1 {name=l145 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l146 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {minimum nor, series pmos doubled} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l148 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2380 1500 0 1 {name=l149 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l151 sig_type=std_logic lab=vss}
T {minimum nor} 2440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l152 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2780 1500 0 1 {name=l153 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l155 sig_type=std_logic lab=vss}
T {minimum nor} 2840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l156 sig_type=std_logic lab=pqb}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l157 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {minimum nor, series pmos doubled} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l160 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 380 1800 0 1 {name=l161 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l162 sig_type=std_logic lab=pqb}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {minimum nor, series pmos doubled} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l164 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 780 1800 0 1 {name=l165 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l167 sig_type=std_logic lab=vss}
T {minimum nor} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l168 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 1800 0 1 {name=l169 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l171 sig_type=std_logic lab=vss}
T {minimum nor} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l172 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 1800 0 1 {name=l173 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {drives the controller input} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l176 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 1800 0 1 {name=l177 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l179 sig_type=std_logic lab=vss}
T {drives the controller input} 2040 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l180 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2380 1800 0 1 {name=l181 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {dummy: equal load on q and qb} 2440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 0 {name=l184 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2780 1800 0 1 {name=l185 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2820 1830 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 1800 0 0 {name=l187 sig_type=std_logic lab=vss}
T {dummy: equal load on q and qb} 2840 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2100 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l188 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l189 sig_type=std_logic lab=vss}
T {wire estimate} 40 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2100 0 0 {name=Cw2 m=1 value=2f}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l190 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l191 sig_type=std_logic lab=vss}
T {wire estimate} 440 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2100 0 0 {name=Cw3 m=1 value=1f}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l192 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l193 sig_type=std_logic lab=vss}
T {wire estimate} 840 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2100 0 0 {name=Cw4 m=1 value=1f}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l194 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l195 sig_type=std_logic lab=vss}
T {wire estimate} 1240 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2100 0 0 {name=Cw5 m=1 value=1f}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l196 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l197 sig_type=std_logic lab=vss}
T {wire estimate} 1640 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2100 0 0 {name=Cw6 m=1 value=1f}
C {devices/lab_pin.sym} 2000 2070 0 0 {name=l198 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 2000 2130 0 0 {name=l199 sig_type=std_logic lab=vss}
T {wire estimate} 2040 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 2100 0 0 {name=Cw7 m=1 value=1f}
C {devices/lab_pin.sym} 2400 2070 0 0 {name=l200 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2400 2130 0 0 {name=l201 sig_type=std_logic lab=vss}
T {wire estimate} 2440 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 2100 0 0 {name=Cw8 m=1 value=1f}
C {devices/lab_pin.sym} 2800 2070 0 0 {name=l202 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2800 2130 0 0 {name=l203 sig_type=std_logic lab=vss}
T {wire estimate} 2840 2140 0 0 0.2 0.2 {}
