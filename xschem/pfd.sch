v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=up}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=upb}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=uphead}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {arms the flop when reset is low} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=upready}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=uphead}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=upready}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {disarms on reset} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=upsetb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=upready}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {clears the set node on reset} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=upsetb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=upready}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=upfoot}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {set stack} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=upfoot}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {set on the rising clock} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=upsetb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {weak keeper, L=1 so set and reset win} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 sig_type=std_logic lab=upsetb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {weak keeper} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=upsetb}
C {devices/lab_pin.sym} 820 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {state inverter drives the and, keeper and driver} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=upsetb}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {state inverter} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l41 sig_type=std_logic lab=dnhead}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {arms the flop when reset is low} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=dnready}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l47 sig_type=std_logic lab=dnhead}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=dnready}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {disarms on reset} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l53 sig_type=std_logic lab=dnsetb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=dnready}
C {devices/lab_pin.sym} 420 570 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {clears the set node on reset} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 sig_type=std_logic lab=dnsetb}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=dnready}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 sig_type=std_logic lab=dnfoot}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {set stack} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 sig_type=std_logic lab=dnfoot}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {set on the rising clock} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l65 sig_type=std_logic lab=dnsetb}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {weak keeper, L=1 so set and reset win} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l69 sig_type=std_logic lab=dnsetb}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {weak keeper} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=dnsetb}
C {devices/lab_pin.sym} 20 870 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {state inverter drives the and, keeper and driver} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l77 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=dnsetb}
C {devices/lab_pin.sym} 420 930 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l80 sig_type=std_logic lab=vss}
T {state inverter} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l81 sig_type=std_logic lab=bothb}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 820 870 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 900 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {and gate, nand stage} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l85 sig_type=std_logic lab=bothb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {and gate, nand stage} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l89 sig_type=std_logic lab=bothb}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l91 sig_type=std_logic lab=andfoot}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l92 sig_type=std_logic lab=vss}
T {and gate, nand stage} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l93 sig_type=std_logic lab=andfoot}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l96 sig_type=std_logic lab=vss}
T {and gate, nand stage} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l97 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=bothb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {sized for 150 ps from state to reset} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l101 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=bothb}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {delay inverter} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l105 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {delay inverter} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l109 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {delay inverter} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l113 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {external reset, static} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l117 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l120 sig_type=std_logic lab=vss}
T {external reset, static} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l121 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {reset nand drives four gates} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l125 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l126 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {reset nand} 460 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l129 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l130 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l131 sig_type=std_logic lab=resetfoot}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l132 sig_type=std_logic lab=vss}
T {reset nand} 860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l133 sig_type=std_logic lab=resetfoot}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l136 sig_type=std_logic lab=vss}
T {reset nand} 1260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l137 sig_type=std_logic lab=upinv}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l138 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {first driver stage} 1660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l141 sig_type=std_logic lab=upinv}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l142 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l144 sig_type=std_logic lab=vss}
T {first driver stage} 2060 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M37 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l145 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=upinv}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {fast fall so the pump pmos switches make before break} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M38 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l149 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l150 sig_type=std_logic lab=upinv}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l152 sig_type=std_logic lab=vss}
T {fast fall so the pump pmos switches make before break} 460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l153 sig_type=std_logic lab=uppass}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l155 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l156 sig_type=std_logic lab=vss}
T {pass gate matches the first stage delay} 860 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l157 sig_type=std_logic lab=uppass}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l159 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {pass gate} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=M41 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l161 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l162 sig_type=std_logic lab=uppass}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {fast fall so the pump pmos switches make before break} 1660 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=M42 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l165 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l166 sig_type=std_logic lab=uppass}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l168 sig_type=std_logic lab=vss}
T {fast fall so the pump pmos switches make before break} 2060 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l169 sig_type=std_logic lab=dninv}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l170 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {first driver stage} 60 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l173 sig_type=std_logic lab=dninv}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l174 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l176 sig_type=std_logic lab=vss}
T {first driver stage} 460 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=M45 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l177 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l178 sig_type=std_logic lab=dninv}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {fast rise so the pump nmos switches make before break} 860 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l181 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l182 sig_type=std_logic lab=dninv}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l184 sig_type=std_logic lab=vss}
T {fast rise so the pump nmos switches make before break} 1260 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l185 sig_type=std_logic lab=dnpass}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l187 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l188 sig_type=std_logic lab=vss}
T {pass gate matches the first stage delay} 1660 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l189 sig_type=std_logic lab=dnpass}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l191 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {pass gate} 2060 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M49 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l193 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l194 sig_type=std_logic lab=dnpass}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {fast rise so the pump nmos switches make before break} 60 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l197 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l198 sig_type=std_logic lab=dnpass}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l200 sig_type=std_logic lab=vss}
T {fast rise so the pump nmos switches make before break} 460 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2400 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l201 sig_type=std_logic lab=upsetb}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l202 sig_type=std_logic lab=vss}
T {wire estimate} 860 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2400 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l203 sig_type=std_logic lab=dnsetb}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=l204 sig_type=std_logic lab=vss}
T {wire estimate} 1260 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2400 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2370 0 1 {name=l205 sig_type=std_logic lab=upstate}
C {devices/lab_pin.sym} 1600 2430 0 1 {name=l206 sig_type=std_logic lab=vss}
T {wire estimate} 1660 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2400 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2370 0 1 {name=l207 sig_type=std_logic lab=dnstate}
C {devices/lab_pin.sym} 2000 2430 0 1 {name=l208 sig_type=std_logic lab=vss}
T {wire estimate} 2060 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2700 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l209 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 0 2730 0 1 {name=l210 sig_type=std_logic lab=vss}
T {wire estimate} 60 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2700 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 2670 0 1 {name=l211 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 400 2730 0 1 {name=l212 sig_type=std_logic lab=vss}
T {wire estimate} 460 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2700 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 2670 0 1 {name=l213 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 800 2730 0 1 {name=l214 sig_type=std_logic lab=vss}
T {wire estimate} 860 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2700 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2670 0 1 {name=l215 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1200 2730 0 1 {name=l216 sig_type=std_logic lab=vss}
T {wire estimate} 1260 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2700 0 0 {name=Cw9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2670 0 1 {name=l217 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1600 2730 0 1 {name=l218 sig_type=std_logic lab=vss}
T {wire estimate} 1660 2740 0 0 0.2 0.2 {}
