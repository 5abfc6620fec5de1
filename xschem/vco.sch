v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -860 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -820 0 0 {name=p3 lab=lp}
C {devices/iopin.sym} -600 -780 0 0 {name=p4 lab=ln}
C {devices/ipin.sym} -600 -740 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} -600 -700 0 0 {name=p6 lab=band4}
C {devices/ipin.sym} -600 -660 0 0 {name=p7 lab=band3}
C {devices/ipin.sym} -600 -620 0 0 {name=p8 lab=band2}
C {devices/ipin.sym} -600 -580 0 0 {name=p9 lab=band1}
C {devices/ipin.sym} -600 -540 0 0 {name=p10 lab=band0}
C {devices/ipin.sym} -600 -500 0 0 {name=p11 lab=vvar2}
C {devices/ipin.sym} -600 -460 0 0 {name=p12 lab=vvar1}
C {devices/ipin.sym} -600 -420 0 0 {name=p13 lab=vvar0}
C {devices/ipin.sym} -600 -380 0 0 {name=p14 lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M1 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l16 lab=ln}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l17 lab=lp}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l18 lab=vdd}
T {lvt at its minimum L=0.35, for headroom at 1.71 V} 60 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=M2 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l20 lab=lp}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l21 lab=ln}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l22 lab=vdd}
T {matches M1} 460 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M3 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l23 lab=lp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l24 lab=ln}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l26 lab=vss}
T {lvt, still starts in band 0 at ss hot} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=M4 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l27 lab=ln}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l28 lab=lp}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l30 lab=vss}
T {matches M3} 460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M5 L=0.5 W=100 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l32 lab=tailgate}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l34 lab=vss}
T {50 bias units, near triode, 2.3 mA at tt} 260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 700 -250 0 0 {name=R1 W=0.35 L=6 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l35 lab=nbias}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l36 lab=tailgate}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l37 lab=vss}
T {44 kohm, with C1 and the M5 gate a 1.0 MHz corner, a third of the loop bandwidth} 760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -250 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l38 lab=tailgate}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l39 lab=vss}
T {3.2 pF beside 0.44 pF of M5 gate, tau 0.16 us, settled well inside the 1 us preset} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -600 0 0 {name=C2 model=cap_mim_m3_1 W=11.65 L=11.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -630 0 0 {name=l40 lab=lp}
C {devices/lab_pin.sym} 1100 -570 0 0 {name=l41 lab=ln}
T {fixed share, puts 4 GHz in band 17 at 0.9 V} 1160 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=C10 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -630 0 0 {name=l42 lab=lp}
C {devices/lab_pin.sym} 1500 -570 0 0 {name=l43 lab=sa0}
T {unit of 21 fF} 1560 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=C11 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l44 lab=ln}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l45 lab=sb0}
T {1 unit caps} 1560 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -450 0 0 {name=M10 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l46 lab=sa0}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l47 lab=bandb0}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l48 lab=sb0}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l49 lab=vss}
T {W=9 a unit, bank q 44 at tt, 30 at ss hot} 1560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 -600 0 0 {name=R10 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -630 0 0 {name=l50 lab=sa0}
C {devices/lab_pin.sym} 1700 -570 0 0 {name=l51 lab=band0}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l52 lab=vss}
T {plates to vss when the bit is 0} 1760 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 -300 0 0 {name=R11 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=l53 lab=sb0}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=l54 lab=band0}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l55 lab=vss}
T {plates to vdd when off, so the swing never opens the switch} 1760 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l57 lab=band0}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l58 lab=bandb0}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l59 lab=vdd}
T {static inverter} 1560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l60 lab=bandb0}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l61 lab=band0}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l63 lab=vss}
T {static inverter} 1560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 -600 0 0 {name=C12 model=cap_mim_m3_1 W=3.1 L=3.1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1950 -630 0 0 {name=l64 lab=lp}
C {devices/lab_pin.sym} 1950 -570 0 0 {name=l65 lab=sa1}
T {2 unit caps} 2010 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 -300 0 0 {name=C13 model=cap_mim_m3_1 W=3.1 L=3.1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1950 -330 0 0 {name=l66 lab=ln}
C {devices/lab_pin.sym} 1950 -270 0 0 {name=l67 lab=sb1}
T {2 unit caps} 2010 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -450 0 0 {name=M13 L=0.15 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -480 0 1 {name=l68 lab=sa1}
C {devices/lab_pin.sym} 1930 -450 0 0 {name=l69 lab=bandb1}
C {devices/lab_pin.sym} 1970 -420 0 1 {name=l70 lab=sb1}
C {devices/lab_pin.sym} 1970 -450 0 1 {name=l71 lab=vss}
T {2 unit switches} 2010 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2150 -600 0 0 {name=R12 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2150 -630 0 0 {name=l72 lab=sa1}
C {devices/lab_pin.sym} 2150 -570 0 0 {name=l73 lab=band1}
C {devices/lab_pin.sym} 2130 -600 0 0 {name=l74 lab=vss}
T {plates to vss when the bit is 0} 2210 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2150 -300 0 0 {name=R13 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2150 -330 0 0 {name=l75 lab=sb1}
C {devices/lab_pin.sym} 2150 -270 0 0 {name=l76 lab=band1}
C {devices/lab_pin.sym} 2130 -300 0 0 {name=l77 lab=vss}
T {plates to vdd when off, so the swing never opens the switch} 2210 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -100 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -130 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1930 -100 0 0 {name=l79 lab=band1}
C {devices/lab_pin.sym} 1970 -70 0 1 {name=l80 lab=bandb1}
C {devices/lab_pin.sym} 1970 -100 0 1 {name=l81 lab=vdd}
T {static inverter} 2010 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 50 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 20 0 1 {name=l82 lab=bandb1}
C {devices/lab_pin.sym} 1930 50 0 0 {name=l83 lab=band1}
C {devices/lab_pin.sym} 1970 80 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1970 50 0 1 {name=l85 lab=vss}
T {static inverter} 2010 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -600 0 0 {name=C14 model=cap_mim_m3_1 W=3.1 L=3.1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -630 0 0 {name=l86 lab=lp}
C {devices/lab_pin.sym} 2400 -570 0 0 {name=l87 lab=sa2}
T {4 unit caps} 2460 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -300 0 0 {name=C15 model=cap_mim_m3_1 W=3.1 L=3.1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l88 lab=ln}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l89 lab=sb2}
T {4 unit caps} 2460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -450 0 0 {name=M16 L=0.15 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l90 lab=sa2}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l91 lab=bandb2}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l92 lab=sb2}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l93 lab=vss}
T {4 unit switches} 2460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2600 -600 0 0 {name=R14 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=l94 lab=sa2}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=l95 lab=band2}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l96 lab=vss}
T {plates to vss when the bit is 0} 2660 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2600 -300 0 0 {name=R15 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l97 lab=sb2}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l98 lab=band2}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l99 lab=vss}
T {plates to vdd when off, so the swing never opens the switch} 2660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l101 lab=band2}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l102 lab=bandb2}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l103 lab=vdd}
T {static inverter} 2460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 50 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 20 0 1 {name=l104 lab=bandb2}
C {devices/lab_pin.sym} 2380 50 0 0 {name=l105 lab=band2}
C {devices/lab_pin.sym} 2420 80 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l107 lab=vss}
T {static inverter} 2460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 -600 0 0 {name=C16 model=cap_mim_m3_1 W=3.1 L=3.1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2850 -630 0 0 {name=l108 lab=lp}
C {devices/lab_pin.sym} 2850 -570 0 0 {name=l109 lab=sa3}
T {8 unit caps} 2910 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 -300 0 0 {name=C17 model=cap_mim_m3_1 W=3.1 L=3.1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2850 -330 0 0 {name=l110 lab=ln}
C {devices/lab_pin.sym} 2850 -270 0 0 {name=l111 lab=sb3}
T {8 unit caps} 2910 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -450 0 0 {name=M19 L=0.15 W=72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2870 -480 0 1 {name=l112 lab=sa3}
C {devices/lab_pin.sym} 2830 -450 0 0 {name=l113 lab=bandb3}
C {devices/lab_pin.sym} 2870 -420 0 1 {name=l114 lab=sb3}
C {devices/lab_pin.sym} 2870 -450 0 1 {name=l115 lab=vss}
T {8 unit switches} 2910 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3050 -600 0 0 {name=R16 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3050 -630 0 0 {name=l116 lab=sa3}
C {devices/lab_pin.sym} 3050 -570 0 0 {name=l117 lab=band3}
C {devices/lab_pin.sym} 3030 -600 0 0 {name=l118 lab=vss}
T {plates to vss when the bit is 0} 3110 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3050 -300 0 0 {name=R17 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3050 -330 0 0 {name=l119 lab=sb3}
C {devices/lab_pin.sym} 3050 -270 0 0 {name=l120 lab=band3}
C {devices/lab_pin.sym} 3030 -300 0 0 {name=l121 lab=vss}
T {plates to vdd when off, so the swing never opens the switch} 3110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -100 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2870 -130 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2830 -100 0 0 {name=l123 lab=band3}
C {devices/lab_pin.sym} 2870 -70 0 1 {name=l124 lab=bandb3}
C {devices/lab_pin.sym} 2870 -100 0 1 {name=l125 lab=vdd}
T {static inverter} 2910 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 50 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2870 20 0 1 {name=l126 lab=bandb3}
C {devices/lab_pin.sym} 2830 50 0 0 {name=l127 lab=band3}
C {devices/lab_pin.sym} 2870 80 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 2870 50 0 1 {name=l129 lab=vss}
T {static inverter} 2910 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -600 0 0 {name=C18 model=cap_mim_m3_1 W=3.1 L=3.1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -630 0 0 {name=l130 lab=lp}
C {devices/lab_pin.sym} 3300 -570 0 0 {name=l131 lab=sa4}
T {16 unit caps} 3360 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -300 0 0 {name=C19 model=cap_mim_m3_1 W=3.1 L=3.1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -330 0 0 {name=l132 lab=ln}
C {devices/lab_pin.sym} 3300 -270 0 0 {name=l133 lab=sb4}
T {16 unit caps} 3360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -450 0 0 {name=M22 L=0.15 W=144 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -480 0 1 {name=l134 lab=sa4}
C {devices/lab_pin.sym} 3280 -450 0 0 {name=l135 lab=bandb4}
C {devices/lab_pin.sym} 3320 -420 0 1 {name=l136 lab=sb4}
C {devices/lab_pin.sym} 3320 -450 0 1 {name=l137 lab=vss}
T {16 unit switches} 3360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3500 -600 0 0 {name=R18 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -630 0 0 {name=l138 lab=sa4}
C {devices/lab_pin.sym} 3500 -570 0 0 {name=l139 lab=band4}
C {devices/lab_pin.sym} 3480 -600 0 0 {name=l140 lab=vss}
T {plates to vss when the bit is 0} 3560 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3500 -300 0 0 {name=R19 W=0.35 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -330 0 0 {name=l141 lab=sb4}
C {devices/lab_pin.sym} 3500 -270 0 0 {name=l142 lab=band4}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l143 lab=vss}
T {plates to vdd when off, so the swing never opens the switch} 3560 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -100 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -130 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l145 lab=band4}
C {devices/lab_pin.sym} 3320 -70 0 1 {name=l146 lab=bandb4}
C {devices/lab_pin.sym} 3320 -100 0 1 {name=l147 lab=vdd}
T {static inverter} 3360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 50 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 20 0 1 {name=l148 lab=bandb4}
C {devices/lab_pin.sym} 3280 50 0 0 {name=l149 lab=band4}
C {devices/lab_pin.sym} 3320 80 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 3320 50 0 1 {name=l151 lab=vss}
T {static inverter} 3360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C40 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l152 lab=lp}
C {devices/lab_pin.sym} 0 330 0 0 {name=l153 lab=gp0}
T {ac coupling, about 5 times the segment} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 150 300 0 0 {name=C41 model=cap_var_lvt W=2.0 L=0.25 VM=6 spiceprefix=X}
C {devices/lab_pin.sym} 150 270 0 0 {name=l154 lab=gp0}
C {devices/lab_pin.sym} 150 330 0 0 {name=l155 lab=vctrl}
C {devices/lab_pin.sym} 110 320 0 0 {name=l156 lab=vss}
T {VM=6 gives 36 devices, the symbol applies VM twice; L=0.25 for q} 210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 300 0 0 {name=R40 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l157 lab=gp0}
C {devices/lab_pin.sym} 300 330 0 0 {name=l158 lab=vvar0}
C {devices/lab_pin.sym} 280 300 0 0 {name=l159 lab=vss}
T {15 kohm, low noise and light tank load} 360 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C43 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l160 lab=ln}
C {devices/lab_pin.sym} 0 630 0 0 {name=l161 lab=gn0}
T {ac coupling, about 5 times the segment} 60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 150 600 0 0 {name=C44 model=cap_var_lvt W=2.0 L=0.25 VM=6 spiceprefix=X}
C {devices/lab_pin.sym} 150 570 0 0 {name=l162 lab=gn0}
C {devices/lab_pin.sym} 150 630 0 0 {name=l163 lab=vctrl}
C {devices/lab_pin.sym} 110 620 0 0 {name=l164 lab=vss}
T {VM=6 gives 36 devices, the symbol applies VM twice; L=0.25 for q} 210 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 600 0 0 {name=R43 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l165 lab=gn0}
C {devices/lab_pin.sym} 300 630 0 0 {name=l166 lab=vvar0}
C {devices/lab_pin.sym} 280 600 0 0 {name=l167 lab=vss}
T {15 kohm, low noise and light tank load} 360 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C46 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l168 lab=lp}
C {devices/lab_pin.sym} 500 330 0 0 {name=l169 lab=gp1}
T {ac coupling, about 5 times the segment} 560 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 650 300 0 0 {name=C47 model=cap_var_lvt W=1.65 L=0.25 VM=6 spiceprefix=X}
C {devices/lab_pin.sym} 650 270 0 0 {name=l170 lab=gp1}
C {devices/lab_pin.sym} 650 330 0 0 {name=l171 lab=vctrl}
C {devices/lab_pin.sym} 610 320 0 0 {name=l172 lab=vss}
T {VM=6 gives 36 devices, the symbol applies VM twice; L=0.25 for q} 710 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 300 0 0 {name=R46 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l173 lab=gp1}
C {devices/lab_pin.sym} 800 330 0 0 {name=l174 lab=vvar1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l175 lab=vss}
T {15 kohm, low noise and light tank load} 860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C49 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l176 lab=ln}
C {devices/lab_pin.sym} 500 630 0 0 {name=l177 lab=gn1}
T {ac coupling, about 5 times the segment} 560 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 650 600 0 0 {name=C50 model=cap_var_lvt W=1.65 L=0.25 VM=6 spiceprefix=X}
C {devices/lab_pin.sym} 650 570 0 0 {name=l178 lab=gn1}
C {devices/lab_pin.sym} 650 630 0 0 {name=l179 lab=vctrl}
C {devices/lab_pin.sym} 610 620 0 0 {name=l180 lab=vss}
T {VM=6 gives 36 devices, the symbol applies VM twice; L=0.25 for q} 710 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 600 0 0 {name=R49 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l181 lab=gn1}
C {devices/lab_pin.sym} 800 630 0 0 {name=l182 lab=vvar1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l183 lab=vss}
T {15 kohm, low noise and light tank load} 860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C52 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l184 lab=lp}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l185 lab=gp2}
T {ac coupling, about 5 times the segment} 1060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1150 300 0 0 {name=C53 model=cap_var_lvt W=2.0 L=0.25 VM=6 spiceprefix=X}
C {devices/lab_pin.sym} 1150 270 0 0 {name=l186 lab=gp2}
C {devices/lab_pin.sym} 1150 330 0 0 {name=l187 lab=vctrl}
C {devices/lab_pin.sym} 1110 320 0 0 {name=l188 lab=vss}
T {VM=6 gives 36 devices, the symbol applies VM twice; L=0.25 for q} 1210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 300 0 0 {name=R52 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l189 lab=gp2}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l190 lab=vvar2}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l191 lab=vss}
T {15 kohm, low noise and light tank load} 1360 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C55 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l192 lab=ln}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l193 lab=gn2}
T {ac coupling, about 5 times the segment} 1060 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1150 600 0 0 {name=C56 model=cap_var_lvt W=2.0 L=0.25 VM=6 spiceprefix=X}
C {devices/lab_pin.sym} 1150 570 0 0 {name=l194 lab=gn2}
C {devices/lab_pin.sym} 1150 630 0 0 {name=l195 lab=vctrl}
C {devices/lab_pin.sym} 1110 620 0 0 {name=l196 lab=vss}
T {VM=6 gives 36 devices, the symbol applies VM twice; L=0.25 for q} 1210 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 600 0 0 {name=R55 W=0.35 L=2.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l197 lab=gn2}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l198 lab=vvar2}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l199 lab=vss}
T {15 kohm, low noise and light tank load} 1360 630 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -600 0 0 {name=Cw1 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 -630 0 0 {name=l200 lab=lp}
C {devices/lab_pin.sym} -300 -570 0 0 {name=l201 lab=vss}
T {wire estimate} -270 -570 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -400 0 0 {name=Cw2 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l202 lab=ln}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l203 lab=vss}
T {wire estimate} -270 -370 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -200 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l204 lab=tail}
C {devices/lab_pin.sym} -300 -170 0 0 {name=l205 lab=vss}
T {wire estimate} -270 -170 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 0 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l206 lab=vctrl}
C {devices/lab_pin.sym} -300 30 0 0 {name=l207 lab=vss}
T {wire estimate} -270 30 0 0 0.2 0.2 {}
N 150 330 150 390 {lab=vctrl}
C {sky130_fd_pr/diode.sym} 150 420 0 0 {name=D41 model=model__parasitic__diode_pd2nw area=80.55 perim=72.98 spiceprefix=X}
C {devices/lab_pin.sym} 150 450 0 0 {name=lD41 lab=vss}
T {n-well of C41 on the substrate, 80.55 um2 and 72.98 um, 38.1 fF at 0.9 V} 170 450 0 0 0.2 0.2 {}
N 150 630 150 690 {lab=vctrl}
C {sky130_fd_pr/diode.sym} 150 720 0 0 {name=D44 model=model__parasitic__diode_pd2nw area=80.55 perim=72.98 spiceprefix=X}
C {devices/lab_pin.sym} 150 750 0 0 {name=lD44 lab=vss}
T {n-well of C44 on the substrate, 80.55 um2 and 72.98 um, 38.1 fF at 0.9 V} 170 750 0 0 0.2 0.2 {}
N 650 330 650 390 {lab=vctrl}
C {sky130_fd_pr/diode.sym} 650 420 0 0 {name=D47 model=model__parasitic__diode_pd2nw area=68.6 perim=72.28 spiceprefix=X}
C {devices/lab_pin.sym} 650 450 0 0 {name=lD47 lab=vss}
T {n-well of C47 on the substrate, 68.6 um2 and 72.28 um, 37.1 fF at 0.9 V} 670 450 0 0 0.2 0.2 {}
N 650 630 650 690 {lab=vctrl}
C {sky130_fd_pr/diode.sym} 650 720 0 0 {name=D50 model=model__parasitic__diode_pd2nw area=68.6 perim=72.28 spiceprefix=X}
C {devices/lab_pin.sym} 650 750 0 0 {name=lD50 lab=vss}
T {n-well of C50 on the substrate, 68.6 um2 and 72.28 um, 37.1 fF at 0.9 V} 670 750 0 0 0.2 0.2 {}
N 1150 330 1150 390 {lab=vctrl}
C {sky130_fd_pr/diode.sym} 1150 420 0 0 {name=D53 model=model__parasitic__diode_pd2nw area=80.55 perim=72.98 spiceprefix=X}
C {devices/lab_pin.sym} 1150 450 0 0 {name=lD53 lab=vss}
T {n-well of C53 on the substrate, 80.55 um2 and 72.98 um, 38.1 fF at 0.9 V} 1170 450 0 0 0.2 0.2 {}
N 1150 630 1150 690 {lab=vctrl}
C {sky130_fd_pr/diode.sym} 1150 720 0 0 {name=D56 model=model__parasitic__diode_pd2nw area=80.55 perim=72.98 spiceprefix=X}
C {devices/lab_pin.sym} 1150 750 0 0 {name=lD56 lab=vss}
T {n-well of C56 on the substrate, 80.55 um2 and 72.98 um, 38.1 fF at 0.9 V} 1170 750 0 0 0.2 0.2 {}
T {varactor wells
each segment side has its own well, 36 gates of L=0.25 in one row with shared contacted taps
(0.68 um between gates and 0.485 um at the ends, as the kit's varactor generator draws them)
and the well 0.18 um over the tap (diff/tap.10), so 34.13 um by W + 0.36 um.
the benches' kit models the n-well to substrate junction as sky130_fd_pr__model__parasitic__diode_pd2nw
(combined/continuous/models_diodes.spice), the same junction as the ngspice library's diode_ps2nw, which
the continuous models leave out. at tt it gives 0.0900 fF/um2 and 0.582 fF/um at 0 V (mj 0.451, mjsw 0.243,
pb 0.535 V). both terms follow sw_nw_pw_cj (continuous/parameters_fet_*.spice), 13 % up at ss and 14 % down at ff.
the six wells put 226 fF on vctrl at 0.9 V, 254 fF at 0.4 V and 209 fF at 1.4 V (tt, 27 C)} 0 900 0 0 0.2 0.2 {}
