v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -200 -300 -200 {lab=vdd}
N -300 -200 -300 2200 {lab=vdd}
N -400 -160 -260 -160 {lab=vss}
N -260 -160 -260 2240 {lab=vss}
N -400 20 1900 20 {lab=i}
N -400 60 1900 60 {lab=ib}
N -400 100 1900 100 {lab=q}
N -400 140 1900 140 {lab=qb}
N 220 230 260 230 {lab=i}
N 220 290 260 290 {lab=n1}
N 380 230 420 230 {lab=q}
N 380 290 420 290 {lab=n1}
N 220 230 220 20 {lab=i}
N 380 230 380 100 {lab=q}
N 260 290 380 290 {lab=n1}
N 180 260 180 340 {lab=sa}
N 300 260 300 370 {lab=sb}
N 340 260 340 370 {lab=sb}
N 460 260 460 340 {lab=sa}
N 240 520 240 600 {lab=n1}
N 280 550 280 570 {lab=u1}
N 240 290 240 520 {lab=n1}
N 200 500 200 860 {lab=vss}
N 240 440 200 440 {lab=n1}
N 360 520 360 600 {lab=u1}
N 400 550 400 570 {lab=t1}
N 280 560 360 560 {lab=u1}
N 360 700 360 780 {lab=u1}
N 400 730 400 750 {lab=k}
N 320 560 320 740 {lab=u1}
N 320 740 360 740 {lab=u1}
N 340 600 340 560 {lab=u1}
N 280 490 280 430 {lab=vdd}
N 280 630 280 660 {lab=vss}
N 400 490 400 430 {lab=vdd}
N 400 630 400 660 {lab=vss}
N 280 660 440 660 {lab=vss}
N 440 660 440 860 {lab=vss}
N 400 810 400 860 {lab=vss}
N 400 670 420 670 {lab=vdd}
N 420 670 420 600 {lab=vdd}
N 420 600 460 600 {lab=vdd}
N 460 600 460 430 {lab=vdd}
N 400 560 480 560 {lab=t1}
N 480 560 480 920 {lab=t1}
N 540 620 540 860 {lab=vss}
N 480 560 540 560 {lab=t1}
N 640 230 680 230 {lab=ib}
N 640 290 680 290 {lab=n2}
N 800 230 840 230 {lab=qb}
N 800 290 840 290 {lab=n2}
N 640 230 640 60 {lab=ib}
N 800 230 800 140 {lab=qb}
N 680 290 800 290 {lab=n2}
N 600 260 600 340 {lab=sa}
N 720 260 720 370 {lab=sb}
N 760 260 760 370 {lab=sb}
N 880 260 880 340 {lab=sa}
N 660 520 660 600 {lab=n2}
N 700 550 700 570 {lab=u2}
N 660 290 660 520 {lab=n2}
N 620 500 620 860 {lab=vss}
N 660 440 620 440 {lab=n2}
N 780 520 780 600 {lab=u2}
N 820 550 820 570 {lab=t2}
N 700 560 780 560 {lab=u2}
N 780 700 780 780 {lab=u2}
N 820 730 820 750 {lab=kd2}
N 740 560 740 740 {lab=u2}
N 740 740 780 740 {lab=u2}
N 760 600 760 560 {lab=u2}
N 700 490 700 430 {lab=vdd}
N 700 630 700 660 {lab=vss}
N 820 490 820 430 {lab=vdd}
N 820 630 820 660 {lab=vss}
N 700 660 860 660 {lab=vss}
N 860 660 860 860 {lab=vss}
N 820 810 820 860 {lab=vss}
N 820 670 840 670 {lab=vdd}
N 840 670 840 600 {lab=vdd}
N 840 600 880 600 {lab=vdd}
N 880 600 880 430 {lab=vdd}
N 820 560 900 560 {lab=t2}
N 900 560 900 950 {lab=t2}
N 960 620 960 860 {lab=vss}
N 900 560 960 560 {lab=t2}
N 1060 230 1100 230 {lab=q}
N 1060 290 1100 290 {lab=n3}
N 1220 230 1260 230 {lab=ib}
N 1220 290 1260 290 {lab=n3}
N 1060 230 1060 100 {lab=q}
N 1220 230 1220 60 {lab=ib}
N 1100 290 1220 290 {lab=n3}
N 1020 260 1020 340 {lab=sa}
N 1140 260 1140 370 {lab=sb}
N 1180 260 1180 370 {lab=sb}
N 1300 260 1300 340 {lab=sa}
N 1080 520 1080 600 {lab=n3}
N 1120 550 1120 570 {lab=u3}
N 1080 290 1080 520 {lab=n3}
N 1040 500 1040 860 {lab=vss}
N 1080 440 1040 440 {lab=n3}
N 1200 520 1200 600 {lab=u3}
N 1240 550 1240 570 {lab=t3}
N 1120 560 1200 560 {lab=u3}
N 1200 700 1200 780 {lab=u3}
N 1240 730 1240 750 {lab=kd3}
N 1160 560 1160 740 {lab=u3}
N 1160 740 1200 740 {lab=u3}
N 1180 600 1180 560 {lab=u3}
N 1120 490 1120 430 {lab=vdd}
N 1120 630 1120 660 {lab=vss}
N 1240 490 1240 430 {lab=vdd}
N 1240 630 1240 660 {lab=vss}
N 1120 660 1280 660 {lab=vss}
N 1280 660 1280 860 {lab=vss}
N 1240 810 1240 860 {lab=vss}
N 1240 670 1260 670 {lab=vdd}
N 1260 670 1260 600 {lab=vdd}
N 1260 600 1300 600 {lab=vdd}
N 1300 600 1300 430 {lab=vdd}
N 1240 560 1320 560 {lab=t3}
N 1320 560 1320 980 {lab=t3}
N 1380 620 1380 860 {lab=vss}
N 1320 560 1380 560 {lab=t3}
N 1480 230 1520 230 {lab=qb}
N 1480 290 1520 290 {lab=n4}
N 1640 230 1680 230 {lab=i}
N 1640 290 1680 290 {lab=n4}
N 1480 230 1480 140 {lab=qb}
N 1640 230 1640 20 {lab=i}
N 1520 290 1640 290 {lab=n4}
N 1440 260 1440 340 {lab=sa}
N 1560 260 1560 370 {lab=sb}
N 1600 260 1600 370 {lab=sb}
N 1720 260 1720 340 {lab=sa}
N 1500 520 1500 600 {lab=n4}
N 1540 550 1540 570 {lab=u4}
N 1500 290 1500 520 {lab=n4}
N 1460 500 1460 860 {lab=vss}
N 1500 440 1460 440 {lab=n4}
N 1620 520 1620 600 {lab=u4}
N 1660 550 1660 570 {lab=t4}
N 1540 560 1620 560 {lab=u4}
N 1620 700 1620 780 {lab=u4}
N 1660 730 1660 750 {lab=kd4}
N 1580 560 1580 740 {lab=u4}
N 1580 740 1620 740 {lab=u4}
N 1600 600 1600 560 {lab=u4}
N 1540 490 1540 430 {lab=vdd}
N 1540 630 1540 660 {lab=vss}
N 1660 490 1660 430 {lab=vdd}
N 1660 630 1660 660 {lab=vss}
N 1540 660 1700 660 {lab=vss}
N 1700 660 1700 860 {lab=vss}
N 1660 810 1660 860 {lab=vss}
N 1660 670 1680 670 {lab=vdd}
N 1680 670 1680 600 {lab=vdd}
N 1680 600 1720 600 {lab=vdd}
N 1720 600 1720 430 {lab=vdd}
N 1660 560 1740 560 {lab=t4}
N 1740 560 1740 1010 {lab=t4}
N 1800 620 1800 860 {lab=vss}
N 1740 560 1800 560 {lab=t4}
N -300 430 1800 430 {lab=vdd}
N -260 860 1800 860 {lab=vss}
N 180 340 1740 340 {lab=sa}
N 300 370 1740 370 {lab=sb}
N 480 920 2800 920 {lab=t1}
N 900 950 2800 950 {lab=t2}
N 1320 980 2800 980 {lab=t3}
N 1740 1010 2800 1010 {lab=t4}
N 1920 1230 2040 1230 {lab=w1}
N 1920 1230 1920 1250 {lab=w1}
N 1920 1310 1920 1330 {lab=W1_s}
N 1880 1200 1880 1280 {lab=t1}
N 2000 1200 2000 1240 {lab=t4}
N 2000 1240 1840 1240 {lab=t4}
N 1840 1240 1840 1360 {lab=t4}
N 1840 1360 1880 1360 {lab=t4}
N 1880 1200 1880 920 {lab=t1}
N 1840 1240 1840 1010 {lab=t4}
N 1920 1170 1920 1100 {lab=vdd}
N 2040 1170 2040 1100 {lab=vdd}
N 1920 1390 1920 1420 {lab=vss}
N 2040 1230 2100 1230 {lab=w1}
N 2100 1230 2100 1460 {lab=w1}
N 2070 1320 2070 1420 {lab=vss}
N 2070 1260 2070 1230 {lab=w1}
N 2220 1230 2340 1230 {lab=w2}
N 2220 1230 2220 1250 {lab=w2}
N 2220 1310 2220 1330 {lab=W2_s}
N 2180 1200 2180 1280 {lab=t2}
N 2300 1200 2300 1240 {lab=t3}
N 2300 1240 2140 1240 {lab=t3}
N 2140 1240 2140 1360 {lab=t3}
N 2140 1360 2180 1360 {lab=t3}
N 2180 1200 2180 950 {lab=t2}
N 2140 1240 2140 980 {lab=t3}
N 2220 1170 2220 1100 {lab=vdd}
N 2340 1170 2340 1100 {lab=vdd}
N 2220 1390 2220 1420 {lab=vss}
N 2340 1230 2400 1230 {lab=w2}
N 2400 1230 2400 1490 {lab=w2}
N 2370 1320 2370 1420 {lab=vss}
N 2370 1260 2370 1230 {lab=w2}
N 2520 1230 2640 1230 {lab=w3}
N 2520 1230 2520 1250 {lab=w3}
N 2520 1310 2520 1330 {lab=W3_s}
N 2480 1200 2480 1280 {lab=t3}
N 2600 1200 2600 1240 {lab=t1}
N 2600 1240 2440 1240 {lab=t1}
N 2440 1240 2440 1360 {lab=t1}
N 2440 1360 2480 1360 {lab=t1}
N 2480 1200 2480 980 {lab=t3}
N 2440 1240 2440 920 {lab=t1}
N 2520 1170 2520 1100 {lab=vdd}
N 2640 1170 2640 1100 {lab=vdd}
N 2520 1390 2520 1420 {lab=vss}
N 2640 1230 2700 1230 {lab=w3}
N 2700 1230 2700 1520 {lab=w3}
N 2670 1320 2670 1420 {lab=vss}
N 2670 1260 2670 1230 {lab=w3}
N 2820 1230 2940 1230 {lab=w4}
N 2820 1230 2820 1250 {lab=w4}
N 2820 1310 2820 1330 {lab=W4_s}
N 2780 1200 2780 1280 {lab=t4}
N 2900 1200 2900 1240 {lab=t2}
N 2900 1240 2740 1240 {lab=t2}
N 2740 1240 2740 1360 {lab=t2}
N 2740 1360 2780 1360 {lab=t2}
N 2780 1200 2780 1010 {lab=t4}
N 2740 1240 2740 950 {lab=t2}
N 2820 1170 2820 1100 {lab=vdd}
N 2940 1170 2940 1100 {lab=vdd}
N 2820 1390 2820 1420 {lab=vss}
N 2940 1230 3000 1230 {lab=w4}
N 3000 1230 3000 1550 {lab=w4}
N 2970 1320 2970 1420 {lab=vss}
N 2970 1260 2970 1230 {lab=w4}
N 3320 1230 3440 1230 {lab=x1}
N 3320 1230 3320 1250 {lab=x1}
N 3320 1310 3320 1330 {lab=X1_s}
N 3280 1200 3280 1280 {lab=w1}
N 3400 1200 3400 1240 {lab=w2}
N 3400 1240 3240 1240 {lab=w2}
N 3240 1240 3240 1360 {lab=w2}
N 3240 1360 3280 1360 {lab=w2}
N 3320 1170 3320 1100 {lab=vdd}
N 3440 1170 3440 1100 {lab=vdd}
N 3320 1390 3320 1420 {lab=vss}
N 3280 1200 3280 1140 {lab=w1}
N 3280 1140 3200 1140 {lab=w1}
N 3200 1140 3200 1460 {lab=w1}
N 3240 1360 3240 1490 {lab=w2}
N 2100 1460 3200 1460 {lab=w1}
N 2400 1490 3240 1490 {lab=w2}
N 3440 1230 3520 1230 {lab=x1}
N 3520 1230 3520 1620 {lab=x1}
N 3490 1320 3490 1420 {lab=vss}
N 3490 1260 3490 1230 {lab=x1}
N 3660 1230 3780 1230 {lab=x2}
N 3660 1230 3660 1250 {lab=x2}
N 3660 1310 3660 1330 {lab=X2_s}
N 3620 1200 3620 1280 {lab=w3}
N 3740 1200 3740 1240 {lab=w4}
N 3740 1240 3580 1240 {lab=w4}
N 3580 1240 3580 1360 {lab=w4}
N 3580 1360 3620 1360 {lab=w4}
N 3660 1170 3660 1100 {lab=vdd}
N 3780 1170 3780 1100 {lab=vdd}
N 3660 1390 3660 1420 {lab=vss}
N 3620 1200 3620 1140 {lab=w3}
N 3620 1140 3540 1140 {lab=w3}
N 3540 1140 3540 1520 {lab=w3}
N 3580 1360 3580 1550 {lab=w4}
N 2700 1520 3540 1520 {lab=w3}
N 3000 1550 3580 1550 {lab=w4}
N 3780 1230 3860 1230 {lab=x2}
N 3860 1230 3860 1650 {lab=x2}
N 3830 1320 3830 1420 {lab=vss}
N 3830 1260 3830 1230 {lab=x2}
N -300 1100 3900 1100 {lab=vdd}
N -260 1420 3900 1420 {lab=vss}
N 4120 1770 4160 1770 {lab=x1}
N 4120 1830 4160 1830 {lab=rp}
N 4120 1770 4120 1620 {lab=x1}
N 4080 1800 4080 1680 {lab=oa}
N 4200 1800 4200 1710 {lab=ob}
N 4320 1770 4360 1770 {lab=x2}
N 4320 1830 4360 1830 {lab=rp}
N 4320 1770 4320 1650 {lab=x2}
N 4280 1800 4280 1710 {lab=ob}
N 4400 1800 4400 1680 {lab=oa}
N 4560 1770 4600 1770 {lab=x2}
N 4560 1830 4600 1830 {lab=rn}
N 4560 1770 4560 1650 {lab=x2}
N 4520 1800 4520 1680 {lab=oa}
N 4640 1800 4640 1710 {lab=ob}
N 4760 1770 4800 1770 {lab=x1}
N 4760 1830 4800 1830 {lab=rn}
N 4760 1770 4760 1620 {lab=x1}
N 4720 1800 4720 1710 {lab=ob}
N 4840 1800 4840 1680 {lab=oa}
N 3520 1620 4760 1620 {lab=x1}
N 3860 1650 4560 1650 {lab=x2}
N 4160 1830 4360 1830 {lab=rp}
N 4600 1830 4800 1830 {lab=rn}
N 4240 1830 4240 1980 {lab=rp}
N 4220 2010 4180 2010 {lab=vss}
N 4180 2010 4180 2240 {lab=vss}
N 4240 2040 4240 2120 {lab=avp}
N 4240 2180 4240 2240 {lab=vss}
N 4240 2100 5060 2100 {lab=avp}
N 4300 1920 4300 1960 {lab=vss}
N 4240 1860 4300 1860 {lab=rp}
N 4300 1960 4340 1960 {lab=vss}
N 4340 1960 4340 2240 {lab=vss}
N 4680 1830 4680 1980 {lab=rn}
N 4660 2010 4620 2010 {lab=vss}
N 4620 2010 4620 2240 {lab=vss}
N 4680 2040 4680 2120 {lab=avn}
N 4680 2180 4680 2240 {lab=vss}
N 4680 2080 5060 2080 {lab=avn}
N 4740 1920 4740 1960 {lab=vss}
N 4680 1860 4740 1860 {lab=rn}
N 4740 1960 4780 1960 {lab=vss}
N 4780 1960 4780 2240 {lab=vss}
N -260 2240 4780 2240 {lab=vss}
N -300 1720 2000 1720 {lab=vdd}
N -260 2100 2000 2100 {lab=vss}
N -20 1800 -20 1880 {lab=k}
N 20 1830 20 1850 {lab=kb}
N 400 740 460 740 {lab=k}
N 460 740 460 1600 {lab=k}
N 460 1600 -120 1600 {lab=k}
N -120 1600 -120 2060 {lab=k}
N -120 2060 520 2060 {lab=k}
N -120 1840 -20 1840 {lab=k}
N 20 1770 20 1720 {lab=vdd}
N 20 1910 20 2100 {lab=vss}
N 20 1840 60 1840 {lab=kb}
N 60 1840 60 2080 {lab=kb}
N 60 2080 560 2080 {lab=kb}
N 320 1890 320 1910 {lab=fm}
N 320 1770 320 1720 {lab=vdd}
N 320 2030 320 2100 {lab=vss}
N -400 2160 210 2160 {lab=clk}
N 210 2160 210 1800 {lab=clk}
N 210 1800 280 1800 {lab=clk}
N 210 2000 280 2000 {lab=clk}
N 280 1860 240 1860 {lab=k}
N 240 1860 240 2060 {lab=k}
N 280 1940 260 1940 {lab=kb}
N 260 1940 260 2080 {lab=kb}
N 620 1890 620 1910 {lab=fs}
N 620 1770 620 1720 {lab=vdd}
N 620 2030 620 2100 {lab=vss}
N 580 1800 540 1800 {lab=fm}
N 540 1800 540 2000 {lab=fm}
N 540 2000 580 2000 {lab=fm}
N 320 1900 540 1900 {lab=fm}
N 580 1860 560 1860 {lab=kb}
N 560 1860 560 2080 {lab=kb}
N 580 1940 520 1940 {lab=k}
N 520 1940 520 2060 {lab=k}
N 780 1800 780 1880 {lab=fs}
N 820 1830 820 1850 {lab=fr}
N 820 1770 820 1720 {lab=vdd}
N 820 1910 820 2100 {lab=vss}
N 1080 1800 1080 1880 {lab=fr}
N 1120 1830 1120 1850 {lab=sa}
N 1120 1770 1120 1720 {lab=vdd}
N 1120 1910 1120 2100 {lab=vss}
N 1280 1800 1280 1880 {lab=sa}
N 1320 1830 1320 1850 {lab=sb}
N 1320 1770 1320 1720 {lab=vdd}
N 1320 1910 1320 2100 {lab=vss}
N 1580 1800 1580 1880 {lab=sb}
N 1620 1830 1620 1850 {lab=oa}
N 1620 1770 1620 1720 {lab=vdd}
N 1620 1910 1620 2100 {lab=vss}
N 1780 1800 1780 1880 {lab=oa}
N 1820 1830 1820 1850 {lab=ob}
N 1820 1770 1820 1720 {lab=vdd}
N 1820 1910 1820 2100 {lab=vss}
N 620 1900 700 1900 {lab=fs}
N 700 1900 700 1840 {lab=fs}
N 700 1840 780 1840 {lab=fs}
N 820 1840 1080 1840 {lab=fr}
N 1120 1840 1280 1840 {lab=sa}
N 1200 1840 1200 1760 {lab=sa}
N 1200 1760 1400 1760 {lab=sa}
N 1400 1760 1400 340 {lab=sa}
N 1320 1840 1580 1840 {lab=sb}
N 1500 1840 1500 1740 {lab=sb}
N 1500 1740 1420 1740 {lab=sb}
N 1420 1740 1420 370 {lab=sb}
N 1620 1840 1780 1840 {lab=oa}
N 1700 1840 1700 1680 {lab=oa}
N 1700 1680 4840 1680 {lab=oa}
N 1820 1840 1900 1840 {lab=ob}
N 1900 1840 1900 1710 {lab=ob}
N 1900 1710 4720 1710 {lab=ob}
N 1240 1990 1240 2100 {lab=vss}
N 1240 1930 1240 1840 {lab=sa}
N 1440 1990 1440 2100 {lab=vss}
N 1440 1930 1440 1840 {lab=sb}
N 1740 1990 1740 2100 {lab=vss}
N 1740 1930 1740 1840 {lab=oa}
N 1860 1990 1860 2100 {lab=vss}
N 1860 1930 1860 1840 {lab=ob}
C {devices/iopin.sym} -400 -200 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -160 0 1 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 20 0 0 {name=p_i lab=i}
C {devices/ipin.sym} -400 60 0 0 {name=p_ib lab=ib}
C {devices/ipin.sym} -400 100 0 0 {name=p_q lab=q}
C {devices/ipin.sym} -400 140 0 0 {name=p_qb lab=qb}
C {devices/ipin.sym} -400 2160 0 0 {name=p_clk lab=clk}
C {sky130_fd_pr/nfet3_01v8.sym} 200 260 0 0 {name=MA1n L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 280 260 0 1 {name=MA1p L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 360 260 0 0 {name=MB1n L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 440 260 0 1 {name=MB1p L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 260 520 0 0 {name=MU1p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 260 600 0 0 {name=MU1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 200 470 0 0 {name=Cwn1 m=1 value=0.5f}
C {sky130_fd_pr/pfet3_01v8.sym} 380 520 0 0 {name=MT1p L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 380 600 0 0 {name=MT1n L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 380 700 0 0 {name=MK1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 380 780 0 0 {name=MK1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 340 630 0 0 {name=Cwu1 m=1 value=0.5f}
C {devices/capa.sym} 540 590 0 0 {name=Cwt1 m=1 value=1f}
C {sky130_fd_pr/nfet3_01v8.sym} 620 260 0 0 {name=MA2n L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 700 260 0 1 {name=MA2p L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 780 260 0 0 {name=MB2n L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 860 260 0 1 {name=MB2p L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 680 520 0 0 {name=MU2p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 680 600 0 0 {name=MU2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 620 470 0 0 {name=Cwn2 m=1 value=0.5f}
C {sky130_fd_pr/pfet3_01v8.sym} 800 520 0 0 {name=MT2p L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 800 600 0 0 {name=MT2n L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 800 700 0 0 {name=MK2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 800 780 0 0 {name=MK2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 760 630 0 0 {name=Cwu2 m=1 value=0.5f}
C {devices/capa.sym} 960 590 0 0 {name=Cwt2 m=1 value=1f}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 260 0 0 {name=MA3n L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 260 0 1 {name=MA3p L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 260 0 0 {name=MB3n L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 260 0 1 {name=MB3p L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 520 0 0 {name=MU3p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 600 0 0 {name=MU3n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 1040 470 0 0 {name=Cwn3 m=1 value=0.5f}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 520 0 0 {name=MT3p L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 600 0 0 {name=MT3n L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 700 0 0 {name=MK3p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 780 0 0 {name=MK3n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 1180 630 0 0 {name=Cwu3 m=1 value=0.5f}
C {devices/capa.sym} 1380 590 0 0 {name=Cwt3 m=1 value=1f}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 260 0 0 {name=MA4n L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1540 260 0 1 {name=MA4p L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 260 0 0 {name=MB4n L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 260 0 1 {name=MB4p L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1520 520 0 0 {name=MU4p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1520 600 0 0 {name=MU4n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 1460 470 0 0 {name=Cwn4 m=1 value=0.5f}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 520 0 0 {name=MT4p L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 600 0 0 {name=MT4n L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 700 0 0 {name=MK4p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 780 0 0 {name=MK4n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 1600 630 0 0 {name=Cwu4 m=1 value=0.5f}
C {devices/capa.sym} 1800 590 0 0 {name=Cwt4 m=1 value=1f}
C {devices/lab_wire.sym} 1300 340 0 0 {name=l_sa sig_type=std_logic lab=sa}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 1200 0 0 {name=MW1a L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2020 1200 0 0 {name=MW1b L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 1280 0 0 {name=MW1c L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 1360 0 0 {name=MW1d L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 2070 1290 0 0 {name=Cww1 m=1 value=0.5f}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 1200 0 0 {name=MW2a L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 1200 0 0 {name=MW2b L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 1280 0 0 {name=MW2c L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 1360 0 0 {name=MW2d L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 2370 1290 0 0 {name=Cww2 m=1 value=0.5f}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 1200 0 0 {name=MW3a L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2620 1200 0 0 {name=MW3b L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 1280 0 0 {name=MW3c L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 1360 0 0 {name=MW3d L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 2670 1290 0 0 {name=Cww3 m=1 value=0.5f}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 1200 0 0 {name=MW4a L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2920 1200 0 0 {name=MW4b L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 1280 0 0 {name=MW4c L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 1360 0 0 {name=MW4d L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 2970 1290 0 0 {name=Cww4 m=1 value=0.5f}
C {sky130_fd_pr/pfet3_01v8.sym} 3300 1200 0 0 {name=MX1a L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 3420 1200 0 0 {name=MX1b L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3300 1280 0 0 {name=MX1c L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3300 1360 0 0 {name=MX1d L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 3490 1290 0 0 {name=Cwx1 m=1 value=1f}
C {sky130_fd_pr/pfet3_01v8.sym} 3640 1200 0 0 {name=MX2a L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 3760 1200 0 0 {name=MX2b L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3640 1280 0 0 {name=MX2c L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3640 1360 0 0 {name=MX2d L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 3830 1290 0 0 {name=Cwx2 m=1 value=1f}
C {sky130_fd_pr/nfet3_01v8.sym} 4100 1800 0 0 {name=MOA1n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4180 1800 0 1 {name=MOA1p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 4300 1800 0 0 {name=MOB1n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4380 1800 0 1 {name=MOB1p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 4540 1800 0 0 {name=MOA2n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4620 1800 0 1 {name=MOA2p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 4740 1800 0 0 {name=MOB2n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4820 1800 0 1 {name=MOB2p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/res_high_po.sym} 4240 2010 0 0 {name=R1 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4240 2150 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/opin.sym} 5060 2100 0 0 {name=p_avp lab=avp}
C {devices/capa.sym} 4300 1890 0 0 {name=Cwrp m=1 value=1f}
C {sky130_fd_pr/res_high_po.sym} 4680 2010 0 0 {name=R2 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4680 2150 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/opin.sym} 5060 2080 0 0 {name=p_avn lab=avn}
C {devices/capa.sym} 4740 1890 0 0 {name=Cwrn m=1 value=1f}
C {devices/lab_wire.sym} 4340 1830 0 0 {name=l_rp sig_type=std_logic lab=rp}
C {devices/lab_wire.sym} 4780 1830 0 0 {name=l_rn sig_type=std_logic lab=rn}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1800 0 0 {name=MKBp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1880 0 0 {name=MKBn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 300 1800 0 0 {name=MF1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 300 1860 0 0 {name=MF2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 300 1940 0 0 {name=MF3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 300 2000 0 0 {name=MF4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 600 1800 0 0 {name=MF5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 600 1860 0 0 {name=MF6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1940 0 0 {name=MF7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 600 2000 0 0 {name=MF8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 800 1800 0 0 {name=MFBp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1880 0 0 {name=MFBn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 1800 0 0 {name=MDAp L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1880 0 0 {name=MDAn L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 1800 0 0 {name=MDBp L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1880 0 0 {name=MDBn L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 1800 0 0 {name=MEAp L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1880 0 0 {name=MEAn L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 1800 0 0 {name=MEBp L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1880 0 0 {name=MEBn L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/capa.sym} 1240 1960 0 0 {name=Cwsa m=1 value=2f}
C {devices/capa.sym} 1440 1960 0 0 {name=Cwsb m=1 value=2f}
C {devices/capa.sym} 1740 1960 0 0 {name=Cwoa m=1 value=1f}
C {devices/capa.sym} 1860 1960 0 0 {name=Cwob m=1 value=1f}
T {3.36/5.04 um: 10 ps into the tap, outside the chop} 160 304 0 0 0.2 0.2 {}
T {0.84/1.68 um: light load on the switches} 290 498 0 0 0.2 0.2 {}
T {wire} 208 484 0 0 0.15 0.15 {}
T {1.68/3.36 um: two nand inputs} 410 498 0 0 0.2 0.2 {}
T {retiming clock} 410 678 0 0 0.2 0.2 {}
T {wire} 348 644 0 0 0.15 0.15 {}
T {wire} 548 604 0 0 0.15 0.15 {}
T {wire} 628 484 0 0 0.15 0.15 {}
T {same load as the retiming clock} 830 678 0 0 0.2 0.2 {}
T {wire} 768 644 0 0 0.15 0.15 {}
T {wire} 968 604 0 0 0.15 0.15 {}
T {wire} 1048 484 0 0 0.15 0.15 {}
T {same load as the retiming clock} 1250 678 0 0 0.2 0.2 {}
T {wire} 1188 644 0 0 0.15 0.15 {}
T {wire} 1388 604 0 0 0.15 0.15 {}
T {wire} 1468 484 0 0 0.15 0.15 {}
T {same load as the retiming clock} 1670 678 0 0 0.2 0.2 {}
T {wire} 1608 644 0 0 0.15 0.15 {}
T {wire} 1808 604 0 0 0.15 0.15 {}
T {1.26 um: quarter-period windows} 1930 1178 0 0 0.2 0.2 {}
T {wire} 2078 1304 0 0 0.15 0.15 {}
T {wire} 2378 1304 0 0 0.15 0.15 {}
T {wire} 2678 1304 0 0 0.15 0.15 {}
T {wire} 2978 1304 0 0 0.15 0.15 {}
T {1.68/1.26 um: 8 GHz pulses} 3330 1178 0 0 0.2 0.2 {}
T {wire} 3498 1304 0 0 0.15 0.15 {}
T {wire} 3838 1304 0 0 0.15 0.15 {}
T {1/1 um: 1 kOhm beside 40 kOhm} 4060 1844 0 0 0.2 0.2 {}
T {120 squares: 40 kOhm} 4260 2000 0 0 0.2 0.2 {}
T {0.8 pF: tau near 40 ns} 4260 2140 0 0 0.2 0.2 {}
T {wire} 4308 1904 0 0 0.15 0.15 {}
T {wire} 4748 1904 0 0 0.15 0.15 {}
T {0.42/0.84 um: clock complement} 30 1778 0 0 0.2 0.2 {}
T {master, open while k is low} 330 1778 0 0 0.2 0.2 {}
T {slave, open while k is high} 630 1778 0 0 0.2 0.2 {}
T {minimum: refreshed every cycle} 830 1778 0 0 0.2 0.2 {}
T {1/2 um: eight switch gates} 1130 1778 0 0 0.2 0.2 {}
T {0.64/1.26 um: about the tap delay} 1630 1778 0 0 0.2 0.2 {}
T {wire} 1248 1974 0 0 0.15 0.15 {}
T {wire} 1448 1974 0 0 0.15 0.15 {}
T {wire} 1748 1974 0 0 0.15 0.15 {}
T {wire} 1868 1974 0 0 0.15 0.15 {}
