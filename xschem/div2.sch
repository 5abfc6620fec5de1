v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -940 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} 0 -910 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} 0 -880 0 0 {name=p5 lab=ip}
C {devices/opin.sym} 0 -850 0 0 {name=p6 lab=in}
C {devices/opin.sym} 0 -820 0 0 {name=p7 lab=qp}
C {devices/opin.sym} 0 -790 0 0 {name=p8 lab=qn}
C {devices/ipin.sym} 0 -760 0 0 {name=p9 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit reference, 50 uA at tt} 180 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -1000 0 0 {name=R5 W=0.69 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -1030 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -970 0 1 {name=l6 sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l7 sig_type=std_logic lab=vss}
T {clock gates at 0.7 vdd, 37 uA} 520 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 -1000 0 0 {name=R6 W=0.69 L=72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 -1030 0 1 {name=l8 sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 880 -970 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -1000 0 0 {name=l10 sig_type=std_logic lab=vss}
T {clock gates at 0.7 vdd, 37 uA} 860 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -1000 0 0 {name=R7 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -1030 0 1 {name=l11 sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=l12 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1200 -1000 0 0 {name=l13 sig_type=std_logic lab=vss}
T {bias feed, 100 MHz high pass with C1} 1200 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -1000 0 0 {name=R8 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -1030 0 1 {name=l14 sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 1560 -970 0 1 {name=l15 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1540 -1000 0 0 {name=l16 sig_type=std_logic lab=vss}
T {bias feed, 100 MHz high pass with C1} 1540 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -1030 0 1 {name=l17 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1900 -970 0 1 {name=l18 sig_type=std_logic lab=ckp}
T {150 fF coupling from the tank} 1880 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -780 0 0 {name=C2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -810 0 1 {name=l19 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 200 -750 0 1 {name=l20 sig_type=std_logic lab=ckn}
T {150 fF coupling from the tank} 180 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -780 0 0 {name=M2 L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -810 0 1 {name=l21 sig_type=std_logic lab=tail_master}
C {devices/lab_pin.sym} 520 -780 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 560 -750 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -780 0 1 {name=l24 sig_type=std_logic lab=vss}
T {16 units, 800 uA tail} 520 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -780 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -810 0 1 {name=l25 sig_type=std_logic lab=sense_master}
C {devices/lab_pin.sym} 860 -780 0 0 {name=l26 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 900 -750 0 1 {name=l27 sig_type=std_logic lab=tail_master}
C {devices/lab_pin.sym} 900 -780 0 1 {name=l28 sig_type=std_logic lab=vss}
T {clock switch, about 20 fF on the tank with C1} 860 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -780 0 0 {name=M4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -810 0 1 {name=l29 sig_type=std_logic lab=hold_master}
C {devices/lab_pin.sym} 1200 -780 0 0 {name=l30 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1240 -750 0 1 {name=l31 sig_type=std_logic lab=tail_master}
C {devices/lab_pin.sym} 1240 -780 0 1 {name=l32 sig_type=std_logic lab=vss}
T {clock switch, about 20 fF on the tank with C1} 1200 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -780 0 0 {name=M5 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -810 0 1 {name=l33 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1540 -780 0 0 {name=l34 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1580 -750 0 1 {name=l35 sig_type=std_logic lab=sense_master}
C {devices/lab_pin.sym} 1580 -780 0 1 {name=l36 sig_type=std_logic lab=vss}
T {sense pair, switches fully on 0.4 V swing} 1540 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -780 0 0 {name=M6 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -810 0 1 {name=l37 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1880 -780 0 0 {name=l38 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1920 -750 0 1 {name=l39 sig_type=std_logic lab=sense_master}
C {devices/lab_pin.sym} 1920 -780 0 1 {name=l40 sig_type=std_logic lab=vss}
T {sense pair, switches fully on 0.4 V swing} 1880 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -560 0 0 {name=M7 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l41 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l42 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l43 sig_type=std_logic lab=hold_master}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l44 sig_type=std_logic lab=vss}
T {latch pair, loop gain above 1 at 4.45 GHz} 180 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -560 0 0 {name=M8 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -590 0 1 {name=l45 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 520 -560 0 0 {name=l46 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 560 -530 0 1 {name=l47 sig_type=std_logic lab=hold_master}
C {devices/lab_pin.sym} 560 -560 0 1 {name=l48 sig_type=std_logic lab=vss}
T {latch pair, loop gain above 1 at 4.45 GHz} 520 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -560 0 0 {name=M9 L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -590 0 1 {name=l49 sig_type=std_logic lab=tail_slave}
C {devices/lab_pin.sym} 860 -560 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -560 0 1 {name=l52 sig_type=std_logic lab=vss}
T {16 units, 800 uA tail} 860 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -560 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -590 0 1 {name=l53 sig_type=std_logic lab=sense_slave}
C {devices/lab_pin.sym} 1200 -560 0 0 {name=l54 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1240 -530 0 1 {name=l55 sig_type=std_logic lab=tail_slave}
C {devices/lab_pin.sym} 1240 -560 0 1 {name=l56 sig_type=std_logic lab=vss}
T {clock switch, about 20 fF on the tank with C1} 1200 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -560 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -590 0 1 {name=l57 sig_type=std_logic lab=hold_slave}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l58 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1580 -530 0 1 {name=l59 sig_type=std_logic lab=tail_slave}
C {devices/lab_pin.sym} 1580 -560 0 1 {name=l60 sig_type=std_logic lab=vss}
T {clock switch, about 20 fF on the tank with C1} 1540 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -560 0 0 {name=M12 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l61 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1880 -560 0 0 {name=l62 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l63 sig_type=std_logic lab=sense_slave}
C {devices/lab_pin.sym} 1920 -560 0 1 {name=l64 sig_type=std_logic lab=vss}
T {sense pair, switches fully on 0.4 V swing} 1880 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -340 0 0 {name=M13 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l65 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l66 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l67 sig_type=std_logic lab=sense_slave}
C {devices/lab_pin.sym} 220 -340 0 1 {name=l68 sig_type=std_logic lab=vss}
T {sense pair, switches fully on 0.4 V swing} 180 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -340 0 0 {name=M14 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -370 0 1 {name=l69 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l70 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 560 -310 0 1 {name=l71 sig_type=std_logic lab=hold_slave}
C {devices/lab_pin.sym} 560 -340 0 1 {name=l72 sig_type=std_logic lab=vss}
T {latch pair, loop gain above 1 at 4.45 GHz} 520 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -340 0 0 {name=M15 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l73 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 860 -340 0 0 {name=l74 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 900 -310 0 1 {name=l75 sig_type=std_logic lab=hold_slave}
C {devices/lab_pin.sym} 900 -340 0 1 {name=l76 sig_type=std_logic lab=vss}
T {latch pair, loop gain above 1 at 4.45 GHz} 860 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -340 0 0 {name=R1 W=1.41 L=1.03 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l78 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1200 -340 0 0 {name=l79 sig_type=std_logic lab=vss}
T {500 ohm, 0.4 V swing at 800 uA} 1200 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -340 0 0 {name=R2 W=1.41 L=1.03 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -370 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -310 0 1 {name=l81 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l82 sig_type=std_logic lab=vss}
T {500 ohm, 0.4 V swing at 800 uA} 1540 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -340 0 0 {name=R3 W=1.41 L=1.03 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -370 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -310 0 1 {name=l84 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1880 -340 0 0 {name=l85 sig_type=std_logic lab=vss}
T {500 ohm, 0.4 V swing at 800 uA} 1880 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -120 0 0 {name=R4 W=1.41 L=1.03 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l87 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l88 sig_type=std_logic lab=vss}
T {500 ohm, 0.4 V swing at 800 uA} 180 -75 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 -120 0 0 {name=Cw1 m=1 value=3f}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l89 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l90 sig_type=std_logic lab=vss}
T {wire estimate} 520 -75 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 -120 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 880 -150 0 1 {name=l91 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 880 -90 0 1 {name=l92 sig_type=std_logic lab=vss}
T {wire estimate} 860 -75 0 0 0.2 0.2 {}
C {devices/capa.sym} 1220 -120 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l93 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l94 sig_type=std_logic lab=vss}
T {wire estimate} 1200 -75 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 -120 0 0 {name=Cw4 m=1 value=3f}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l95 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1560 -90 0 1 {name=l96 sig_type=std_logic lab=vss}
T {wire estimate} 1540 -75 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 -120 0 0 {name=Cw5 m=1 value=1f}
C {devices/lab_pin.sym} 1900 -150 0 1 {name=l97 sig_type=std_logic lab=tail_master}
C {devices/lab_pin.sym} 1900 -90 0 1 {name=l98 sig_type=std_logic lab=vss}
T {wire estimate} 1880 -75 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 100 0 0 {name=Cw6 m=1 value=1f}
C {devices/lab_pin.sym} 200 70 0 1 {name=l99 sig_type=std_logic lab=tail_slave}
C {devices/lab_pin.sym} 200 130 0 1 {name=l100 sig_type=std_logic lab=vss}
T {wire estimate} 180 145 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 100 0 0 {name=Cw7 m=1 value=4f}
C {devices/lab_pin.sym} 540 70 0 1 {name=l101 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 540 130 0 1 {name=l102 sig_type=std_logic lab=vss}
T {wire estimate} 520 145 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 100 0 0 {name=Cw8 m=1 value=4f}
C {devices/lab_pin.sym} 880 70 0 1 {name=l103 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 880 130 0 1 {name=l104 sig_type=std_logic lab=vss}
T {wire estimate} 860 145 0 0 0.2 0.2 {}
C {devices/capa.sym} 1220 100 0 0 {name=Cw9 m=1 value=2f}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l105 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l106 sig_type=std_logic lab=vss}
T {wire estimate} 1200 145 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 100 0 0 {name=Cw10 m=1 value=2f}
C {devices/lab_pin.sym} 1560 70 0 1 {name=l107 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1560 130 0 1 {name=l108 sig_type=std_logic lab=vss}
T {wire estimate} 1540 145 0 0 0.2 0.2 {}
