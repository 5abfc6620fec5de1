v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1200 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -150 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1200 100 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 400 -250 0 1 {name=p5 lab=out}
C {devices/ipin.sym} -1200 200 0 0 {name=p6 lab=nbias}
C {sky130_fd_pr/res_high_po.sym} -1000 -330 0 0 {name=R2 W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 -330 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1000 -360 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {2 kohm, gain near the pair preamp's} -980 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -800 -330 0 0 {name=R1 W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -820 -330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -800 -360 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {as R2} -780 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -150 0 0 {name=M2 L=0.15 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -150 0 1 {name=l5 sig_type=std_logic lab=vss}
T {W = 11 at half the current loads the sum as the pair does} -1180 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -820 -150 0 0 {name=M3 L=0.15 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -800 -150 0 1 {name=l6 sig_type=std_logic lab=vss}
T {as M2} -790 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -920 -20 0 0 {name=M1 L=0.5 W=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -900 10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -900 -20 0 1 {name=l8 sig_type=std_logic lab=vss}
T {6 units of nbias, 300 uA} -1180 20 0 0 0.2 0.2 {}
C {devices/capa.sym} -840 -40 0 0 {name=Cw1 m=1 value=1f}
C {devices/lab_pin.sym} -840 -10 0 1 {name=l9 sig_type=std_logic lab=vss}
T {wire} -820 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} -700 -240 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} -700 -210 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wire} -680 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -280 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {ac coupling drops the offset of the stages ahead} -570 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} -700 90 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} -700 120 0 1 {name=l11 sig_type=std_logic lab=vss}
T {wire} -680 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 120 0 0 {name=C2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {about the series load of C1 and M4, M5 on the other side} -570 100 0 0 0.2 0.2 {}
C {devices/capa.sym} -580 -190 0 0 {name=Cw4 m=1 value=1f}
C {devices/lab_pin.sym} -580 -160 0 1 {name=l13 sig_type=std_logic lab=vss}
T {wire} -560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -300 0 0 {name=M5 L=0.7 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -400 -330 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {as the pair's self-biased inverter, so the preamp sees its load} -390 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -200 0 0 {name=M4 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -400 -170 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 -200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {self-biased at its trip point} -390 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -520 -130 0 0 {name=R3 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -540 -130 0 0 {name=l18 sig_type=std_logic lab=vss}
T {23 kohm, settles in about 10 ns} -500 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} -440 -70 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} -440 -40 0 1 {name=l19 sig_type=std_logic lab=vss}
T {wire} -420 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 0 {name=M7 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -330 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {drives the first divide-by-16 flop} -90 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 -200 0 0 {name=M6 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {n:p 5:12, trip near mid-rail} -90 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 -220 0 0 {name=Cw6 m=1 value=3f}
C {devices/lab_pin.sym} 340 -190 0 1 {name=l24 sig_type=std_logic lab=vss}
T {wire} 360 -230 0 0 0.2 0.2 {}
T {inn on M3, because two inversions follow the coupling} -1180 130 0 0 0.2 0.2 {}
N -1000 -120 -1000 -90 {lab=tail}
N -1000 -90 -900 -90 {lab=tail}
N -900 -90 -840 -90 {lab=tail}
N -840 -90 -800 -90 {lab=tail}
N -800 -120 -800 -90 {lab=tail}
N -900 -90 -900 -50 {lab=tail}
N -840 -90 -840 -70 {lab=tail}
N -1200 -150 -1040 -150 {lab=inp}
N -1200 100 -880 100 {lab=inn}
N -880 -150 -880 100 {lab=inn}
N -880 -150 -840 -150 {lab=inn}
N -1200 200 -960 200 {lab=nbias}
N -960 -20 -960 200 {lab=nbias}
N -960 -20 -940 -20 {lab=nbias}
N -1000 -300 -1000 -180 {lab=outn}
N -1060 -300 -1000 -300 {lab=outn}
N -1060 -300 -1060 60 {lab=outn}
N -1060 60 -700 60 {lab=outn}
N -700 60 -600 60 {lab=outn}
N -600 60 -600 90 {lab=outn}
N -800 -300 -800 -180 {lab=outp}
N -800 -300 -700 -300 {lab=outp}
N -700 -310 -700 -300 {lab=outp}
N -700 -310 -600 -310 {lab=outp}
N -700 -300 -700 -270 {lab=outp}
N -600 -250 -580 -250 {lab=gate}
N -580 -250 -520 -250 {lab=gate}
N -520 -250 -460 -250 {lab=gate}
N -580 -250 -580 -220 {lab=gate}
N -460 -300 -460 -250 {lab=gate}
N -460 -250 -460 -200 {lab=gate}
N -460 -300 -440 -300 {lab=gate}
N -460 -200 -440 -200 {lab=gate}
N -520 -250 -520 -160 {lab=gate}
N -400 -270 -400 -250 {lab=mid}
N -400 -250 -400 -230 {lab=mid}
N -520 -100 -440 -100 {lab=mid}
N -440 -100 -360 -100 {lab=mid}
N -360 -250 -360 -100 {lab=mid}
N -400 -250 -360 -250 {lab=mid}
N -360 -250 -160 -250 {lab=mid}
N -160 -300 -160 -250 {lab=mid}
N -160 -250 -160 -200 {lab=mid}
N -160 -300 -140 -300 {lab=mid}
N -160 -200 -140 -200 {lab=mid}
N -100 -270 -100 -250 {lab=out}
N -100 -250 -100 -230 {lab=out}
N -100 -250 340 -250 {lab=out}
N 340 -250 400 -250 {lab=out}
