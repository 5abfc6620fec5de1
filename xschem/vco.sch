v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -1300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1400 3600 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -1400 -1000 0 1 {name=p3 lab=lp}
C {devices/iopin.sym} 2100 -1000 0 0 {name=p4 lab=ln}
C {devices/ipin.sym} -1400 2260 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} -1400 2060 0 0 {name=p6 lab=band4}
C {devices/ipin.sym} -1400 1660 0 0 {name=p7 lab=band3}
C {devices/ipin.sym} -1400 1260 0 0 {name=p8 lab=band2}
C {devices/ipin.sym} -1400 860 0 0 {name=p9 lab=band1}
C {devices/ipin.sym} -1400 460 0 0 {name=p10 lab=band0}
C {devices/ipin.sym} -1400 3360 0 0 {name=p11 lab=vvar2}
C {devices/ipin.sym} -1400 2960 0 0 {name=p12 lab=vvar1}
C {devices/ipin.sym} -1400 2560 0 0 {name=p13 lab=vvar0}
C {devices/ipin.sym} -1400 -560 0 0 {name=p14 lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -1100 0 1 {name=M1 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -1100 0 0 {name=M2 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -700 0 1 {name=M3 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -700 0 0 {name=M4 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=M5 L=0.5 W=100 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 700 -480 0 0 {name=R1 W=0.35 L=6 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -390 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/capa.sym} 1000 -530 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 3 0 {name=C2 model=cap_mim_m3_1 W=11.65 L=11.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 3 0 {name=C10 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 1 0 {name=C11 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 280 3 1 {name=M10 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 350 360 0 0 {name=R10 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1450 360 0 1 {name=R11 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -600 180 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 3 0 {name=C12 model=cap_mim_m3_1 W=3.1 L=3.1 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 1 0 {name=C13 model=cap_mim_m3_1 W=3.1 L=3.1 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 680 3 1 {name=M13 L=0.15 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 350 760 0 0 {name=R12 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1450 760 0 1 {name=R13 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -600 580 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 700 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1100 3 0 {name=C14 model=cap_mim_m3_1 W=3.1 L=3.1 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 1 0 {name=C15 model=cap_mim_m3_1 W=3.1 L=3.1 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1080 3 1 {name=M16 L=0.15 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 350 1160 0 0 {name=R14 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1450 1160 0 1 {name=R15 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -600 980 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 1100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 3 0 {name=C16 model=cap_mim_m3_1 W=3.1 L=3.1 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1500 1 0 {name=C17 model=cap_mim_m3_1 W=3.1 L=3.1 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1480 3 1 {name=M19 L=0.15 W=72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 350 1560 0 0 {name=R16 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1450 1560 0 1 {name=R17 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -600 1380 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 1500 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1900 3 0 {name=C18 model=cap_mim_m3_1 W=3.1 L=3.1 MF=16 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1900 1 0 {name=C19 model=cap_mim_m3_1 W=3.1 L=3.1 MF=16 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1880 3 1 {name=M22 L=0.15 W=144 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 350 1960 0 0 {name=R18 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1450 1960 0 1 {name=R19 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -600 1780 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 1900 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2400 3 0 {name=C40 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_var_lvt.sym} 600 2400 3 0 {name=C41 model=cap_var_lvt W=2.0 L=0.25 VM=6 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 350 2460 0 0 {name=R40 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/diode.sym} 840 2460 0 0 {name=D41 model=model__parasitic__diode_pd2nw area=80.55 perim=72.98 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2400 1 0 {name=C43 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_var_lvt.sym} 1200 2400 1 1 {name=C44 model=cap_var_lvt W=2.0 L=0.25 VM=6 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1450 2460 0 1 {name=R43 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/diode.sym} 960 2460 0 0 {name=D44 model=model__parasitic__diode_pd2nw area=80.55 perim=72.98 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2800 3 0 {name=C46 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_var_lvt.sym} 600 2800 3 0 {name=C47 model=cap_var_lvt W=1.65 L=0.25 VM=6 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 350 2860 0 0 {name=R46 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/diode.sym} 840 2860 0 0 {name=D47 model=model__parasitic__diode_pd2nw area=68.6 perim=72.28 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2800 1 0 {name=C49 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_var_lvt.sym} 1200 2800 1 1 {name=C50 model=cap_var_lvt W=1.65 L=0.25 VM=6 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1450 2860 0 1 {name=R49 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/diode.sym} 960 2860 0 0 {name=D50 model=model__parasitic__diode_pd2nw area=68.6 perim=72.28 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3200 3 0 {name=C52 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_var_lvt.sym} 600 3200 3 0 {name=C53 model=cap_var_lvt W=2.0 L=0.25 VM=6 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 350 3260 0 0 {name=R52 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/diode.sym} 840 3260 0 0 {name=D53 model=model__parasitic__diode_pd2nw area=80.55 perim=72.98 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3200 1 0 {name=C55 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_var_lvt.sym} 1200 3200 1 1 {name=C56 model=cap_var_lvt W=2.0 L=0.25 VM=6 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1450 3260 0 1 {name=R55 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/diode.sym} 960 3260 0 0 {name=D56 model=model__parasitic__diode_pd2nw area=80.55 perim=72.98 spiceprefix=X}
C {devices/capa.sym} 900 3260 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 0 3540 0 0 {name=Cw1 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1800 3540 0 0 {name=Cw2 m=1 value=15f footprint=1206 device="ceramic capacitor"}
N -1400 -1300 -700 -1300 {}
N -700 -1300 440 -1300 {}
N 440 -1300 480 -1300 {}
N 480 -1300 1320 -1300 {}
N 1320 -1300 1360 -1300 {}
N 480 -1130 480 -1300 {}
N 480 -1100 440 -1100 {}
N 440 -1100 440 -1300 {}
N 1320 -1130 1320 -1300 {}
N 1320 -1100 1360 -1100 {}
N 1360 -1100 1360 -1300 {}
N 480 -1070 480 -1000 {}
N 480 -1000 480 -920 {}
N 480 -920 480 -730 {}
N 1320 -1070 1320 -1000 {}
N 1320 -1000 1320 -880 {}
N 1320 -880 1320 -730 {}
N 520 -1100 560 -1100 {}
N 560 -1100 560 -880 {}
N 560 -880 560 -700 {}
N 560 -700 520 -700 {}
N 1280 -1100 1240 -1100 {}
N 1240 -1100 1240 -920 {}
N 1240 -920 1240 -700 {}
N 1240 -700 1280 -700 {}
N 480 -920 1240 -920 {}
N 1320 -880 560 -880 {}
N -1400 -1000 0 -1000 {}
N 0 -1000 480 -1000 {}
N 0 -1000 0 0 {}
N 1800 -1000 1800 0 {}
N 1320 -1000 1800 -1000 {}
N 1800 -1000 2100 -1000 {}
N 480 -670 480 -600 {}
N 480 -600 920 -600 {}
N 920 -600 1000 -600 {}
N 1000 -600 1320 -600 {}
N 1320 -600 1320 -670 {}
N 920 -600 920 -480 {}
N 1000 -600 1000 -560 {}
N -1400 -560 700 -560 {}
N 700 -560 700 -510 {}
N 700 -450 800 -450 {}
N 800 -450 880 -450 {}
N 800 -450 800 -420 {}
N 480 -700 440 -700 {}
N 440 -700 440 -300 {}
N 1320 -700 1360 -700 {}
N 1360 -700 1360 -300 {}
N 680 -480 640 -480 {}
N 640 -480 640 -300 {}
N 800 -360 800 -300 {}
N 920 -420 920 -300 {}
N 920 -450 960 -450 {}
N 960 -450 960 -300 {}
N 1000 -500 1000 -300 {}
N 440 -300 640 -300 {}
N 640 -300 800 -300 {}
N 800 -300 920 -300 {}
N 920 -300 960 -300 {}
N 960 -300 1000 -300 {}
N 1000 -300 1360 -300 {}
N 1360 -300 1400 -300 {}
N 1400 -300 1400 420 {}
N 1400 420 1400 820 {}
N 1400 820 1400 1220 {}
N 1400 1220 1400 1620 {}
N 1400 1620 1400 2020 {}
N 1400 2020 1400 2520 {}
N 1400 2520 1400 2920 {}
N 1400 2920 1400 3320 {}
N 1400 3320 1400 3600 {}
N -1400 3600 0 3600 {}
N 0 3600 1400 3600 {}
N 1400 3600 1800 3600 {}
N 0 0 870 0 {}
N 930 0 1800 0 {}
N -700 -1300 -700 120 {}
N -700 120 -700 520 {}
N -700 520 -700 920 {}
N -700 920 -700 1320 {}
N -700 1320 -700 1720 {}
N 0 300 170 300 {}
N 230 300 350 300 {}
N 350 300 470 300 {}
N 350 300 350 330 {}
N 530 300 1450 300 {}
N 1450 300 1570 300 {}
N 1450 300 1450 330 {}
N 1630 300 1800 300 {}
N 500 300 500 420 {}
N 330 360 300 360 {}
N 300 360 300 420 {}
N 1470 360 1500 360 {}
N 1500 360 1500 420 {}
N -580 330 -580 420 {}
N -580 300 -540 300 {}
N -540 300 -540 420 {}
N -580 420 -540 420 {}
N -540 420 300 420 {}
N 300 420 500 420 {}
N 500 420 1400 420 {}
N 1400 420 1500 420 {}
N -580 210 -580 240 {}
N -580 240 -580 270 {}
N -580 240 500 240 {}
N 500 240 500 260 {}
N -620 180 -660 180 {}
N -660 180 -660 300 {}
N -660 300 -620 300 {}
N -580 150 -580 120 {}
N -580 180 -540 180 {}
N -540 180 -540 120 {}
N -700 120 -580 120 {}
N -580 120 -540 120 {}
N -1400 460 -660 460 {}
N -660 460 350 460 {}
N 350 460 1450 460 {}
N -660 460 -660 300 {}
N 350 390 350 460 {}
N 1450 390 1450 460 {}
N 0 0 0 300 {}
N 1800 0 1800 300 {}
N 0 700 170 700 {}
N 230 700 350 700 {}
N 350 700 470 700 {}
N 350 700 350 730 {}
N 530 700 1450 700 {}
N 1450 700 1570 700 {}
N 1450 700 1450 730 {}
N 1630 700 1800 700 {}
N 500 700 500 820 {}
N 330 760 300 760 {}
N 300 760 300 820 {}
N 1470 760 1500 760 {}
N 1500 760 1500 820 {}
N -580 730 -580 820 {}
N -580 700 -540 700 {}
N -540 700 -540 820 {}
N -580 820 -540 820 {}
N -540 820 300 820 {}
N 300 820 500 820 {}
N 500 820 1400 820 {}
N 1400 820 1500 820 {}
N -580 610 -580 640 {}
N -580 640 -580 670 {}
N -580 640 500 640 {}
N 500 640 500 660 {}
N -620 580 -660 580 {}
N -660 580 -660 700 {}
N -660 700 -620 700 {}
N -580 550 -580 520 {}
N -580 580 -540 580 {}
N -540 580 -540 520 {}
N -700 520 -580 520 {}
N -580 520 -540 520 {}
N -1400 860 -660 860 {}
N -660 860 350 860 {}
N 350 860 1450 860 {}
N -660 860 -660 700 {}
N 350 790 350 860 {}
N 1450 790 1450 860 {}
N 0 300 0 700 {}
N 1800 300 1800 700 {}
N 0 1100 170 1100 {}
N 230 1100 350 1100 {}
N 350 1100 470 1100 {}
N 350 1100 350 1130 {}
N 530 1100 1450 1100 {}
N 1450 1100 1570 1100 {}
N 1450 1100 1450 1130 {}
N 1630 1100 1800 1100 {}
N 500 1100 500 1220 {}
N 330 1160 300 1160 {}
N 300 1160 300 1220 {}
N 1470 1160 1500 1160 {}
N 1500 1160 1500 1220 {}
N -580 1130 -580 1220 {}
N -580 1100 -540 1100 {}
N -540 1100 -540 1220 {}
N -580 1220 -540 1220 {}
N -540 1220 300 1220 {}
N 300 1220 500 1220 {}
N 500 1220 1400 1220 {}
N 1400 1220 1500 1220 {}
N -580 1010 -580 1040 {}
N -580 1040 -580 1070 {}
N -580 1040 500 1040 {}
N 500 1040 500 1060 {}
N -620 980 -660 980 {}
N -660 980 -660 1100 {}
N -660 1100 -620 1100 {}
N -580 950 -580 920 {}
N -580 980 -540 980 {}
N -540 980 -540 920 {}
N -700 920 -580 920 {}
N -580 920 -540 920 {}
N -1400 1260 -660 1260 {}
N -660 1260 350 1260 {}
N 350 1260 1450 1260 {}
N -660 1260 -660 1100 {}
N 350 1190 350 1260 {}
N 1450 1190 1450 1260 {}
N 0 700 0 1100 {}
N 1800 700 1800 1100 {}
N 0 1500 170 1500 {}
N 230 1500 350 1500 {}
N 350 1500 470 1500 {}
N 350 1500 350 1530 {}
N 530 1500 1450 1500 {}
N 1450 1500 1570 1500 {}
N 1450 1500 1450 1530 {}
N 1630 1500 1800 1500 {}
N 500 1500 500 1620 {}
N 330 1560 300 1560 {}
N 300 1560 300 1620 {}
N 1470 1560 1500 1560 {}
N 1500 1560 1500 1620 {}
N -580 1530 -580 1620 {}
N -580 1500 -540 1500 {}
N -540 1500 -540 1620 {}
N -580 1620 -540 1620 {}
N -540 1620 300 1620 {}
N 300 1620 500 1620 {}
N 500 1620 1400 1620 {}
N 1400 1620 1500 1620 {}
N -580 1410 -580 1440 {}
N -580 1440 -580 1470 {}
N -580 1440 500 1440 {}
N 500 1440 500 1460 {}
N -620 1380 -660 1380 {}
N -660 1380 -660 1500 {}
N -660 1500 -620 1500 {}
N -580 1350 -580 1320 {}
N -580 1380 -540 1380 {}
N -540 1380 -540 1320 {}
N -700 1320 -580 1320 {}
N -580 1320 -540 1320 {}
N -1400 1660 -660 1660 {}
N -660 1660 350 1660 {}
N 350 1660 1450 1660 {}
N -660 1660 -660 1500 {}
N 350 1590 350 1660 {}
N 1450 1590 1450 1660 {}
N 0 1100 0 1500 {}
N 1800 1100 1800 1500 {}
N 0 1900 170 1900 {}
N 230 1900 350 1900 {}
N 350 1900 470 1900 {}
N 350 1900 350 1930 {}
N 530 1900 1450 1900 {}
N 1450 1900 1570 1900 {}
N 1450 1900 1450 1930 {}
N 1630 1900 1800 1900 {}
N 500 1900 500 2020 {}
N 330 1960 300 1960 {}
N 300 1960 300 2020 {}
N 1470 1960 1500 1960 {}
N 1500 1960 1500 2020 {}
N -580 1930 -580 2020 {}
N -580 1900 -540 1900 {}
N -540 1900 -540 2020 {}
N -580 2020 -540 2020 {}
N -540 2020 300 2020 {}
N 300 2020 500 2020 {}
N 500 2020 1400 2020 {}
N 1400 2020 1500 2020 {}
N -580 1810 -580 1840 {}
N -580 1840 -580 1870 {}
N -580 1840 500 1840 {}
N 500 1840 500 1860 {}
N -620 1780 -660 1780 {}
N -660 1780 -660 1900 {}
N -660 1900 -620 1900 {}
N -580 1750 -580 1720 {}
N -580 1780 -540 1780 {}
N -540 1780 -540 1720 {}
N -700 1720 -580 1720 {}
N -580 1720 -540 1720 {}
N -1400 2060 -660 2060 {}
N -660 2060 350 2060 {}
N 350 2060 1450 2060 {}
N -660 2060 -660 1900 {}
N 350 1990 350 2060 {}
N 1450 1990 1450 2060 {}
N 0 1500 0 1900 {}
N 1800 1500 1800 1900 {}
N 0 2400 170 2400 {}
N 230 2400 350 2400 {}
N 350 2400 460 2400 {}
N 460 2400 570 2400 {}
N 350 2400 350 2430 {}
N 630 2400 840 2400 {}
N 840 2400 900 2400 {}
N 900 2400 960 2400 {}
N 960 2400 1170 2400 {}
N 840 2400 840 2430 {}
N 960 2400 960 2430 {}
N 1230 2400 1320 2400 {}
N 1320 2400 1450 2400 {}
N 1450 2400 1570 2400 {}
N 1450 2400 1450 2430 {}
N 1630 2400 1800 2400 {}
N 620 2440 620 2520 {}
N 1180 2440 1180 2520 {}
N 840 2490 840 2520 {}
N 960 2490 960 2520 {}
N 330 2460 300 2460 {}
N 300 2460 300 2520 {}
N 1470 2460 1500 2460 {}
N 1500 2460 1500 2520 {}
N 300 2520 620 2520 {}
N 620 2520 840 2520 {}
N 840 2520 960 2520 {}
N 960 2520 1180 2520 {}
N 1180 2520 1400 2520 {}
N 1400 2520 1500 2520 {}
N -1400 2560 350 2560 {}
N 350 2560 1450 2560 {}
N 350 2490 350 2560 {}
N 1450 2490 1450 2560 {}
N -1400 2260 900 2260 {}
N 900 2260 900 2400 {}
N 0 1900 0 2400 {}
N 1800 1900 1800 2400 {}
N 0 2800 170 2800 {}
N 230 2800 350 2800 {}
N 350 2800 460 2800 {}
N 460 2800 570 2800 {}
N 350 2800 350 2830 {}
N 630 2800 840 2800 {}
N 840 2800 900 2800 {}
N 900 2800 960 2800 {}
N 960 2800 1170 2800 {}
N 840 2800 840 2830 {}
N 960 2800 960 2830 {}
N 1230 2800 1320 2800 {}
N 1320 2800 1450 2800 {}
N 1450 2800 1570 2800 {}
N 1450 2800 1450 2830 {}
N 1630 2800 1800 2800 {}
N 620 2840 620 2920 {}
N 1180 2840 1180 2920 {}
N 840 2890 840 2920 {}
N 960 2890 960 2920 {}
N 330 2860 300 2860 {}
N 300 2860 300 2920 {}
N 1470 2860 1500 2860 {}
N 1500 2860 1500 2920 {}
N 300 2920 620 2920 {}
N 620 2920 840 2920 {}
N 840 2920 960 2920 {}
N 960 2920 1180 2920 {}
N 1180 2920 1400 2920 {}
N 1400 2920 1500 2920 {}
N -1400 2960 350 2960 {}
N 350 2960 1450 2960 {}
N 350 2890 350 2960 {}
N 1450 2890 1450 2960 {}
N 900 2400 900 2800 {}
N 0 2400 0 2800 {}
N 1800 2400 1800 2800 {}
N 0 3200 170 3200 {}
N 230 3200 350 3200 {}
N 350 3200 460 3200 {}
N 460 3200 570 3200 {}
N 350 3200 350 3230 {}
N 630 3200 840 3200 {}
N 840 3200 900 3200 {}
N 900 3200 960 3200 {}
N 960 3200 1170 3200 {}
N 840 3200 840 3230 {}
N 960 3200 960 3230 {}
N 1230 3200 1320 3200 {}
N 1320 3200 1450 3200 {}
N 1450 3200 1570 3200 {}
N 1450 3200 1450 3230 {}
N 1630 3200 1800 3200 {}
N 620 3240 620 3320 {}
N 1180 3240 1180 3320 {}
N 840 3290 840 3320 {}
N 960 3290 960 3320 {}
N 330 3260 300 3260 {}
N 300 3260 300 3320 {}
N 1470 3260 1500 3260 {}
N 1500 3260 1500 3320 {}
N 300 3320 620 3320 {}
N 620 3320 840 3320 {}
N 840 3320 900 3320 {}
N 900 3320 960 3320 {}
N 960 3320 1180 3320 {}
N 1180 3320 1400 3320 {}
N 1400 3320 1500 3320 {}
N -1400 3360 350 3360 {}
N 350 3360 1450 3360 {}
N 350 3290 350 3360 {}
N 1450 3290 1450 3360 {}
N 900 2800 900 3200 {}
N 0 2800 0 3200 {}
N 1800 2800 1800 3200 {}
N 900 3200 900 3230 {}
N 900 3290 900 3320 {}
N 0 3200 0 3510 {}
N 1800 3200 1800 3510 {}
N 0 3570 0 3600 {}
N 1800 3570 1800 3600 {}
C {devices/lab_wire.sym} 460 2400 0 0 {name=l_gp0 lab=gp0}
C {devices/lab_wire.sym} 1320 2400 0 0 {name=l_gn0 lab=gn0}
C {devices/lab_wire.sym} 460 2800 0 0 {name=l_gp1 lab=gp1}
C {devices/lab_wire.sym} 1320 2800 0 0 {name=l_gn1 lab=gn1}
C {devices/lab_wire.sym} 460 3200 0 0 {name=l_gp2 lab=gp2}
C {devices/lab_wire.sym} 1320 3200 0 0 {name=l_gn2 lab=gn2}
T {M1, M2: lvt at its minimum L=0.35, for headroom at 1.71 V} 590 -1060 0 0 0.2 0.2 {}
T {M3, M4: lvt, still starts in band 0 at ss hot} 590 -840 0 0 0.2 0.2 {}
T {M5: 50 bias units, near triode, 2.3 mA at tt} 20 -270 0 0 0.2 0.2 {}
T {R1: 44 kohm, with C1 and the M5 gate a 1.0 MHz corner, a third of the loop bandwidth} 20 -240 0 0 0.2 0.2 {}
T {C1: 3.2 pF beside 0.44 pF of M5 gate, tau 0.16 us, settled well inside the 1 us preset} 20 -210 0 0 0.2 0.2 {}
T {Cw3: wire estimate} 1030 -560 0 0 0.2 0.2 {}
T {C2: fixed share, puts 4 GHz in band 17 at 0.9 V} 20 40 0 0 0.2 0.2 {}
T {C10, C11: unit of 21 fF each side. M10: W=9 a unit, bank q 44 at tt, 30 at ss hot} 560 250 0 0 0.2 0.2 {}
T {R10, R11: plates to vss when the bit is 0 and to vdd when off,} 560 330 0 0 0.2 0.2 {}
T {so the swing never opens the switch} 560 355 0 0 0.2 0.2 {}
T {M11, M12: static inverter} -1300 200 0 0 0.2 0.2 {}
T {C12, C13: 2 unit caps. M13: 2 unit switches} 560 650 0 0 0.2 0.2 {}
T {R12, R13: plates to vss when the bit is 0 and to vdd when off,} 560 730 0 0 0.2 0.2 {}
T {so the swing never opens the switch} 560 755 0 0 0.2 0.2 {}
T {M14, M15: static inverter} -1300 600 0 0 0.2 0.2 {}
T {C14, C15: 4 unit caps. M16: 4 unit switches} 560 1050 0 0 0.2 0.2 {}
T {R14, R15: plates to vss when the bit is 0 and to vdd when off,} 560 1130 0 0 0.2 0.2 {}
T {so the swing never opens the switch} 560 1155 0 0 0.2 0.2 {}
T {M17, M18: static inverter} -1300 1000 0 0 0.2 0.2 {}
T {C16, C17: 8 unit caps. M19: 8 unit switches} 560 1450 0 0 0.2 0.2 {}
T {R16, R17: plates to vss when the bit is 0 and to vdd when off,} 560 1530 0 0 0.2 0.2 {}
T {so the swing never opens the switch} 560 1555 0 0 0.2 0.2 {}
T {M20, M21: static inverter} -1300 1400 0 0 0.2 0.2 {}
T {C18, C19: 16 unit caps. M22: 16 unit switches} 560 1850 0 0 0.2 0.2 {}
T {R18, R19: plates to vss when the bit is 0 and to vdd when off,} 560 1930 0 0 0.2 0.2 {}
T {so the swing never opens the switch} 560 1955 0 0 0.2 0.2 {}
T {M23, M24: static inverter} -1300 1800 0 0 0.2 0.2 {}
T {C40: ac coupling, about 5 times the segment} 30 2280 0 0 0.2 0.2 {}
T {C41: VM=6 gives 36 devices, the symbol applies VM twice, L=0.25 for q} 30 2310 0 0 0.2 0.2 {}
T {R40: 15 kohm, low noise and light tank load} 30 2340 0 0 0.2 0.2 {}
T {C43, C44, R43: as C40, C41, R40} 930 2280 0 0 0.2 0.2 {}
T {D41, D44: wells of C41 and C44, each} 930 2310 0 0 0.2 0.2 {}
T {80.55 um2 and 72.98 um, 38.1 fF at 0.9 V} 930 2340 0 0 0.2 0.2 {}
T {C46: ac coupling, about 5 times the segment} 30 2680 0 0 0.2 0.2 {}
T {C47: VM=6 gives 36 devices, the symbol applies VM twice, L=0.25 for q} 30 2710 0 0 0.2 0.2 {}
T {R46: 15 kohm, low noise and light tank load} 30 2740 0 0 0.2 0.2 {}
T {C49, C50, R49: as C46, C47, R46} 930 2680 0 0 0.2 0.2 {}
T {D47, D50: wells of C47 and C50, each} 930 2710 0 0 0.2 0.2 {}
T {68.6 um2 and 72.28 um, 37.1 fF at 0.9 V} 930 2740 0 0 0.2 0.2 {}
T {C52: ac coupling, about 5 times the segment} 30 3080 0 0 0.2 0.2 {}
T {C53: VM=6 gives 36 devices, the symbol applies VM twice, L=0.25 for q} 30 3110 0 0 0.2 0.2 {}
T {R52: 15 kohm, low noise and light tank load} 30 3140 0 0 0.2 0.2 {}
T {C55, C56, R55: as C52, C53, R52} 930 3080 0 0 0.2 0.2 {}
T {D53, D56: wells of C53 and C56, each} 930 3110 0 0 0.2 0.2 {}
T {80.55 um2 and 72.98 um, 38.1 fF at 0.9 V} 930 3140 0 0 0.2 0.2 {}
T {Cw4: wire estimate} 1000 3400 0 0 0.2 0.2 {}
T {Cw1, Cw2: wire estimates} 40 3520 0 0 0.2 0.2 {}
T {varactor wells
each segment side has its own well, 36 gates of L=0.25 in one row with shared contacted taps
(0.68 um between gates and 0.485 um at the ends, as the kit's varactor generator draws them)
and the well 0.18 um over the tap (diff/tap.10), so 34.13 um by W + 0.36 um.
the benches' kit models the n-well to substrate junction as sky130_fd_pr__model__parasitic__diode_pd2nw
(combined/continuous/models_diodes.spice), the same junction as the ngspice library's diode_ps2nw, which
the continuous models leave out. at tt it gives 0.0900 fF/um2 and 0.582 fF/um at 0 V (mj 0.451, mjsw 0.243,
pb 0.535 V). both terms follow sw_nw_pw_cj (continuous/parameters_fet_*.spice), 13 % up at ss and 14 % down at ff.
the six wells put 226 fF on vctrl at 0.9 V, 254 fF at 0.4 V and 209 fF at 1.4 V (tt, 27 C)} 0 3660 0 0 0.2 0.2 {}
T {gp and gn are named for the jitter estimate, which reads them} 30 2200 0 0 0.2 0.2 {}
