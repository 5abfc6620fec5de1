v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=38.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {9.2 kOhm at tt sets the zero with C1} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=29.7 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l4 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 400 30 0 1 {name=l5 sig_type=std_logic lab=vss}
T {16 units of 1.8 pF, 28.8 pF} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=16.1 L=16.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l6 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 800 30 0 1 {name=l7 sig_type=std_logic lab=vss}
T {0.53 pF, about 1.2 pF with the vctrl node} 860 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l8 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l9 sig_type=std_logic lab=vss}
T {wire estimate} 1260 40 0 0 0.2 0.2 {}
