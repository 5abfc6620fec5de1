v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=preset}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=presetb}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=vpre}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=vlo}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=vhi}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=vvar2}
C {devices/opin.sym} -400 -240 0 0 {name=p10 lab=vvar1}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=vvar0}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=1 L=12.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l12 lab=vlo}
C {devices/lab_pin.sym} 0 430 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=vss}
T {vlo at 0.24 vdd} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R2 W=1 L=5.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l15 lab=vvar0}
C {devices/lab_pin.sym} 0 280 0 0 {name=l16 lab=vlo}
C {devices/lab_pin.sym} -20 250 0 0 {name=l17 lab=vss}
T {vvar0 at 0.361 vdd} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R3 W=1 L=6.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l18 lab=vpre}
C {devices/lab_pin.sym} 0 130 0 0 {name=l19 lab=vvar0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l20 lab=vss}
T {vpre at vdd/2} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -50 0 0 {name=R4 W=1 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l21 lab=vvar1}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l22 lab=vpre}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l23 lab=vss}
T {vvar1 at 0.694 vdd} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R5 W=1 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l24 lab=vhi}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l25 lab=vvar1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l26 lab=vss}
T {vhi at 0.74 vdd} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -350 0 0 {name=R6 W=1 L=12.16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l27 lab=vvar2}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l28 lab=vhi}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l29 lab=vss}
T {vvar2 at 0.981 vdd} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R7 W=2 L=0.92 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l31 lab=vvar2}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l32 lab=vss}
T {18 kohm in all, 0.18 mW} 60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l33 lab=vctrl}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 lab=preset}
C {devices/lab_pin.sym} 420 30 0 1 {name=l35 lab=vpre}
C {devices/lab_pin.sym} 420 0 0 1 {name=l36 lab=vss}
T {lvt, so the gate closes the dead zone at mid-rail at ss cold} 460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M2 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l37 lab=vctrl}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l38 lab=presetb}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l39 lab=vpre}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l40 lab=vdd}
T {lvt, carries the upper half of the swing} 460 -220 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l41 lab=vpre}
C {devices/lab_pin.sym} 700 30 0 0 {name=l42 lab=vss}
T {wire estimate} 730 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -250 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l43 lab=vctrl}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l44 lab=vss}
T {wire estimate} 730 -220 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 0 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l45 lab=vvar0}
C {devices/lab_pin.sym} 900 30 0 0 {name=l46 lab=vss}
T {wire estimate} 930 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -250 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l47 lab=vvar1}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l48 lab=vss}
T {wire estimate} 930 -220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 0 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l49 lab=vvar2}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l50 lab=vss}
T {wire estimate} 1130 30 0 0 0.2 0.2 {}
