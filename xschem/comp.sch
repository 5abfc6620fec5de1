v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 0 -100 0 {lab=vdd}
N -100 0 1700 0 {lab=vdd}
N -100 0 -100 1200 {lab=vdd}
N -100 1200 3300 1200 {lab=vdd}
N -300 2200 -60 2200 {lab=vss}
N -60 2200 3300 2200 {lab=vss}
N -60 2200 -60 1000 {lab=vss}
N -60 1000 -60 40 {lab=vss}
N -60 40 1600 40 {lab=vss}
N -60 1000 1700 1000 {lab=vss}
N 100 170 100 0 {lab=vdd}
N 80 200 80 40 {lab=vss}
N 100 230 100 840 {lab=nref}
N 100 840 160 840 {lab=nref}
N 160 840 200 840 {lab=nref}
N 200 840 280 840 {lab=nref}
N 280 840 640 840 {lab=nref}
N 640 840 1460 840 {lab=nref}
N 160 900 160 840 {lab=nref}
N 200 870 200 840 {lab=nref}
N 200 930 200 1000 {lab=vss}
N 280 900 280 840 {lab=nref}
N 320 930 320 1000 {lab=vss}
N 320 170 320 0 {lab=vdd}
N 320 230 320 260 {lab=pref}
N 320 260 320 870 {lab=pref}
N 280 200 280 260 {lab=pref}
N 280 260 320 260 {lab=pref}
N 320 260 1040 260 {lab=pref}
N 1040 260 1040 100 {lab=pref}
N 1040 100 1060 100 {lab=pref}
N 600 120 600 0 {lab=vdd}
N 580 150 580 40 {lab=vss}
N 760 120 760 0 {lab=vdd}
N 740 150 740 40 {lab=vss}
N 600 180 600 240 {lab=on}
N 600 240 600 540 {lab=on}
N 600 540 600 570 {lab=on}
N 760 180 760 300 {lab=op}
N 760 300 760 540 {lab=op}
N 760 540 760 570 {lab=op}
N 600 630 600 680 {lab=ntail}
N 600 680 680 680 {lab=ntail}
N 680 680 760 680 {lab=ntail}
N 760 680 760 630 {lab=ntail}
N 680 730 680 680 {lab=ntail}
N 640 760 640 840 {lab=nref}
N 680 790 680 1000 {lab=vss}
N -300 600 540 600 {lab=inp}
N 540 600 560 600 {lab=inp}
N 540 600 540 500 {lab=inp}
N 540 500 1000 500 {lab=inp}
N 1000 500 1000 400 {lab=inp}
N 1000 400 1020 400 {lab=inp}
N -300 700 820 700 {lab=inn}
N 820 700 820 600 {lab=inn}
N 820 600 800 600 {lab=inn}
N 820 600 820 460 {lab=inn}
N 820 460 1220 460 {lab=inn}
N 1220 460 1220 400 {lab=inn}
N 1220 400 1200 400 {lab=inn}
N 1100 70 1100 0 {lab=vdd}
N 1100 130 1100 320 {lab=ptail}
N 1060 370 1060 320 {lab=ptail}
N 1060 320 1100 320 {lab=ptail}
N 1100 320 1160 320 {lab=ptail}
N 1160 320 1160 370 {lab=ptail}
N 1060 430 1060 750 {lab=fa}
N 1060 750 1060 820 {lab=fa}
N 1060 820 1060 870 {lab=fa}
N 1160 430 1160 750 {lab=fb}
N 1160 750 1160 820 {lab=fb}
N 1160 820 1160 870 {lab=fb}
N 1020 900 1020 820 {lab=fa}
N 1020 820 1060 820 {lab=fa}
N 1200 900 1200 820 {lab=fb}
N 1200 820 1160 820 {lab=fb}
N 1060 930 1060 1000 {lab=vss}
N 1160 930 1160 1000 {lab=vss}
N 900 900 1020 900 {lab=fa}
N 860 870 860 750 {lab=op}
N 860 750 860 540 {lab=op}
N 860 540 760 540 {lab=op}
N 860 930 860 1000 {lab=vss}
N 520 870 520 750 {lab=on}
N 520 750 520 540 {lab=on}
N 520 540 600 540 {lab=on}
N 520 930 520 1000 {lab=vss}
N 1200 900 1200 960 {lab=fb}
N 1200 960 560 960 {lab=fb}
N 560 960 560 900 {lab=fb}
N 940 750 860 750 {lab=op}
N 940 810 940 1000 {lab=vss}
N 460 750 520 750 {lab=on}
N 460 810 460 1000 {lab=vss}
N 1120 750 1060 750 {lab=fa}
N 1120 810 1120 1000 {lab=vss}
N 1290 750 1160 750 {lab=fb}
N 1290 810 1290 1000 {lab=vss}
N 1420 120 1420 0 {lab=vdd}
N 1400 150 1400 40 {lab=vss}
N 1580 120 1580 0 {lab=vdd}
N 1560 150 1560 40 {lab=vss}
N 1420 180 1420 220 {lab=o2p}
N 1420 220 1420 500 {lab=o2p}
N 1420 500 1420 570 {lab=o2p}
N 1580 180 1580 220 {lab=o2n}
N 1580 220 1580 500 {lab=o2n}
N 1580 500 1580 570 {lab=o2n}
N 1420 630 1420 680 {lab=t2}
N 1420 680 1500 680 {lab=t2}
N 1500 680 1580 680 {lab=t2}
N 1580 680 1580 630 {lab=t2}
N 1500 730 1500 680 {lab=t2}
N 1460 760 1460 840 {lab=nref}
N 1500 790 1500 1000 {lab=vss}
N 600 240 1360 240 {lab=on}
N 1360 240 1360 600 {lab=on}
N 1360 600 1380 600 {lab=on}
N 760 300 1640 300 {lab=op}
N 1640 300 1640 600 {lab=op}
N 1640 600 1620 600 {lab=op}
N 1480 120 1480 40 {lab=vss}
N 1480 180 1480 220 {lab=o2p}
N 1480 220 1420 220 {lab=o2p}
N 1520 120 1520 40 {lab=vss}
N 1520 180 1520 220 {lab=o2n}
N 1520 220 1580 220 {lab=o2n}
N 1420 500 1240 500 {lab=o2p}
N 1240 500 1240 1900 {lab=o2p}
N 1240 1900 1420 1900 {lab=o2p}
N 1580 500 1680 500 {lab=o2n}
N 1680 500 1680 1900 {lab=o2n}
N 1680 1900 1620 1900 {lab=o2n}
N 1520 2130 1520 2200 {lab=vss}
N -300 2100 1200 2100 {lab=clk}
N 1200 2100 1480 2100 {lab=clk}
N 1460 1930 1460 1980 {lab=sa}
N 1460 1980 1520 1980 {lab=sa}
N 1520 1980 1580 1980 {lab=sa}
N 1580 1980 1580 1930 {lab=sa}
N 1520 2070 1520 1980 {lab=sa}
N 1460 1730 1460 1830 {lab=xa}
N 1460 1830 1460 1870 {lab=xa}
N 1580 1730 1580 1830 {lab=xb}
N 1580 1830 1580 1870 {lab=xb}
N 1460 1470 1460 1200 {lab=vdd}
N 1580 1470 1580 1200 {lab=vdd}
N 1460 1530 1460 1560 {lab=la}
N 1460 1560 1460 1620 {lab=la}
N 1460 1620 1460 1670 {lab=la}
N 1580 1530 1580 1560 {lab=lb}
N 1580 1560 1580 1600 {lab=lb}
N 1580 1600 1580 1670 {lab=lb}
N 1420 1500 1420 1600 {lab=lb}
N 1420 1600 1420 1700 {lab=lb}
N 1420 1600 1580 1600 {lab=lb}
N 1620 1500 1620 1620 {lab=la}
N 1620 1620 1620 1700 {lab=la}
N 1460 1620 1620 1620 {lab=la}
N 1360 1370 1360 1200 {lab=vdd}
N 1700 1370 1700 1200 {lab=vdd}
N 1300 1770 1300 1200 {lab=vdd}
N 1780 1770 1780 1200 {lab=vdd}
N 1360 1430 1360 1560 {lab=la}
N 1360 1560 1460 1560 {lab=la}
N 1700 1430 1700 1560 {lab=lb}
N 1700 1560 1580 1560 {lab=lb}
N 1300 1830 1460 1830 {lab=xa}
N 1780 1830 1580 1830 {lab=xb}
N 1200 2100 1200 1800 {lab=clk}
N 1200 1800 1200 1340 {lab=clk}
N 1200 1340 1320 1340 {lab=clk}
N 1320 1340 1740 1340 {lab=clk}
N 1740 1340 1840 1340 {lab=clk}
N 1260 1800 1200 1800 {lab=clk}
N 1320 1400 1320 1340 {lab=clk}
N 1740 1400 1740 1340 {lab=clk}
N 1820 1800 1840 1800 {lab=clk}
N 1840 1800 1840 1340 {lab=clk}
N 1980 1500 1980 1700 {lab=la}
N 2020 1530 2020 1670 {lab=sn}
N 2020 1470 2020 1200 {lab=vdd}
N 2020 1730 2020 2200 {lab=vss}
N 2180 1500 2180 1700 {lab=lb}
N 2220 1530 2220 1670 {lab=rn}
N 2220 1470 2220 1200 {lab=vdd}
N 2220 1730 2220 2200 {lab=vss}
N 1620 1500 1620 1440 {lab=la}
N 1620 1440 1900 1440 {lab=la}
N 1900 1440 1980 1440 {lab=la}
N 1980 1440 1980 1500 {lab=la}
N 1700 1560 2120 1560 {lab=lb}
N 2120 1560 2180 1560 {lab=lb}
N 1900 1470 1900 1440 {lab=la}
N 1900 1530 1900 2200 {lab=vss}
N 2120 1590 2120 1560 {lab=lb}
N 2120 1650 2120 2200 {lab=vss}
N 2520 1370 2520 1200 {lab=vdd}
N 2520 1430 2520 1470 {lab=pq}
N 2520 1530 2520 1640 {lab=q}
N 2520 1640 2520 1670 {lab=q}
N 2520 1640 2620 1640 {lab=q}
N 2620 1640 2620 1670 {lab=q}
N 2520 1730 2520 2200 {lab=vss}
N 2620 1730 2620 2200 {lab=vss}
N 2480 1400 2460 1400 {lab=rn}
N 2460 1400 2460 1700 {lab=rn}
N 2460 1700 2480 1700 {lab=rn}
N 2820 1370 2820 1200 {lab=vdd}
N 2820 1430 2820 1470 {lab=pqb}
N 2820 1530 2820 1640 {lab=qb}
N 2820 1640 2820 1670 {lab=qb}
N 2820 1640 2920 1640 {lab=qb}
N 2920 1640 2920 1670 {lab=qb}
N 2820 1730 2820 2200 {lab=vss}
N 2920 1730 2920 2200 {lab=vss}
N 2780 1400 2760 1400 {lab=sn}
N 2760 1400 2760 1700 {lab=sn}
N 2760 1700 2780 1700 {lab=sn}
N 2220 1600 2460 1600 {lab=rn}
N 2020 1640 2060 1640 {lab=sn}
N 2060 1640 2060 1300 {lab=sn}
N 2060 1300 2760 1300 {lab=sn}
N 2760 1300 2760 1400 {lab=sn}
N 2620 1640 2700 1640 {lab=q}
N 2700 1500 2700 1640 {lab=q}
N 2700 1640 2700 1760 {lab=q}
N 2700 1760 2700 1860 {lab=q}
N 2700 1500 2780 1500 {lab=q}
N 2700 1760 2880 1760 {lab=q}
N 2880 1760 2880 1700 {lab=q}
N 2920 1640 2960 1640 {lab=qb}
N 2960 1640 2960 1800 {lab=qb}
N 2960 1800 2580 1800 {lab=qb}
N 2580 1800 2420 1800 {lab=qb}
N 2420 1800 2420 1500 {lab=qb}
N 2420 1500 2480 1500 {lab=qb}
N 2580 1700 2580 1800 {lab=qb}
N 3080 1500 3080 1700 {lab=qb}
N 3120 1530 3120 1670 {lab=out}
N 3120 1470 3120 1200 {lab=vdd}
N 3120 1730 3120 2200 {lab=vss}
N 3230 1500 3230 1700 {lab=q}
N 3270 1530 3270 1670 {lab=outb}
N 3270 1470 3270 1200 {lab=vdd}
N 3270 1730 3270 2200 {lab=vss}
N 2960 1640 3080 1640 {lab=qb}
N 2700 1860 3230 1860 {lab=q}
N 3230 1860 3230 1700 {lab=q}
N 3120 1600 3160 1600 {lab=out}
N 3160 1600 3160 1300 {lab=out}
N 3160 1300 3400 1300 {lab=out}
C {devices/iopin.sym} -300 0 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 2200 0 1 {name=p_vss lab=vss}
C {devices/ipin.sym} -300 600 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -300 700 0 0 {name=p_inn lab=inn}
C {devices/ipin.sym} -300 2100 0 0 {name=p_clk lab=clk}
C {devices/opin.sym} 3400 1300 0 0 {name=p_out lab=out}
C {sky130_fd_pr/res_xhigh_po.sym} 100 200 0 0 {name=R1 W=0.35 L=80 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 180 900 0 0 {name=M1 L=2 W=2 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 900 0 0 {name=M3 L=2 W=2 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 200 0 0 {name=M4 L=1 W=8 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 150 0 0 {name=R3 W=1 L=240 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 150 0 0 {name=R2 W=1 L=240 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 580 600 0 0 {name=M6 L=2 W=30 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 780 600 0 1 {name=M7 L=2 W=30 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 760 0 0 {name=M2 L=2 W=8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 100 0 0 {name=M5 L=1 W=32 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 400 0 0 {name=M8 L=1 W=120 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 400 0 1 {name=M9 L=1 W=120 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 900 0 0 {name=M10 L=8 W=2 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 900 0 1 {name=M11 L=8 W=2 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 900 0 1 {name=M12 L=8 W=2 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 540 900 0 1 {name=M13 L=8 W=2 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 940 780 0 0 {name=Cw1 m=1 value=2f}
C {devices/capa.sym} 460 780 0 0 {name=Cw2 m=1 value=2f}
C {devices/capa.sym} 1120 780 0 0 {name=Cw7 m=1 value=1f}
C {devices/capa.sym} 1290 780 0 0 {name=Cw8 m=1 value=1f}
C {sky130_fd_pr/res_high_po.sym} 1420 150 0 0 {name=R4 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1580 150 0 0 {name=R5 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 600 0 0 {name=M46 L=1 W=8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 600 0 1 {name=M45 L=1 W=8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 760 0 0 {name=M47 L=2 W=8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1480 150 2 0 {name=Cw3 m=1 value=1f}
C {devices/capa.sym} 1520 150 2 0 {name=Cw4 m=1 value=1f}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 2100 0 0 {name=M18 L=0.15 W=2 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 1900 0 0 {name=M19 L=0.5 W=8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1900 0 1 {name=M20 L=0.5 W=8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 1700 0 0 {name=M21 L=0.3 W=2 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1700 0 1 {name=M22 L=0.3 W=2 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 1500 0 0 {name=M23 L=0.3 W=2 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 1500 0 1 {name=M24 L=0.3 W=2 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1340 1400 0 0 {name=M25 L=0.15 W=0.5 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1720 1400 0 1 {name=M26 L=0.15 W=0.5 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 1800 0 0 {name=M27 L=0.15 W=0.5 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 1800 0 1 {name=M28 L=0.15 W=0.5 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 1500 0 0 {name=M29 L=0.15 W=1 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 1700 0 0 {name=M30 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 1500 0 0 {name=M31 L=0.15 W=1 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 1700 0 0 {name=M32 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1900 1500 0 0 {name=Cw5 m=1 value=1f}
C {devices/capa.sym} 2120 1620 0 0 {name=Cw6 m=1 value=1f}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 1400 0 0 {name=M33 L=0.15 W=2 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 1500 0 0 {name=M34 L=0.15 W=2 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 1700 0 0 {name=M35 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 1700 0 0 {name=M36 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 1400 0 0 {name=M37 L=0.15 W=2 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 1500 0 0 {name=M38 L=0.15 W=2 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 1700 0 0 {name=M39 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 1700 0 0 {name=M40 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 1500 0 0 {name=M41 L=0.15 W=2 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 1700 0 0 {name=M42 L=0.15 W=1 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3250 1500 0 0 {name=M43 L=0.15 W=2 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3250 1700 0 0 {name=M44 L=0.15 W=1 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {590k xhigh_po: about 1.9 uA} 110 240 0 0 0.2 0.2 {}
T {M1, M3: 2/2 diode and copy, long for mirror match} 140 950 0 0 0.2 0.2 {}
T {8/1 pmos diode} 330 190 0 0 0.2 0.2 {}
T {80k loads: 0.4 V drop,} 610 80 0 0 0.2 0.2 {}
T {gain near 11} 610 100 0 0 0.2 0.2 {}
T {30/2 pair: 60 um2 each, sets the} 600 620 0 0 0.2 0.2 {}
T {offset at high common mode} 600 640 0 0 0.2 0.2 {}
T {8/2: 10 uA tail, 4x nref} 690 770 0 0 0.2 0.2 {}
T {32/1: 10 uA tail, 4x pref} 1110 90 0 0 0.2 0.2 {}
T {120/1 pair: 120 um2 each, alone below} 1230 370 0 0 0.2 0.2 {}
T {0.6 V, so it sets the offset there} 1230 390 0 0 0.2 0.2 {}
T {M10 to M13: 2/8 fold mirrors, long for match} 540 1050 0 0 0.2 0.2 {}
T {wire} 952 774 0 0 0.15 0.15 {}
T {wire} 472 774 0 0 0.15 0.15 {}
T {wire} 1132 774 0 0 0.15 0.15 {}
T {wire} 1302 774 0 0 0.15 0.15 {}
T {60k: 0.3 V drop, gain near 8} 1600 100 0 0 0.2 0.2 {}
T {8/1 pair: offset divided by the first gain,} 1660 580 0 0 0.2 0.2 {}
T {small so that op and on stay fast} 1660 600 0 0 0.2 0.2 {}
T {8/2: 10 uA tail} 1510 770 0 0 0.2 0.2 {}
T {wire} 1492 144 0 0 0.15 0.15 {}
T {wire} 1532 144 0 0 0.15 0.15 {}
T {2/0.15 evaluate switch} 1530 2110 0 0 0.2 0.2 {}
T {8/0.5 inputs and 2/0.3 cross pair: the latch} 1480 1950 0 0 0.2 0.2 {}
T {offset over the preamp gain stays near 0.2 mV} 1480 1970 0 0 0.2 0.2 {}
T {0.5/0.15 precharge} 1760 1270 0 0 0.2 0.2 {}
T {equal inverters, 1/0.15 and 0.5/0.15:} 1960 1800 0 0 0.2 0.2 {}
T {both latch nodes see the same load} 1960 1820 0 0 0.2 0.2 {}
T {wire} 1912 1494 0 0 0.15 0.15 {}
T {wire} 2132 1614 0 0 0.15 0.15 {}
T {nor sr latch, 2/0.15 pmos and 0.5/0.15 nmos:} 2440 1260 0 0 0.2 0.2 {}
T {holds the decision through precharge} 2440 1280 0 0 0.2 0.2 {}
T {2/0.15 and 1/0.15 driver, with a} 3060 1800 0 0 0.2 0.2 {}
T {dummy on q for equal latch loads} 3060 1820 0 0 0.2 0.2 {}
