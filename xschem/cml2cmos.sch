v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -940 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 0 -910 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 0 -880 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 0 -850 0 0 {name=p6 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=M1 L=0.5 W=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l4 sig_type=std_logic lab=vss}
T {12 units, 600 uA, so the inputs load the sum as the pair does} 180 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1000 0 0 {name=M2 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -1030 0 1 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 560 -970 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 560 -1000 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input pair, switches fully on 0.4 V} 520 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1000 0 0 {name=M3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1030 0 1 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 860 -1000 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 -970 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 -1000 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pair, switches fully on 0.4 V} 860 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -1000 0 0 {name=R1 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -1030 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1200 -1000 0 0 {name=l15 sig_type=std_logic lab=vss}
T {1.4 kohm, as in the pair} 1200 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -1000 0 0 {name=R2 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -1030 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -970 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1540 -1000 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1.4 kohm, as in the pair} 1540 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -1030 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1900 -970 0 1 {name=l20 sig_type=std_logic lab=gate}
T {ac coupling drops the dc offset of the stages ahead} 1880 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -780 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -810 0 1 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 200 -750 0 1 {name=l22 sig_type=std_logic lab=vss}
T {balances the preamp load} 180 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -780 0 0 {name=M4 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -810 0 1 {name=l23 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 520 -780 0 0 {name=l24 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 560 -750 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -780 0 1 {name=l26 sig_type=std_logic lab=vss}
T {self-biased at its own trip point, width for matching} 520 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -780 0 0 {name=M5 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -810 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -780 0 0 {name=l28 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 900 -750 0 1 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 900 -780 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {self-biased at its own trip point, width for matching} 860 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -780 0 0 {name=R3 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -810 0 1 {name=l31 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l32 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1200 -780 0 0 {name=l33 sig_type=std_logic lab=vss}
T {23 kohm feedback, settles in about 10 ns from power-up} 1200 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -780 0 0 {name=M6 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -810 0 1 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1540 -780 0 0 {name=l35 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1580 -750 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -780 0 1 {name=l37 sig_type=std_logic lab=vss}
T {drives clkinv_8 and 30 fF} 1540 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -780 0 0 {name=M7 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -810 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -780 0 0 {name=l39 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1920 -750 0 1 {name=l40 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1920 -780 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {drives clkinv_8 and 30 fF} 1880 -735 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 -560 0 0 {name=Cw1 m=1 value=3f}
C {devices/lab_pin.sym} 200 -590 0 1 {name=l42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l43 sig_type=std_logic lab=vss}
T {wire estimate} 180 -515 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 -560 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 540 -590 0 1 {name=l44 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 -530 0 1 {name=l45 sig_type=std_logic lab=vss}
T {wire estimate} 520 -515 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 -560 0 0 {name=Cw3 m=1 value=1f}
C {devices/lab_pin.sym} 880 -590 0 1 {name=l46 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 880 -530 0 1 {name=l47 sig_type=std_logic lab=vss}
T {wire estimate} 860 -515 0 0 0.2 0.2 {}
C {devices/capa.sym} 1220 -560 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l48 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l49 sig_type=std_logic lab=vss}
T {wire estimate} 1200 -515 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 -560 0 0 {name=Cw5 m=1 value=3f}
C {devices/lab_pin.sym} 1560 -590 0 1 {name=l50 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1560 -530 0 1 {name=l51 sig_type=std_logic lab=vss}
T {wire estimate} 1540 -515 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 -560 0 0 {name=Cw6 m=1 value=1f}
C {devices/lab_pin.sym} 1900 -590 0 1 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1900 -530 0 1 {name=l53 sig_type=std_logic lab=vss}
T {wire estimate} 1880 -515 0 0 0.2 0.2 {}
