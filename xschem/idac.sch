v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 920 -700 0 0 {name=p3 lab=b3}
C {devices/ipin.sym} 720 -700 0 0 {name=p4 lab=b2}
C {devices/ipin.sym} 520 -700 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} 320 -700 0 0 {name=p6 lab=b0}
C {devices/iopin.sym} 1140 -560 0 1 {name=p7 lab=iout}
C {devices/ipin.sym} -300 -200 0 0 {name=p8 lab=nbias}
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
T {local diode, 10 units, so a unit is 1/20 of the copy} 180 -190 0 0 0.2 0.2 {}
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
N -300 -200 -40 -200 {lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=MU0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l5 sig_type=std_logic lab=vss}
T {1 unit of 2.4 uA at tt, the tail device, so alpha over beta tracks} 400 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -400 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l6 sig_type=std_logic lab=vss}
T {switch, 20 mV drop} 400 -390 0 0 0.2 0.2 {}
N 380 -370 380 -230 {lab=source0}
N 320 -300 320 -200 {lab=abias}
N 320 -200 340 -200 {lab=abias}
N 320 -700 320 -400 {lab=b0}
N 320 -400 340 -400 {lab=b0}
N 380 -430 380 -560 {lab=iout}
N 380 -170 380 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -200 0 0 {name=MU1 L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
T {2 units of 2.4 uA at tt, the tail device, so alpha over beta tracks} 600 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -400 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {switch, 20 mV drop} 600 -390 0 0 0.2 0.2 {}
N 580 -370 580 -230 {lab=source1}
N 520 -300 520 -200 {lab=abias}
N 520 -200 540 -200 {lab=abias}
N 520 -700 520 -400 {lab=b1}
N 520 -400 540 -400 {lab=b1}
N 580 -430 580 -560 {lab=iout}
N 580 -170 580 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 -200 0 0 {name=MU2 L=0.5 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l9 sig_type=std_logic lab=vss}
T {4 units of 2.4 uA at tt, the tail device, so alpha over beta tracks} 800 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -400 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l10 sig_type=std_logic lab=vss}
T {switch, 20 mV drop} 800 -390 0 0 0.2 0.2 {}
N 780 -370 780 -230 {lab=source2}
N 720 -300 720 -200 {lab=abias}
N 720 -200 740 -200 {lab=abias}
N 720 -700 720 -400 {lab=b2}
N 720 -400 740 -400 {lab=b2}
N 780 -430 780 -560 {lab=iout}
N 780 -170 780 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=MU3 L=0.5 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
T {8 units of 2.4 uA at tt, the tail device, so alpha over beta tracks} 1000 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -400 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {switch, 20 mV drop} 1000 -390 0 0 0.2 0.2 {}
N 980 -370 980 -230 {lab=source3}
N 920 -300 920 -200 {lab=abias}
N 920 -200 940 -200 {lab=abias}
N 920 -700 920 -400 {lab=b3}
N 920 -400 940 -400 {lab=b3}
N 980 -430 980 -560 {lab=iout}
N 980 -170 980 0 {lab=vss}
C {devices/capa.sym} 240 -250 0 0 {name=Cw2 m=1 value=2f}
T {wire} 260 -260 0 0 0.2 0.2 {}
N 240 -280 240 -300 {lab=abias}
N 240 -220 240 0 {lab=vss}
C {devices/capa.sym} 1080 -500 0 0 {name=Cw1 m=1 value=2f}
T {wire} 1100 -510 0 0 0.2 0.2 {}
N 1080 -530 1080 -560 {lab=iout}
N 1080 -470 1080 0 {lab=vss}
N -300 -640 20 -640 {lab=vdd}
N 20 -640 160 -640 {lab=vdd}
N -300 0 20 0 {lab=vss}
N 20 0 40 0 {lab=vss}
N 40 0 160 0 {lab=vss}
N 160 0 240 0 {lab=vss}
N 240 0 380 0 {lab=vss}
N 380 0 580 0 {lab=vss}
N 580 0 780 0 {lab=vss}
N 780 0 980 0 {lab=vss}
N 980 0 1080 0 {lab=vss}
N 380 -560 580 -560 {lab=iout}
N 580 -560 780 -560 {lab=iout}
N 780 -560 980 -560 {lab=iout}
N 980 -560 1080 -560 {lab=iout}
N 1080 -560 1140 -560 {lab=iout}
N 160 -300 240 -300 {lab=abias}
N 240 -300 320 -300 {lab=abias}
N 320 -300 520 -300 {lab=abias}
N 520 -300 720 -300 {lab=abias}
N 720 -300 920 -300 {lab=abias}
