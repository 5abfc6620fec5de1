v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=vctrl}
C {devices/iopin.sym} -200 200 0 1 {name=p2 lab=vss}
N -200 -100 0 -100 {lab=vctrl}
N 0 -100 400 -100 {lab=vctrl}
N 0 -100 0 -30 {lab=vctrl}
N 400 -100 400 -30 {lab=vctrl}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=46.4 model=res_high_po spiceprefix=X mult=1}
T {11 kOhm at tt sets the zero with C1, for 55 degrees of margin at ff} 30 -20 0 0 0.2 0.2 {}
N 0 30 0 70 {lab=zero}
C {devices/lab_wire.sym} 0 50 1 0 {name=l3 sig_type=std_logic lab=zero}
N 0 70 0 100 {lab=zero}
N 0 70 150 70 {lab=zero}
N 150 70 150 100 {lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 130 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=29.7 MF=24 spiceprefix=X}
T {24 units of 1.8 pF, 43.2 pF: pole/zero
at least 20 with the whole vctrl node} -260 120 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 130 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire estimate} 180 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
T {0.22 pF; the varactors and their wells, pump,
preset switch and window comparators bring
the vctrl node to about 1.95 pF} 430 -20 0 0 0.2 0.2 {}
N -20 0 -80 0 {lab=vss}
N -80 0 -80 200 {lab=vss}
N -200 200 -80 200 {lab=vss}
N -80 200 0 200 {lab=vss}
N 0 200 150 200 {lab=vss}
N 150 200 400 200 {lab=vss}
N 0 160 0 200 {lab=vss}
N 150 160 150 200 {lab=vss}
N 400 30 400 200 {lab=vss}
