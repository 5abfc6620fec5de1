v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -940 0 0 {name=p3 lab=b3}
C {devices/ipin.sym} 0 -910 0 0 {name=p4 lab=b2}
C {devices/ipin.sym} 0 -880 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} 0 -850 0 0 {name=p6 lab=b0}
C {devices/iopin.sym} 0 -820 0 0 {name=p7 lab=iout}
C {devices/ipin.sym} 0 -790 0 0 {name=p8 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=M1 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l1 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit, 2.1 uA at tt for 0.37 deg per code, 1 of them} 180 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1000 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -1030 0 1 {name=l5 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l6 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 560 -970 0 1 {name=l7 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} 560 -1000 0 1 {name=l8 sig_type=std_logic lab=vss}
T {switch, 20 mV drop} 520 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1000 0 0 {name=M3 L=4 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1030 0 1 {name=l9 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 860 -1000 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 900 -970 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -1000 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit, 2.1 uA at tt for 0.37 deg per code, 2 of them} 860 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -1000 0 0 {name=M4 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -1030 0 1 {name=l13 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1200 -1000 0 0 {name=l14 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1240 -970 0 1 {name=l15 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 1240 -1000 0 1 {name=l16 sig_type=std_logic lab=vss}
T {switch, 20 mV drop} 1200 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -1000 0 0 {name=M5 L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -1030 0 1 {name=l17 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 1540 -1000 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 -970 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -1000 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit, 2.1 uA at tt for 0.37 deg per code, 4 of them} 1540 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1000 0 0 {name=M6 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -1030 0 1 {name=l21 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1880 -1000 0 0 {name=l22 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1920 -970 0 1 {name=l23 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 1920 -1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {switch, 20 mV drop} 1880 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -780 0 0 {name=M7 L=4 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -810 0 1 {name=l25 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 180 -780 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -780 0 1 {name=l28 sig_type=std_logic lab=vss}
T {unit, 2.1 uA at tt for 0.37 deg per code, 8 of them} 180 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -780 0 0 {name=M8 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -810 0 1 {name=l29 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 520 -780 0 0 {name=l30 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 560 -750 0 1 {name=l31 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 560 -780 0 1 {name=l32 sig_type=std_logic lab=vss}
T {switch, 20 mV drop} 520 -735 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 -780 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} 880 -810 0 1 {name=l33 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 880 -750 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate} 860 -735 0 0 0.2 0.2 {}
