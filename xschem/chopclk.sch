v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -100 20 -100 {lab=vdd}
N 20 -100 20 -30 {lab=vdd}
N -200 260 20 260 {lab=vss}
N 20 260 20 190 {lab=vss}
N -20 0 -20 160 {lab=clk}
N -200 80 -20 80 {lab=clk}
N 20 30 20 130 {lab=clkb}
N 20 80 200 80 {lab=clkb}
N 120 80 120 110 {lab=clkb}
N 120 170 120 260 {lab=vss}
N 120 260 20 260 {lab=vss}
C {devices/iopin.sym} -200 -100 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -200 260 0 1 {name=p_vss lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p_clk lab=clk}
C {devices/opin.sym} 200 80 0 0 {name=p_clkb lab=clkb}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 120 140 0 0 {name=Cw1 m=1 value=1f}
T {0.42/0.84 um: one tspc clock input} 30 -22 0 0 0.2 0.2 {}
