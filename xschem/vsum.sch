v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -940 0 0 {name=p3 lab=ap}
C {devices/ipin.sym} 0 -910 0 0 {name=p4 lab=an}
C {devices/ipin.sym} 0 -880 0 0 {name=p5 lab=bp}
C {devices/ipin.sym} 0 -850 0 0 {name=p6 lab=bn}
C {devices/opin.sym} 0 -820 0 0 {name=p7 lab=op}
C {devices/opin.sym} 0 -790 0 0 {name=p8 lab=on}
C {devices/iopin.sym} 0 -760 0 0 {name=p9 lab=ia_pos}
C {devices/iopin.sym} 0 -730 0 0 {name=p10 lab=ia_neg}
C {devices/ipin.sym} 0 -700 0 0 {name=p11 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=M1 L=0.5 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l4 sig_type=std_logic lab=vss}
T {8 units, 400 uA} 180 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1000 0 0 {name=M2 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -1030 0 1 {name=l5 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l6 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 560 -970 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 560 -1000 0 1 {name=l8 sig_type=std_logic lab=vss}
T {beta pair, switches fully on the div2 swing} 520 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1000 0 0 {name=M3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1030 0 1 {name=l9 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 860 -1000 0 0 {name=l10 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 900 -970 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 -1000 0 1 {name=l12 sig_type=std_logic lab=vss}
T {beta pair, switches fully on the div2 swing} 860 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -1000 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -1030 0 1 {name=l13 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1200 -1000 0 0 {name=l14 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1240 -970 0 1 {name=l15 sig_type=std_logic lab=ia_pos}
C {devices/lab_pin.sym} 1240 -1000 0 1 {name=l16 sig_type=std_logic lab=vss}
T {alpha pair, carries 15 codes on 0.4 V} 1200 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -1000 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -1030 0 1 {name=l17 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1540 -1000 0 0 {name=l18 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1580 -970 0 1 {name=l19 sig_type=std_logic lab=ia_pos}
C {devices/lab_pin.sym} 1580 -1000 0 1 {name=l20 sig_type=std_logic lab=vss}
T {alpha pair, carries 15 codes on 0.4 V} 1540 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1000 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -1030 0 1 {name=l21 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1880 -1000 0 0 {name=l22 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1920 -970 0 1 {name=l23 sig_type=std_logic lab=ia_neg}
C {devices/lab_pin.sym} 1920 -1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {alpha pair, carries 15 codes on 0.4 V} 1880 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -780 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -810 0 1 {name=l25 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 180 -780 0 0 {name=l26 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l27 sig_type=std_logic lab=ia_neg}
C {devices/lab_pin.sym} 220 -780 0 1 {name=l28 sig_type=std_logic lab=vss}
T {alpha pair, carries 15 codes on 0.4 V} 180 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -780 0 0 {name=M8 L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -810 0 1 {name=l29 sig_type=std_logic lab=ia_pos}
C {devices/lab_pin.sym} 520 -780 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 560 -750 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -780 0 1 {name=l32 sig_type=std_logic lab=vss}
T {equal idle current in both alpha pairs keeps their gate load constant} 520 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -780 0 0 {name=M9 L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -810 0 1 {name=l33 sig_type=std_logic lab=ia_neg}
C {devices/lab_pin.sym} 860 -780 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 900 -750 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -780 0 1 {name=l36 sig_type=std_logic lab=vss}
T {equal idle current in both alpha pairs keeps their gate load constant} 860 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -780 0 0 {name=R1 W=1.41 L=4.59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -810 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l38 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1200 -780 0 0 {name=l39 sig_type=std_logic lab=vss}
T {1.3 kohm, with C1 and the converter inputs a pole near 0.9 GHz makes the outputs sinusoidal} 1200 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -780 0 0 {name=R2 W=1.41 L=4.59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -810 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -750 0 1 {name=l41 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1540 -780 0 0 {name=l42 sig_type=std_logic lab=vss}
T {1.3 kohm, with C1 and the converter inputs a pole near 0.9 GHz makes the outputs sinusoidal} 1540 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -780 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -810 0 1 {name=l43 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1900 -750 0 1 {name=l44 sig_type=std_logic lab=on}
T {50 fF across the outputs filters the sum toward a sine} 1880 -735 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 -560 0 0 {name=Cw1 m=1 value=4f}
C {devices/lab_pin.sym} 200 -590 0 1 {name=l45 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l46 sig_type=std_logic lab=vss}
T {wire estimate} 180 -515 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 -560 0 0 {name=Cw2 m=1 value=4f}
C {devices/lab_pin.sym} 540 -590 0 1 {name=l47 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 540 -530 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate} 520 -515 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 -560 0 0 {name=Cw3 m=1 value=1f}
C {devices/lab_pin.sym} 880 -590 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 -530 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire estimate} 860 -515 0 0 0.2 0.2 {}
C {devices/capa.sym} 1220 -560 0 0 {name=Cw4 m=1 value=1f}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l51 sig_type=std_logic lab=ia_pos}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l52 sig_type=std_logic lab=vss}
T {wire estimate} 1200 -515 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 -560 0 0 {name=Cw5 m=1 value=1f}
C {devices/lab_pin.sym} 1560 -590 0 1 {name=l53 sig_type=std_logic lab=ia_neg}
C {devices/lab_pin.sym} 1560 -530 0 1 {name=l54 sig_type=std_logic lab=vss}
T {wire estimate} 1540 -515 0 0 0.2 0.2 {}
