v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -780 0 0 {name=p3 lab=ap}
C {devices/ipin.sym} -300 -820 0 0 {name=p4 lab=an}
C {devices/ipin.sym} -300 -860 0 0 {name=p5 lab=bp}
C {devices/ipin.sym} -300 -900 0 0 {name=p6 lab=bn}
C {devices/opin.sym} 1560 -400 0 1 {name=p7 lab=op}
C {devices/opin.sym} 1560 -360 0 1 {name=p8 lab=on}
C {devices/iopin.sym} 700 80 0 1 {name=p9 lab=ia_pos}
C {devices/iopin.sym} 1000 80 0 1 {name=p10 lab=ia_neg}
C {devices/ipin.sym} -300 -80 0 0 {name=p11 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=MP1 L=0.5 W=6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {pfet diode, twice MP2} 40 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -520 0 0 {name=MP2 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -520 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {25 uA into the local diode} 180 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MC1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
T {one tail unit, 50 uA at tt} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -200 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {local diode, 10 units, so an idle unit is 1/20 of the copy} 180 -190 0 0 0.2 0.2 {}
N 20 -490 20 -440 {lab=turn}
N 20 -440 20 -230 {lab=turn}
N 20 -440 -40 -440 {lab=turn}
N -40 -440 -40 -520 {lab=turn}
N -40 -520 -20 -520 {lab=turn}
N 120 -520 80 -520 {lab=turn}
N 80 -520 80 -440 {lab=turn}
N 80 -440 40 -440 {lab=turn}
N 40 -440 20 -440 {lab=turn}
C {devices/capa.sym} 40 -380 0 0 {name=Cw7 m=1 value=1f}
T {wire} 60 -390 0 0 0.2 0.2 {}
N 40 -410 40 -440 {lab=turn}
N 40 -350 40 0 {lab=vss}
N 160 -490 160 -300 {lab=abias}
N 160 -300 160 -230 {lab=abias}
N 160 -300 100 -300 {lab=abias}
N 100 -300 100 -200 {lab=abias}
N 100 -200 120 -200 {lab=abias}
N 20 -550 20 -640 {lab=vdd}
N 160 -550 160 -640 {lab=vdd}
N 20 -170 20 0 {lab=vss}
N 160 -170 160 0 {lab=vss}
N -40 -200 -20 -200 {lab=nbias}
N -40 -80 -40 -200 {lab=nbias}
C {sky130_fd_pr/res_high_po.sym} 420 -570 0 0 {name=R2 W=1.41 L=4.59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l5 sig_type=std_logic lab=vss}
T {1.3 kohm, a pole near 0.9 GHz with C1 and the converter inputs} 440 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -570 0 0 {name=R1 W=1.41 L=4.59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l6 sig_type=std_logic lab=vss}
T {as R2} 640 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -490 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {50 fF across the outputs filters the sum toward a sine} 540 -500 0 0 0.2 0.2 {}
N 420 -600 420 -640 {lab=vdd}
N 620 -600 620 -640 {lab=vdd}
N 420 -540 420 -520 {lab=on}
N 420 -520 420 -360 {lab=on}
N 520 -520 520 -520 {lab=on}
N 520 -520 420 -520 {lab=on}
N 620 -540 620 -460 {lab=op}
N 620 -460 620 -400 {lab=op}
N 520 -460 520 -460 {lab=op}
N 520 -460 620 -460 {lab=op}
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=M2 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
T {beta pair, switches fully on the div2 swing} 360 -290 0 0 0.2 0.2 {}
N 340 -330 340 -360 {lab=on}
N 280 -860 280 -300 {lab=bp}
N 280 -300 300 -300 {lab=bp}
N 340 -270 340 -240 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=M3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as M2} 560 -290 0 0 0.2 0.2 {}
N 540 -330 540 -400 {lab=op}
N 480 -900 480 -300 {lab=bn}
N 480 -300 500 -300 {lab=bn}
N 540 -270 540 -240 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l9 sig_type=std_logic lab=vss}
T {alpha pair, carries 15 codes on 0.4 V} 760 -290 0 0 0.2 0.2 {}
N 740 -330 740 -360 {lab=on}
N 680 -780 680 -300 {lab=ap}
N 680 -300 700 -300 {lab=ap}
N 740 -270 740 -240 {lab=ia_pos}
C {sky130_fd_pr/nfet_01v8.sym} 860 -300 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {as M4} 900 -290 0 0 0.2 0.2 {}
N 880 -330 880 -400 {lab=op}
N 820 -820 820 -300 {lab=an}
N 820 -300 840 -300 {lab=an}
N 880 -270 880 -240 {lab=ia_pos}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -300 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l11 sig_type=std_logic lab=vss}
T {as M4} 1060 -290 0 0 0.2 0.2 {}
N 1040 -330 1040 -400 {lab=op}
N 980 -780 980 -300 {lab=ap}
N 980 -300 1000 -300 {lab=ap}
N 1040 -270 1040 -240 {lab=ia_neg}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -300 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as M4} 1200 -290 0 0 0.2 0.2 {}
N 1180 -330 1180 -360 {lab=on}
N 1120 -820 1120 -300 {lab=an}
N 1120 -300 1140 -300 {lab=an}
N 1180 -270 1180 -240 {lab=ia_neg}
C {sky130_fd_pr/nfet_01v8.sym} 420 -160 0 0 {name=M1 L=0.5 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -160 0 1 {name=l13 sig_type=std_logic lab=vss}
T {8 units of nbias, 400 uA} 460 -150 0 0 0.2 0.2 {}
N 440 -190 440 -240 {lab=tail}
N 440 -130 440 0 {lab=vss}
N 360 -80 360 -160 {lab=nbias}
N 360 -160 400 -160 {lab=nbias}
N 160 -300 240 -300 {lab=abias}
N 240 -300 240 -100 {lab=abias}
C {sky130_fd_pr/nfet_01v8.sym} 760 -160 0 0 {name=M8 L=0.5 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l14 sig_type=std_logic lab=vss}
T {idle, 4 units, equal in both alpha pairs} 800 -150 0 0 0.2 0.2 {}
N 780 -190 780 -240 {lab=ia_pos}
N 700 -240 700 80 {lab=ia_pos}
N 780 -130 780 0 {lab=vss}
N 720 -100 720 -160 {lab=abias}
N 720 -160 740 -160 {lab=abias}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -160 0 0 {name=M9 L=0.5 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -160 0 1 {name=l15 sig_type=std_logic lab=vss}
T {idle, 4 units, equal in both alpha pairs} 1100 -150 0 0 0.2 0.2 {}
N 1080 -190 1080 -240 {lab=ia_neg}
N 1000 -240 1000 80 {lab=ia_neg}
N 1080 -130 1080 0 {lab=vss}
N 1020 -100 1020 -160 {lab=abias}
N 1020 -160 1040 -160 {lab=abias}
C {devices/capa.sym} 1340 -300 0 0 {name=Cw1 m=1 value=4f}
T {wire} 1360 -310 0 0 0.2 0.2 {}
N 1340 -330 1340 -400 {lab=op}
N 1340 -270 1340 0 {lab=vss}
C {devices/capa.sym} 1440 -300 0 0 {name=Cw2 m=1 value=4f}
T {wire} 1460 -310 0 0 0.2 0.2 {}
N 1440 -330 1440 -360 {lab=on}
N 1440 -270 1440 0 {lab=vss}
C {devices/capa.sym} 260 -180 0 0 {name=Cw3 m=1 value=1f}
T {wire} 280 -190 0 0 0.2 0.2 {}
N 260 -210 260 -240 {lab=tail}
N 260 -150 260 0 {lab=vss}
C {devices/capa.sym} 640 -180 0 0 {name=Cw4 m=1 value=1f}
T {wire} 660 -190 0 0 0.2 0.2 {}
N 640 -210 640 -240 {lab=ia_pos}
N 640 -150 640 0 {lab=vss}
C {devices/capa.sym} 1240 -180 0 0 {name=Cw5 m=1 value=1f}
T {wire} 1260 -190 0 0 0.2 0.2 {}
N 1240 -210 1240 -240 {lab=ia_neg}
N 1240 -150 1240 0 {lab=vss}
C {devices/capa.sym} 300 -40 0 0 {name=Cw6 m=1 value=2f}
T {wire} 320 -50 0 0 0.2 0.2 {}
N 300 -70 300 -100 {lab=abias}
N 300 -10 300 0 {lab=vss}
N -300 -640 20 -640 {lab=vdd}
N 20 -640 160 -640 {lab=vdd}
N 160 -640 420 -640 {lab=vdd}
N 420 -640 620 -640 {lab=vdd}
N -300 0 20 0 {lab=vss}
N 20 0 40 0 {lab=vss}
N 40 0 160 0 {lab=vss}
N 160 0 260 0 {lab=vss}
N 260 0 300 0 {lab=vss}
N 300 0 440 0 {lab=vss}
N 440 0 640 0 {lab=vss}
N 640 0 780 0 {lab=vss}
N 780 0 1080 0 {lab=vss}
N 1080 0 1240 0 {lab=vss}
N 1240 0 1340 0 {lab=vss}
N 1340 0 1440 0 {lab=vss}
N 340 -360 420 -360 {lab=on}
N 420 -360 740 -360 {lab=on}
N 740 -360 1180 -360 {lab=on}
N 1180 -360 1440 -360 {lab=on}
N 1440 -360 1560 -360 {lab=on}
N 540 -400 620 -400 {lab=op}
N 620 -400 880 -400 {lab=op}
N 880 -400 1040 -400 {lab=op}
N 1040 -400 1340 -400 {lab=op}
N 1340 -400 1560 -400 {lab=op}
N -300 -780 680 -780 {lab=ap}
N 680 -780 980 -780 {lab=ap}
N -300 -820 820 -820 {lab=an}
N 820 -820 1120 -820 {lab=an}
N -300 -860 280 -860 {lab=bp}
N -300 -900 480 -900 {lab=bn}
N -300 -80 -40 -80 {lab=nbias}
N -40 -80 360 -80 {lab=nbias}
N 260 -240 340 -240 {lab=tail}
N 340 -240 440 -240 {lab=tail}
N 440 -240 540 -240 {lab=tail}
N 640 -240 700 -240 {lab=ia_pos}
N 700 -240 740 -240 {lab=ia_pos}
N 740 -240 780 -240 {lab=ia_pos}
N 780 -240 880 -240 {lab=ia_pos}
N 1000 -240 1040 -240 {lab=ia_neg}
N 1040 -240 1080 -240 {lab=ia_neg}
N 1080 -240 1180 -240 {lab=ia_neg}
N 1180 -240 1240 -240 {lab=ia_neg}
N 240 -100 300 -100 {lab=abias}
N 300 -100 720 -100 {lab=abias}
N 720 -100 1020 -100 {lab=abias}
