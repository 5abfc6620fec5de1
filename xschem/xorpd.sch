v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -100 60 -100 {lab=vdd}
N 60 -100 60 2400 {lab=vdd}
N -200 -60 100 -60 {lab=vss}
N 100 -60 100 2440 {lab=vss}
N 260 230 300 230 {lab=i}
N 460 230 500 230 {lab=q}
N 260 230 260 20 {lab=i}
N 460 230 460 60 {lab=q}
N 260 290 500 290 {lab=s1}
N 220 260 220 360 {lab=c}
N 340 260 340 400 {lab=cb}
N 420 260 420 400 {lab=cb}
N 540 260 540 360 {lab=c}
N 380 500 380 580 {lab=s1}
N 420 530 420 550 {lab=t1}
N 380 290 380 500 {lab=s1}
N 420 470 420 440 {lab=vdd}
N 420 610 420 640 {lab=vss}
N 420 540 480 540 {lab=t1}
N 480 540 480 700 {lab=t1}
N 340 560 380 560 {lab=s1}
N 340 620 340 640 {lab=vss}
N 450 600 450 640 {lab=vss}
N 700 230 740 230 {lab=q}
N 900 230 940 230 {lab=ib}
N 700 230 700 60 {lab=q}
N 900 230 900 140 {lab=ib}
N 700 290 940 290 {lab=s2}
N 660 260 660 360 {lab=c}
N 780 260 780 400 {lab=cb}
N 860 260 860 400 {lab=cb}
N 980 260 980 360 {lab=c}
N 820 500 820 580 {lab=s2}
N 860 530 860 550 {lab=t2}
N 820 290 820 500 {lab=s2}
N 860 470 860 440 {lab=vdd}
N 860 610 860 640 {lab=vss}
N 860 540 920 540 {lab=t2}
N 920 540 920 740 {lab=t2}
N 780 560 820 560 {lab=s2}
N 780 620 780 640 {lab=vss}
N 890 600 890 640 {lab=vss}
N 1140 230 1180 230 {lab=qb}
N 1340 230 1380 230 {lab=i}
N 1140 230 1140 100 {lab=qb}
N 1340 230 1340 20 {lab=i}
N 1140 290 1380 290 {lab=s3}
N 1100 260 1100 360 {lab=c}
N 1220 260 1220 400 {lab=cb}
N 1300 260 1300 400 {lab=cb}
N 1420 260 1420 360 {lab=c}
N 1260 500 1260 580 {lab=s3}
N 1300 530 1300 550 {lab=t3}
N 1260 290 1260 500 {lab=s3}
N 1300 470 1300 440 {lab=vdd}
N 1300 610 1300 640 {lab=vss}
N 1300 540 1360 540 {lab=t3}
N 1360 540 1360 780 {lab=t3}
N 1220 560 1260 560 {lab=s3}
N 1220 620 1220 640 {lab=vss}
N 1330 600 1330 640 {lab=vss}
N 1580 230 1620 230 {lab=ib}
N 1780 230 1820 230 {lab=qb}
N 1580 230 1580 140 {lab=ib}
N 1780 230 1780 100 {lab=qb}
N 1580 290 1820 290 {lab=s4}
N 1540 260 1540 360 {lab=c}
N 1660 260 1660 400 {lab=cb}
N 1740 260 1740 400 {lab=cb}
N 1860 260 1860 360 {lab=c}
N 1700 500 1700 580 {lab=s4}
N 1740 530 1740 550 {lab=t4}
N 1700 290 1700 500 {lab=s4}
N 1740 470 1740 440 {lab=vdd}
N 1740 610 1740 640 {lab=vss}
N 1740 540 1800 540 {lab=t4}
N 1800 540 1800 820 {lab=t4}
N 1660 560 1700 560 {lab=s4}
N 1660 620 1660 640 {lab=vss}
N 1770 600 1770 640 {lab=vss}
N -200 20 2000 20 {lab=i}
N -200 60 2040 60 {lab=q}
N -200 100 2080 100 {lab=qb}
N -200 140 2120 140 {lab=ib}
N 60 440 1740 440 {lab=vdd}
N 100 640 1740 640 {lab=vss}
N 1740 640 2150 640 {lab=vss}
N 2150 640 2150 80 {lab=vss}
N 2000 80 2150 80 {lab=vss}
N 2040 120 2150 120 {lab=vss}
N 2080 160 2150 160 {lab=vss}
N 2120 200 2150 200 {lab=vss}
N 520 920 520 1000 {lab=t1}
N 560 950 560 970 {lab=ck}
N 520 700 520 920 {lab=t1}
N 560 890 560 880 {lab=vdd}
N 560 1030 560 1060 {lab=vss}
N 960 920 960 1000 {lab=t2}
N 1000 950 1000 970 {lab=dk2}
N 960 740 960 920 {lab=t2}
N 1000 890 1000 880 {lab=vdd}
N 1000 1030 1000 1060 {lab=vss}
N 1400 920 1400 1000 {lab=t3}
N 1440 950 1440 970 {lab=dk3}
N 1400 780 1400 920 {lab=t3}
N 1440 890 1440 880 {lab=vdd}
N 1440 1030 1440 1060 {lab=vss}
N 1840 920 1840 1000 {lab=t4}
N 1880 950 1880 970 {lab=dk4}
N 1840 820 1840 920 {lab=t4}
N 1880 890 1880 880 {lab=vdd}
N 1880 1030 1880 1060 {lab=vss}
N 100 1060 1880 1060 {lab=vss}
N 2280 910 2280 880 {lab=vdd}
N 2400 910 2400 880 {lab=vdd}
N 2280 970 2400 970 {lab=x1p}
N 2280 970 2280 1030 {lab=x1p}
N 2400 970 2400 1030 {lab=x1p}
N 2280 1090 2400 1090 {lab=x1}
N 2280 1090 2280 1170 {lab=x1}
N 2280 1170 2400 1170 {lab=x1}
N 2400 1090 2400 1170 {lab=x1}
N 2280 1230 2280 1250 {lab=x1n1}
N 2400 1230 2400 1250 {lab=x1n2}
N 2280 1310 2280 1340 {lab=vss}
N 2400 1310 2400 1340 {lab=vss}
N 2240 940 2220 940 {lab=t1}
N 2220 940 2220 700 {lab=t1}
N 2240 1060 2200 1060 {lab=t4}
N 2200 1060 2200 820 {lab=t4}
N 2240 1200 2180 1200 {lab=t1}
N 2180 1200 2180 700 {lab=t1}
N 2240 1280 2160 1280 {lab=t2}
N 2160 1280 2160 740 {lab=t2}
N 2360 940 2340 940 {lab=t2}
N 2340 940 2340 740 {lab=t2}
N 2360 1060 2330 1060 {lab=t3}
N 2330 1060 2330 780 {lab=t3}
N 2360 1200 2320 1200 {lab=t4}
N 2320 1200 2320 820 {lab=t4}
N 2360 1280 2310 1280 {lab=t3}
N 2310 1280 2310 780 {lab=t3}
N 2400 1130 2460 1130 {lab=x1}
N 2430 1190 2430 1340 {lab=vss}
N 480 700 2220 700 {lab=t1}
N 920 740 2340 740 {lab=t2}
N 1360 780 2330 780 {lab=t3}
N 1800 820 2320 820 {lab=t4}
N 60 880 2760 880 {lab=vdd}
N 2060 1340 2780 1340 {lab=vss}
N 2540 1000 2540 1080 {lab=x1}
N 2580 1030 2580 1050 {lab=y}
N 2700 1000 2700 1080 {lab=y}
N 2740 1030 2740 1050 {lab=yb}
N 2580 970 2580 880 {lab=vdd}
N 2580 1110 2580 1340 {lab=vss}
N 2740 970 2740 880 {lab=vdd}
N 2740 1110 2740 1340 {lab=vss}
N 2460 1130 2460 1040 {lab=x1}
N 2460 1040 2540 1040 {lab=x1}
N 2580 1040 2700 1040 {lab=y}
N 2740 1040 2800 1040 {lab=yb}
N 2620 1100 2620 1340 {lab=vss}
N 2770 1100 2770 1340 {lab=vss}
N 2060 1340 2060 2440 {lab=vss}
N 100 2440 4300 2440 {lab=vss}
N 420 1370 420 1340 {lab=vdd}
N 420 1430 420 1490 {lab=f1}
N 420 1550 420 1570 {lab=fx}
N 420 1630 420 1740 {lab=vss}
N -200 1400 380 1400 {lab=clk}
N 380 1400 380 1600 {lab=clk}
N 660 1430 660 1340 {lab=vdd}
N 660 1490 660 1570 {lab=fy}
N 660 1630 660 1650 {lab=f2}
N 660 1710 660 1740 {lab=vss}
N 620 1300 620 1680 {lab=ck}
N 420 1560 720 1560 {lab=fx}
N 720 1560 720 1600 {lab=fx}
N 720 1600 700 1600 {lab=fx}
N 900 1430 900 1340 {lab=vdd}
N 900 1490 900 1570 {lab=fq}
N 900 1630 900 1650 {lab=f3}
N 900 1710 900 1740 {lab=vss}
N 860 1460 860 1680 {lab=fy}
N 660 1530 860 1530 {lab=fy}
N 460 1520 480 1520 {lab=ck}
N 480 1520 480 1300 {lab=ck}
N 940 1600 960 1600 {lab=ck}
N 960 1600 960 1300 {lab=ck}
N 560 960 600 960 {lab=ck}
N 600 960 600 1300 {lab=ck}
N 480 1300 960 1300 {lab=ck}
N 60 1340 1800 1340 {lab=vdd}
N 100 1740 1800 1740 {lab=vss}
N 60 1780 1800 1780 {lab=vdd}
N 100 2080 1800 2080 {lab=vss}
N 1120 1460 1120 1540 {lab=fq}
N 1160 1490 1160 1510 {lab=c0}
N 1160 1430 1160 1340 {lab=vdd}
N 1160 1570 1160 1740 {lab=vss}
N 1280 1460 1280 1540 {lab=c0}
N 1320 1490 1320 1510 {lab=c0b}
N 1320 1430 1320 1340 {lab=vdd}
N 1320 1570 1320 1740 {lab=vss}
N 1440 1460 1440 1540 {lab=c0b}
N 1480 1490 1480 1510 {lab=c}
N 1480 1430 1480 1340 {lab=vdd}
N 1480 1570 1480 1740 {lab=vss}
N 900 1500 1120 1500 {lab=fq}
N 1160 1500 1280 1500 {lab=c0}
N 1320 1500 1440 1500 {lab=c0b}
N 1480 1500 1570 1500 {lab=c}
N 1540 1500 1540 1380 {lab=c}
N 1540 1380 1950 1380 {lab=c}
N 1950 1380 1950 360 {lab=c}
N 1950 1380 1950 1470 {lab=c}
N 220 360 1950 360 {lab=c}
N 1570 1560 1570 1740 {lab=vss}
N 1120 1850 1160 1850 {lab=c0}
N 1160 1850 1220 1850 {lab=c0}
N 1220 1850 1220 1500 {lab=c0}
N 1120 1910 1160 1910 {lab=c0d}
N 1160 1910 1280 1910 {lab=c0d}
N 1080 1880 1080 1780 {lab=vdd}
N 1200 1880 1200 2080 {lab=vss}
N 1280 1840 1280 1920 {lab=c0d}
N 1320 1870 1320 1890 {lab=cb}
N 1320 1810 1320 1780 {lab=vdd}
N 1320 1950 1320 2080 {lab=vss}
N 1320 1880 1420 1880 {lab=cb}
N 1420 1880 1420 2000 {lab=cb}
N 1420 2000 1970 2000 {lab=cb}
N 1970 2000 1970 400 {lab=cb}
N 340 400 1970 400 {lab=cb}
N 1700 2060 1700 2080 {lab=vss}
N 1120 2220 1120 2300 {lab=c}
N 1160 2250 1160 2270 {lab=d1}
N 1160 2190 1160 2160 {lab=vdd}
N 1160 2330 1160 2360 {lab=vss}
N 1240 2220 1240 2300 {lab=d1}
N 1280 2250 1280 2270 {lab=d2}
N 1280 2190 1280 2160 {lab=vdd}
N 1280 2330 1280 2360 {lab=vss}
N 1160 2260 1240 2260 {lab=d1}
N 1360 2220 1360 2300 {lab=d2}
N 1400 2250 1400 2270 {lab=d3}
N 1400 2190 1400 2160 {lab=vdd}
N 1400 2330 1400 2360 {lab=vss}
N 1280 2260 1360 2260 {lab=d2}
N 1480 2220 1480 2300 {lab=d3}
N 1520 2250 1520 2270 {lab=d4}
N 1520 2190 1520 2160 {lab=vdd}
N 1520 2330 1520 2360 {lab=vss}
N 1400 2260 1480 2260 {lab=d3}
N 1600 2220 1600 2300 {lab=d4}
N 1640 2250 1640 2270 {lab=d5}
N 1640 2190 1640 2160 {lab=vdd}
N 1640 2330 1640 2360 {lab=vss}
N 1520 2260 1600 2260 {lab=d4}
N 1720 2220 1720 2300 {lab=d5}
N 1760 2250 1760 2270 {lab=d6}
N 1760 2190 1760 2160 {lab=vdd}
N 1760 2330 1760 2360 {lab=vss}
N 1640 2260 1720 2260 {lab=d5}
N 1840 2220 1840 2300 {lab=d6}
N 1880 2250 1880 2270 {lab=d7}
N 1880 2190 1880 2160 {lab=vdd}
N 1880 2330 1880 2360 {lab=vss}
N 1760 2260 1840 2260 {lab=d6}
N 1960 2220 1960 2300 {lab=d7}
N 2000 2250 2000 2270 {lab=d8}
N 2000 2190 2000 2160 {lab=vdd}
N 2000 2330 2000 2360 {lab=vss}
N 1880 2260 1960 2260 {lab=d7}
N 60 2160 3040 2160 {lab=vdd}
N 100 2360 2050 2360 {lab=vss}
N 1520 1500 1520 2120 {lab=c}
N 1520 2120 1120 2120 {lab=c}
N 1120 2120 1120 2220 {lab=c}
N 2220 2190 2220 2160 {lab=vdd}
N 2340 2190 2340 2160 {lab=vdd}
N 2220 2250 2340 2250 {lab=pa}
N 2220 2250 2220 2270 {lab=pa}
N 2220 2330 2220 2350 {lab=g1}
N 2220 2410 2220 2440 {lab=vss}
N 2180 2220 2180 2300 {lab=c}
N 2180 2380 2140 2380 {lab=d8}
N 2140 2380 2140 2260 {lab=d8}
N 2300 2220 2300 2470 {lab=d8}
N 2000 2260 2140 2260 {lab=d8}
N 2540 2190 2540 2160 {lab=vdd}
N 2540 2250 2540 2270 {lab=g2}
N 2540 2330 2540 2390 {lab=nb}
N 2540 2390 2660 2390 {lab=nb}
N 2540 2450 2540 2440 {lab=vss}
N 2660 2450 2660 2440 {lab=vss}
N 2500 2220 2500 2180 {lab=c}
N 2500 2180 2100 2180 {lab=c}
N 2100 2180 2100 2300 {lab=c}
N 2100 2300 2180 2300 {lab=c}
N 2500 2420 2480 2420 {lab=c}
N 2480 2420 2480 2180 {lab=c}
N 2500 2300 2460 2300 {lab=d8}
N 2460 2300 2460 2470 {lab=d8}
N 2460 2470 2620 2470 {lab=d8}
N 2620 2470 2620 2420 {lab=d8}
N 2140 2380 2140 2470 {lab=d8}
N 2140 2470 2460 2470 {lab=d8}
N 1120 2120 2100 2120 {lab=c}
N 2100 2120 2100 2180 {lab=c}
N 2820 2220 2820 2300 {lab=pa}
N 2860 2250 2860 2270 {lab=na}
N 2980 2220 2980 2300 {lab=nb}
N 3020 2250 3020 2270 {lab=pb}
N 2860 2190 2860 2160 {lab=vdd}
N 2860 2330 2860 2440 {lab=vss}
N 3020 2190 3020 2160 {lab=vdd}
N 3020 2330 3020 2440 {lab=vss}
N 2340 2250 2400 2250 {lab=pa}
N 2400 2250 2400 2140 {lab=pa}
N 2400 2140 2800 2140 {lab=pa}
N 2800 2140 2800 2260 {lab=pa}
N 2800 2260 2820 2260 {lab=pa}
N 2660 2390 2720 2390 {lab=nb}
N 2720 2390 2720 2280 {lab=nb}
N 2720 2280 2960 2280 {lab=nb}
N 2960 2280 2960 2260 {lab=nb}
N 2960 2260 2980 2260 {lab=nb}
N 3220 1570 3260 1570 {lab=yb}
N 3220 1570 3220 1420 {lab=yb}
N 3180 1600 3180 1440 {lab=na}
N 3300 1600 3300 1470 {lab=pa}
N 3420 1570 3460 1570 {lab=y}
N 3420 1570 3420 1380 {lab=y}
N 3380 1600 3380 1500 {lab=nb}
N 3500 1600 3500 1530 {lab=pb}
N 3660 1570 3700 1570 {lab=y}
N 3660 1570 3660 1380 {lab=y}
N 3620 1600 3620 1440 {lab=na}
N 3740 1600 3740 1470 {lab=pa}
N 3860 1570 3900 1570 {lab=yb}
N 3860 1570 3860 1420 {lab=yb}
N 3820 1600 3820 1500 {lab=nb}
N 3940 1600 3940 1530 {lab=pb}
N 2640 1040 2640 1380 {lab=y}
N 2640 1380 3660 1380 {lab=y}
N 2800 1040 2800 1420 {lab=yb}
N 2800 1420 3860 1420 {lab=yb}
N 2860 2260 2920 2260 {lab=na}
N 2920 2260 2920 1440 {lab=na}
N 2920 1440 4010 1440 {lab=na}
N 2800 2140 2800 1470 {lab=pa}
N 2800 1470 3980 1470 {lab=pa}
N 2960 2280 2960 1500 {lab=nb}
N 2960 1500 3950 1500 {lab=nb}
N 3020 2260 3080 2260 {lab=pb}
N 3080 2260 3080 1530 {lab=pb}
N 3080 1530 3920 1530 {lab=pb}
N 4010 1440 4050 1440 {lab=na}
N 4050 1500 4050 2440 {lab=vss}
N 3980 1470 4020 1470 {lab=pa}
N 4020 1530 4020 2440 {lab=vss}
N 3950 1500 3990 1500 {lab=nb}
N 3990 1560 3990 2440 {lab=vss}
N 3920 1530 3960 1530 {lab=pb}
N 3960 1590 3960 2440 {lab=vss}
N 3220 1630 3460 1630 {lab=rp}
N 3660 1630 3900 1630 {lab=rn}
N 3340 1630 3340 1780 {lab=rp}
N 3320 1810 3280 1810 {lab=vss}
N 3280 1810 3280 2440 {lab=vss}
N 3340 1840 3340 1920 {lab=avp}
N 3340 1980 3340 2440 {lab=vss}
N 3340 1900 4160 1900 {lab=avp}
N 3400 1690 3400 1760 {lab=vss}
N 3400 1760 3440 1760 {lab=vss}
N 3440 1760 3440 2440 {lab=vss}
N 3780 1630 3780 1780 {lab=rn}
N 3760 1810 3720 1810 {lab=vss}
N 3720 1810 3720 2440 {lab=vss}
N 3780 1840 3780 1920 {lab=avn}
N 3780 1980 3780 2440 {lab=vss}
N 3780 1880 4160 1880 {lab=avn}
N 3840 1690 3840 1760 {lab=vss}
N 3840 1760 3880 1760 {lab=vss}
N 3880 1760 3880 2440 {lab=vss}
C {devices/iopin.sym} -200 -100 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -200 -60 0 1 {name=p_vss lab=vss}
C {devices/ipin.sym} -200 20 0 0 {name=p_i lab=i}
C {devices/ipin.sym} -200 140 0 0 {name=p_ib lab=ib}
C {devices/ipin.sym} -200 60 0 0 {name=p_q lab=q}
C {devices/ipin.sym} -200 100 0 0 {name=p_qb lab=qb}
C {devices/ipin.sym} -200 1400 0 0 {name=p_clk lab=clk}
C {sky130_fd_pr/nfet3_01v8.sym} 240 260 0 0 {name=MSA1n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 320 260 0 1 {name=MSA1p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 440 260 0 0 {name=MSB1n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 520 260 0 1 {name=MSB1p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 400 500 0 0 {name=MT1p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 400 580 0 0 {name=MT1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 340 590 0 0 {name=Cws1 m=1 value=1f}
C {devices/capa.sym} 450 570 0 0 {name=Cwt1 m=1 value=2f}
C {sky130_fd_pr/nfet3_01v8.sym} 680 260 0 0 {name=MSA2n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 760 260 0 1 {name=MSA2p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 880 260 0 0 {name=MSB2n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 960 260 0 1 {name=MSB2p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 840 500 0 0 {name=MT2p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 840 580 0 0 {name=MT2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 780 590 0 0 {name=Cws2 m=1 value=1f}
C {devices/capa.sym} 890 570 0 0 {name=Cwt2 m=1 value=2f}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 260 0 0 {name=MSA3n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 260 0 1 {name=MSA3p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 260 0 0 {name=MSB3n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 260 0 1 {name=MSB3p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 500 0 0 {name=MT3p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 580 0 0 {name=MT3n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 1220 590 0 0 {name=Cws3 m=1 value=1f}
C {devices/capa.sym} 1330 570 0 0 {name=Cwt3 m=1 value=2f}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 260 0 0 {name=MSA4n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 260 0 1 {name=MSA4p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1760 260 0 0 {name=MSB4n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1840 260 0 1 {name=MSB4p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1720 500 0 0 {name=MT4p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 580 0 0 {name=MT4n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 1660 590 0 0 {name=Cws4 m=1 value=1f}
C {devices/capa.sym} 1770 570 0 0 {name=Cwt4 m=1 value=2f}
C {devices/capa.sym} 2000 50 0 0 {name=Cwi m=1 value=2f}
C {devices/capa.sym} 2040 90 0 0 {name=Cwq m=1 value=2f}
C {devices/capa.sym} 2080 130 0 0 {name=Cwqb m=1 value=2f}
C {devices/capa.sym} 2120 170 0 0 {name=Cwib m=1 value=2f}
C {sky130_fd_pr/pfet3_01v8.sym} 540 920 0 0 {name=MK1p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 540 1000 0 0 {name=MK1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 980 920 0 0 {name=MK2p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 980 1000 0 0 {name=MK2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 920 0 0 {name=MK3p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 1000 0 0 {name=MK3n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1860 920 0 0 {name=MK4p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 1000 0 0 {name=MK4n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2260 940 0 0 {name=MX1e L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2380 940 0 0 {name=MX1f L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2260 1060 0 0 {name=MX1g L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2380 1060 0 0 {name=MX1h L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2260 1200 0 0 {name=MX1a L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2260 1280 0 0 {name=MX1b L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 1200 0 0 {name=MX1c L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 1280 0 0 {name=MX1d L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 2430 1160 0 0 {name=Cwx1 m=1 value=1f}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 1000 0 0 {name=MY1p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 1080 0 0 {name=MY1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2720 1000 0 0 {name=MY2p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2720 1080 0 0 {name=MY2n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 2620 1070 0 0 {name=Cwy m=1 value=2f}
C {devices/capa.sym} 2770 1070 0 0 {name=Cwyb m=1 value=2f}
C {sky130_fd_pr/pfet3_01v8.sym} 400 1400 0 0 {name=MF1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 440 1520 0 1 {name=MF2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1600 0 0 {name=MF3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 640 1460 0 0 {name=MF4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 680 1600 0 1 {name=MF5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 640 1680 0 0 {name=MF6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 880 1460 0 0 {name=MF7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 920 1600 0 1 {name=MF8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 880 1680 0 0 {name=MF9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 1460 0 0 {name=MB0p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 1540 0 0 {name=MB0n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 1460 0 0 {name=MB4p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1540 0 0 {name=MB4n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1460 1460 0 0 {name=MB2p L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 1540 0 0 {name=MB2n L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 1570 1530 0 0 {name=Cwc m=1 value=4f}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1880 0 0 {name=MB3n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 1880 0 1 {name=MB3p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 1840 0 0 {name=MB1p L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1920 0 0 {name=MB1n L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 1700 2030 0 0 {name=Cwcb m=1 value=4f}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 2220 0 0 {name=MD1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 2300 0 0 {name=MD1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 2220 0 0 {name=MD2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 2300 0 0 {name=MD2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 2220 0 0 {name=MD3p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 2300 0 0 {name=MD3n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 2220 0 0 {name=MD4p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 2300 0 0 {name=MD4n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 2220 0 0 {name=MD5p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 2300 0 0 {name=MD5n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 2220 0 0 {name=MD6p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 2300 0 0 {name=MD6n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1860 2220 0 0 {name=MD7p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 2300 0 0 {name=MD7n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 2220 0 0 {name=MD8p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 2300 0 0 {name=MD8n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 2220 0 0 {name=MG1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 2220 0 0 {name=MG2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 2300 0 0 {name=MG3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 2380 0 0 {name=MG4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2520 2220 0 0 {name=MG5 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2520 2300 0 0 {name=MG6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2520 2420 0 0 {name=MG7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2640 2420 0 0 {name=MG8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2840 2220 0 0 {name=MG9p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2840 2300 0 0 {name=MG9n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3000 2220 0 0 {name=MG10p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 2300 0 0 {name=MG10n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 1600 0 0 {name=MOA1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3280 1600 0 1 {name=MOA1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 1600 0 0 {name=MOB1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3480 1600 0 1 {name=MOB1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3640 1600 0 0 {name=MOA2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3720 1600 0 1 {name=MOA2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3840 1600 0 0 {name=MOB2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3920 1600 0 1 {name=MOB2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {devices/capa.sym} 4050 1470 0 0 {name=Cwna m=1 value=2f}
C {devices/capa.sym} 4020 1500 0 0 {name=Cwpa m=1 value=2f}
C {devices/capa.sym} 3990 1530 0 0 {name=Cwnb m=1 value=2f}
C {devices/capa.sym} 3960 1560 0 0 {name=Cwpb m=1 value=2f}
C {sky130_fd_pr/res_high_po.sym} 3340 1810 0 0 {name=R1 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 1950 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/opin.sym} 4160 1900 0 0 {name=p_avp lab=avp}
C {devices/capa.sym} 3400 1660 0 0 {name=Cwrp m=1 value=1f}
C {sky130_fd_pr/res_high_po.sym} 3780 1810 0 0 {name=R2 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 1950 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/opin.sym} 4160 1880 0 0 {name=p_avn lab=avn}
C {devices/capa.sym} 3840 1660 0 0 {name=Cwrn m=1 value=1f}
C {devices/lab_wire.sym} 3440 1630 0 0 {name=l_rp sig_type=std_logic lab=rp}
C {devices/lab_wire.sym} 3880 1630 0 0 {name=l_rn sig_type=std_logic lab=rn}
C {devices/lab_wire.sym} 1510 1500 0 0 {name=l_c sig_type=std_logic lab=c}
T {1/2 um: 10 ps into the tap, outside the chop} 230 300 0 0 0.2 0.2 {}
T {0.84/1.68 um: one xor input, inside the chop} 430 478 0 0 0.2 0.2 {}
T {wire} 348 604 0 0 0.15 0.15 {}
T {wire} 458 584 0 0 0.15 0.15 {}
T {wire} 788 604 0 0 0.15 0.15 {}
T {wire} 898 584 0 0 0.15 0.15 {}
T {wire} 1228 604 0 0 0.15 0.15 {}
T {wire} 1338 584 0 0 0.15 0.15 {}
T {wire} 1668 604 0 0 0.15 0.15 {}
T {wire} 1778 584 0 0 0.15 0.15 {}
T {wire} 2008 64 0 0 0.15 0.15 {}
T {wire} 2048 104 0 0 0.15 0.15 {}
T {wire} 2088 144 0 0 0.15 0.15 {}
T {wire} 2128 184 0 0 0.15 0.15 {}
T {0.84/1.68 um: clocks the retiming flop} 570 898 0 0 0.2 0.2 {}
T {dummy: same load as t1} 1010 898 0 0 0.2 0.2 {}
T {dummy: same load as t1} 1450 898 0 0 0.2 0.2 {}
T {dummy: same load as t1} 1890 898 0 0 0.2 0.2 {}
T {1/2.5 um: 50 ps edges from the series pfets} 2290 918 0 0 0.2 0.2 {}
T {wire} 2438 1174 0 0 0.15 0.15 {}
T {0.84/1.68 um: square 125 ps pulses} 2590 978 0 0 0.2 0.2 {}
T {1/2 um: two switches} 2750 978 0 0 0.2 0.2 {}
T {wire} 2628 1084 0 0 0.15 0.15 {}
T {wire} 2778 1084 0 0 0.15 0.15 {}
T {minimum: 62.5 MHz data} 430 1378 0 0 0.2 0.2 {}
T {0.84 um: precharge in 250 ps} 670 1438 0 0 0.2 0.2 {}
T {1.26/0.84 um: equal rise and fall of fq} 910 1438 0 0 0.2 0.2 {}
T {0.84/1.68 um: 60 ps edges} 1170 1438 0 0 0.2 0.2 {}
T {2/4 um: 8 switch gates} 1490 1438 0 0 0.2 0.2 {}
T {wire} 1578 1544 0 0 0.15 0.15 {}
T {always on: matches the delay of B4} 1000 1930 0 0 0.2 0.2 {}
T {2/4 um: 8 switch gates} 1330 1818 0 0 0.2 0.2 {}
T {wire} 1708 2044 0 0 0.15 0.15 {}
T {eight minimum stages: 300 ps at tt} 1170 2198 0 0 0.2 0.2 {}
T {nand: a pair off at c, on at d8} 2230 2198 0 0 0.2 0.2 {}
T {nor: b pair off at c, on at d8} 2550 2198 0 0 0.2 0.2 {}
T {0.84/1.68 um: four switch gates} 2870 2198 0 0 0.2 0.2 {}
T {0.84 um: 1 kOhm beside 40 kOhm} 3190 1640 0 0 0.2 0.2 {}
T {wire} 4058 1484 0 0 0.15 0.15 {}
T {wire} 4028 1514 0 0 0.15 0.15 {}
T {wire} 3998 1544 0 0 0.15 0.15 {}
T {wire} 3968 1574 0 0 0.15 0.15 {}
T {120 squares: 40 kOhm} 3360 1800 0 0 0.2 0.2 {}
T {0.8 pF: tau near 40 ns} 3360 1940 0 0 0.2 0.2 {}
T {wire} 3408 1674 0 0 0.15 0.15 {}
T {wire} 3848 1674 0 0 0.15 0.15 {}
