v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -300 4900 -300 {lab=vdd}
N -460 -300 -460 1100 {lab=vdd}
N -460 1100 3700 1100 {lab=vdd}
N -500 1600 3700 1600 {lab=vss}
N -430 1600 -430 900 {lab=vss}
N -430 900 4900 900 {lab=vss}
N -400 -240 920 -240 {lab=i}
N -400 -210 920 -210 {lab=ib}
N -400 -180 920 -180 {lab=q}
N -400 -150 920 -150 {lab=qb}
N 80 -30 80 -240 {lab=i}
N 180 -30 180 -180 {lab=q}
N 80 30 80 60 {lab=x}
N 80 60 180 60 {lab=x}
N 180 60 180 30 {lab=x}
N 40 0 40 120 {lab=c}
N 140 0 140 150 {lab=cb}
N 130 60 130 200 {lab=x}
N 130 200 2400 200 {lab=x}
N 310 -30 310 -180 {lab=q}
N 410 -30 410 -210 {lab=ib}
N 310 30 310 60 {lab=y}
N 310 60 410 60 {lab=y}
N 410 60 410 30 {lab=y}
N 270 0 270 120 {lab=c}
N 370 0 370 150 {lab=cb}
N 360 60 360 260 {lab=y}
N 360 260 2400 260 {lab=y}
N 540 -30 540 -210 {lab=ib}
N 640 -30 640 -150 {lab=qb}
N 540 30 540 60 {lab=xb}
N 540 60 640 60 {lab=xb}
N 640 60 640 30 {lab=xb}
N 500 0 500 120 {lab=c}
N 600 0 600 150 {lab=cb}
N 590 60 590 230 {lab=xb}
N 590 230 2400 230 {lab=xb}
N 770 -30 770 -150 {lab=qb}
N 870 -30 870 -240 {lab=i}
N 770 30 770 60 {lab=yb}
N 770 60 870 60 {lab=yb}
N 870 60 870 30 {lab=yb}
N 730 0 730 120 {lab=c}
N 830 0 830 150 {lab=cb}
N 820 60 820 290 {lab=yb}
N 820 290 2400 290 {lab=yb}
N -100 120 900 120 {lab=c}
N -130 150 900 150 {lab=cb}
N 1070 -130 1070 -300 {lab=vdd}
N 1180 -130 1180 -300 {lab=vdd}
N 1070 -70 1070 200 {lab=x}
N 1180 -70 1180 230 {lab=xb}
N 1070 -40 1220 -40 {lab=x}
N 1220 -40 1220 -100 {lab=x}
N 1180 -20 1030 -20 {lab=xb}
N 1030 -20 1030 -100 {lab=xb}
N 1370 -130 1370 -300 {lab=vdd}
N 1480 -130 1480 -300 {lab=vdd}
N 1370 -70 1370 260 {lab=y}
N 1480 -70 1480 290 {lab=yb}
N 1370 -40 1520 -40 {lab=y}
N 1520 -40 1520 -100 {lab=y}
N 1480 -20 1330 -20 {lab=yb}
N 1330 -20 1330 -100 {lab=yb}
N 1780 -60 1780 40 {lab=x}
N 1820 -30 1820 10 {lab=xi}
N 1820 -90 1820 -300 {lab=vdd}
N 1820 70 1820 900 {lab=vss}
N 1780 40 1780 200 {lab=x}
N 1820 -10 1860 -10 {lab=xi}
N 1860 -10 1860 380 {lab=xi}
N 1860 380 3150 380 {lab=xi}
N 1930 -60 1930 40 {lab=xb}
N 1970 -30 1970 10 {lab=xbi}
N 1970 -90 1970 -300 {lab=vdd}
N 1970 70 1970 900 {lab=vss}
N 1930 40 1930 230 {lab=xb}
N 1970 -10 2010 -10 {lab=xbi}
N 2010 -10 2010 410 {lab=xbi}
N 2010 410 3250 410 {lab=xbi}
N 2080 -60 2080 40 {lab=y}
N 2120 -30 2120 10 {lab=yi}
N 2120 -90 2120 -300 {lab=vdd}
N 2120 70 2120 900 {lab=vss}
N 2080 40 2080 260 {lab=y}
N 2120 -10 2160 -10 {lab=yi}
N 2160 -10 2160 440 {lab=yi}
N 2160 440 3400 440 {lab=yi}
N 2230 -60 2230 40 {lab=yb}
N 2270 -30 2270 10 {lab=ybi}
N 2270 -90 2270 -300 {lab=vdd}
N 2270 70 2270 900 {lab=vss}
N 2230 40 2230 290 {lab=yb}
N 2270 -10 2310 -10 {lab=ybi}
N 2310 -10 2310 470 {lab=ybi}
N 2310 470 3550 470 {lab=ybi}
N 2480 620 2520 620 {lab=xi}
N 2480 680 2520 680 {lab=m1}
N 2500 620 2500 380 {lab=xi}
N 2440 650 2440 470 {lab=ybi}
N 2560 650 2560 440 {lab=yi}
N 2670 620 2710 620 {lab=xbi}
N 2670 680 2710 680 {lab=m1}
N 2690 620 2690 410 {lab=xbi}
N 2630 650 2630 440 {lab=yi}
N 2750 650 2750 470 {lab=ybi}
N 2860 620 2900 620 {lab=yi}
N 2860 680 2900 680 {lab=m0}
N 2880 620 2880 440 {lab=yi}
N 2820 650 2820 380 {lab=xi}
N 2940 650 2940 410 {lab=xbi}
N 3050 620 3090 620 {lab=ybi}
N 3050 680 3090 680 {lab=m0}
N 3070 620 3070 470 {lab=ybi}
N 3010 650 3010 410 {lab=xbi}
N 3130 650 3130 380 {lab=xi}
N 2500 680 2500 720 {lab=m1}
N 2500 720 2690 720 {lab=m1}
N 2690 720 2690 680 {lab=m1}
N 2880 680 2880 720 {lab=m0}
N 2880 720 3070 720 {lab=m0}
N 3070 720 3070 680 {lab=m0}
N 3230 -60 3230 40 {lab=m1}
N 3270 -30 3270 10 {lab=g0}
N 3270 -90 3270 -300 {lab=vdd}
N 3270 70 3270 900 {lab=vss}
N 3430 -60 3430 40 {lab=m0}
N 3470 -30 3470 10 {lab=g1}
N 3470 -90 3470 -300 {lab=vdd}
N 3470 70 3470 900 {lab=vss}
N 2600 720 2600 800 {lab=m1}
N 2600 800 3180 800 {lab=m1}
N 3180 800 3180 -10 {lab=m1}
N 3180 -10 3230 -10 {lab=m1}
N 2980 720 2980 830 {lab=m0}
N 2980 830 3380 830 {lab=m0}
N 3380 830 3380 -10 {lab=m0}
N 3380 -10 3430 -10 {lab=m0}
N 3670 270 3710 270 {lab=g1}
N 3670 330 3710 330 {lab=rp}
N 3630 300 3630 560 {lab=s}
N 3750 300 3750 590 {lab=sb}
N 3840 270 3880 270 {lab=g0}
N 3840 330 3880 330 {lab=rp}
N 3800 300 3800 590 {lab=sb}
N 3920 300 3920 560 {lab=s}
N 4010 270 4050 270 {lab=g0}
N 4010 330 4050 330 {lab=rn}
N 3970 300 3970 560 {lab=s}
N 4090 300 4090 590 {lab=sb}
N 4180 270 4220 270 {lab=g1}
N 4180 330 4220 330 {lab=rn}
N 4140 300 4140 590 {lab=sb}
N 4260 300 4260 560 {lab=s}
N 3270 -10 3300 -10 {lab=g0}
N 3300 -10 3300 200 {lab=g0}
N 3300 200 4100 200 {lab=g0}
N 3470 -10 3500 -10 {lab=g1}
N 3500 -10 3500 230 {lab=g1}
N 3500 230 4250 230 {lab=g1}
N 3690 270 3690 230 {lab=g1}
N 3860 270 3860 200 {lab=g0}
N 4030 270 4030 200 {lab=g0}
N 4200 270 4200 230 {lab=g1}
N 3690 330 3690 380 {lab=rp}
N 3690 380 3860 380 {lab=rp}
N 3860 380 3860 330 {lab=rp}
N 4030 330 4030 380 {lab=rn}
N 4030 380 4200 380 {lab=rn}
N 4200 380 4200 330 {lab=rn}
N 3600 560 4300 560 {lab=s}
N 3570 590 4300 590 {lab=sb}
N 3780 380 3780 420 {lab=rp}
N 3780 420 4300 420 {lab=rp}
N 4300 420 4300 30 {lab=rp}
N 4110 380 4110 400 {lab=rn}
N 4110 400 4450 400 {lab=rn}
N 4450 400 4450 30 {lab=rn}
N 4280 0 4260 0 {lab=vss}
N 4260 0 4260 120 {lab=vss}
N 4430 0 4410 0 {lab=vss}
N 4410 0 4410 120 {lab=vss}
N 4410 120 4260 120 {lab=vss}
N 4340 120 4340 900 {lab=vss}
N 4300 -30 4300 -80 {lab=avp}
N 4300 -80 4650 -80 {lab=avp}
N 4650 -80 4650 30 {lab=avp}
N 4450 -30 4450 -50 {lab=avn}
N 4450 -50 4800 -50 {lab=avn}
N 4800 -50 4800 30 {lab=avn}
N 4650 90 4650 140 {lab=vss}
N 4650 140 4800 140 {lab=vss}
N 4800 140 4800 90 {lab=vss}
N 4720 140 4720 900 {lab=vss}
N 4650 -80 5000 -80 {lab=avp}
N 4800 -50 5000 -50 {lab=avn}
N 20 1140 20 1100 {lab=vdd}
N 20 1200 20 1230 {lab=f_a}
N 20 1290 20 1320 {lab=f_s1}
N 20 1380 20 1600 {lab=vss}
N 270 1140 270 1100 {lab=vdd}
N 270 1200 270 1230 {lab=f_s2}
N 270 1290 270 1320 {lab=f_b}
N 270 1380 270 1600 {lab=vss}
N 520 1140 520 1100 {lab=vdd}
N 520 1200 520 1230 {lab=f_s3}
N 520 1290 520 1320 {lab=f_c}
N 520 1380 520 1600 {lab=vss}
N -20 1170 -20 1350 {lab=clk}
N -400 1260 -20 1260 {lab=clk}
N 230 1170 230 1480 {lab=xi}
N 60 1260 230 1260 {lab=xi}
N 1900 380 1900 1480 {lab=xi}
N 1900 1480 230 1480 {lab=xi}
N 600 1480 600 1260 {lab=xi}
N 600 1260 560 1260 {lab=xi}
N 20 1305 150 1305 {lab=f_s1}
N 150 1305 150 1450 {lab=f_s1}
N 150 1450 340 1450 {lab=f_s1}
N 340 1450 340 1260 {lab=f_s1}
N 340 1260 310 1260 {lab=f_s1}
N 480 1170 480 1350 {lab=f_s2}
N 270 1215 480 1215 {lab=f_s2}
N 680 1200 680 1300 {lab=f_s3}
N 720 1230 720 1270 {lab=c}
N 720 1170 720 1100 {lab=vdd}
N 720 1330 720 1600 {lab=vss}
N 880 1200 880 1300 {lab=c}
N 920 1230 920 1270 {lab=cb}
N 920 1170 920 1100 {lab=vdd}
N 920 1330 920 1600 {lab=vss}
N 520 1215 680 1215 {lab=f_s3}
N 720 1250 880 1250 {lab=c}
N 800 1250 800 1050 {lab=c}
N 800 1050 -100 1050 {lab=c}
N -100 1050 -100 120 {lab=c}
N 920 1250 1000 1250 {lab=cb}
N 1000 1250 1000 1020 {lab=cb}
N 1000 1020 -130 1020 {lab=cb}
N -130 1020 -130 150 {lab=cb}
N 1170 1220 1210 1220 {lab=c}
N 1170 1280 1210 1280 {lab=s_1}
N 1380 1200 1380 1300 {lab=s_1}
N 1420 1230 1420 1270 {lab=s_2}
N 1420 1170 1420 1100 {lab=vdd}
N 1420 1330 1420 1600 {lab=vss}
N 1620 1220 1660 1220 {lab=s_2}
N 1620 1280 1660 1280 {lab=s_3}
N 1830 1200 1830 1300 {lab=s_3}
N 1870 1230 1870 1270 {lab=s}
N 1870 1170 1870 1100 {lab=vdd}
N 1870 1330 1870 1600 {lab=vss}
N 1130 1250 1130 1100 {lab=vdd}
N 1250 1250 1250 1600 {lab=vss}
N 1580 1250 1580 1100 {lab=vdd}
N 1700 1250 1700 1600 {lab=vss}
N 1190 1280 1190 1310 {lab=s_1}
N 1190 1310 1300 1310 {lab=s_1}
N 1300 1310 1300 1250 {lab=s_1}
N 1300 1250 1380 1250 {lab=s_1}
N 1420 1250 1500 1250 {lab=s_2}
N 1500 1250 1500 1190 {lab=s_2}
N 1500 1190 1640 1190 {lab=s_2}
N 1640 1190 1640 1220 {lab=s_2}
N 1640 1280 1640 1310 {lab=s_3}
N 1640 1310 1750 1310 {lab=s_3}
N 1750 1310 1750 1250 {lab=s_3}
N 1750 1250 1830 1250 {lab=s_3}
N 2120 1220 2160 1220 {lab=cb}
N 2120 1280 2160 1280 {lab=sb_1}
N 2330 1200 2330 1300 {lab=sb_1}
N 2370 1230 2370 1270 {lab=sb_2}
N 2370 1170 2370 1100 {lab=vdd}
N 2370 1330 2370 1600 {lab=vss}
N 2570 1220 2610 1220 {lab=sb_2}
N 2570 1280 2610 1280 {lab=sb_3}
N 2780 1200 2780 1300 {lab=sb_3}
N 2820 1230 2820 1270 {lab=sb}
N 2820 1170 2820 1100 {lab=vdd}
N 2820 1330 2820 1600 {lab=vss}
N 2080 1250 2080 1100 {lab=vdd}
N 2200 1250 2200 1600 {lab=vss}
N 2530 1250 2530 1100 {lab=vdd}
N 2650 1250 2650 1600 {lab=vss}
N 2140 1280 2140 1310 {lab=sb_1}
N 2140 1310 2250 1310 {lab=sb_1}
N 2250 1310 2250 1250 {lab=sb_1}
N 2250 1250 2330 1250 {lab=sb_1}
N 2370 1250 2450 1250 {lab=sb_2}
N 2450 1250 2450 1190 {lab=sb_2}
N 2450 1190 2590 1190 {lab=sb_2}
N 2590 1190 2590 1220 {lab=sb_2}
N 2590 1280 2590 1310 {lab=sb_3}
N 2590 1310 2700 1310 {lab=sb_3}
N 2700 1310 2700 1250 {lab=sb_3}
N 2700 1250 2780 1250 {lab=sb_3}
N 800 1050 1190 1050 {lab=c}
N 1190 1050 1190 1220 {lab=c}
N 1000 1020 2140 1020 {lab=cb}
N 2140 1020 2140 1220 {lab=cb}
N 1870 1250 1950 1250 {lab=s}
N 1950 1250 1950 1060 {lab=s}
N 1950 1060 3600 1060 {lab=s}
N 3600 1060 3600 560 {lab=s}
N 2820 1250 2900 1250 {lab=sb}
N 2900 1250 2900 1040 {lab=sb}
N 2900 1040 3570 1040 {lab=sb}
N 3570 1040 3570 590 {lab=sb}
N 3250 410 3250 1350 {lab=xbi}
N 3330 1170 3330 1350 {lab=xbi}
N 3250 1260 3330 1260 {lab=xbi}
N 3290 1140 3290 1100 {lab=vdd}
N 3290 1200 3310 1200 {lab=vdd}
N 3310 1200 3310 1100 {lab=vdd}
N 3290 1380 3290 1600 {lab=vss}
N 3290 1320 3310 1320 {lab=vss}
N 3310 1320 3310 1600 {lab=vss}
N 3370 1140 3370 1100 {lab=vdd}
N 3370 1200 3390 1200 {lab=vdd}
N 3390 1200 3390 1100 {lab=vdd}
N 3370 1380 3370 1600 {lab=vss}
N 3370 1320 3390 1320 {lab=vss}
N 3390 1320 3390 1600 {lab=vss}
N 3400 440 3400 1350 {lab=yi}
N 3480 1170 3480 1350 {lab=yi}
N 3400 1260 3480 1260 {lab=yi}
N 3440 1140 3440 1100 {lab=vdd}
N 3440 1200 3460 1200 {lab=vdd}
N 3460 1200 3460 1100 {lab=vdd}
N 3440 1380 3440 1600 {lab=vss}
N 3440 1320 3460 1320 {lab=vss}
N 3460 1320 3460 1600 {lab=vss}
N 3520 1140 3520 1100 {lab=vdd}
N 3520 1200 3540 1200 {lab=vdd}
N 3540 1200 3540 1100 {lab=vdd}
N 3520 1380 3520 1600 {lab=vss}
N 3520 1320 3540 1320 {lab=vss}
N 3540 1320 3540 1600 {lab=vss}
N 3550 470 3550 1350 {lab=ybi}
N 3630 1170 3630 1350 {lab=ybi}
N 3550 1260 3630 1260 {lab=ybi}
N 3590 1140 3590 1100 {lab=vdd}
N 3590 1200 3610 1200 {lab=vdd}
N 3610 1200 3610 1100 {lab=vdd}
N 3590 1380 3590 1600 {lab=vss}
N 3590 1320 3610 1320 {lab=vss}
N 3610 1320 3610 1600 {lab=vss}
N 3670 1140 3670 1100 {lab=vdd}
N 3670 1200 3690 1200 {lab=vdd}
N 3690 1200 3690 1100 {lab=vdd}
N 3670 1380 3670 1600 {lab=vss}
N 3670 1320 3690 1320 {lab=vss}
N 3690 1320 3690 1600 {lab=vss}
C {devices/iopin.sym} -500 -300 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -500 1600 0 1 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p_i lab=i}
C {devices/ipin.sym} -400 -210 0 0 {name=p_ib lab=ib}
C {devices/ipin.sym} -400 -180 0 0 {name=p_q lab=q}
C {devices/ipin.sym} -400 -150 0 0 {name=p_qb lab=qb}
C {devices/ipin.sym} -400 1260 0 0 {name=p_clk lab=clk}
C {devices/opin.sym} 5000 -80 0 0 {name=p_avp lab=avp}
C {devices/opin.sym} 5000 -50 0 0 {name=p_avn lab=avn}
C {sky130_fd_pr/nfet3_01v8.sym} 60 0 0 0 {name=Sxa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 160 0 0 0 {name=Sxb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 290 0 0 0 {name=Sya L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 390 0 0 0 {name=Syb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 520 0 0 0 {name=Sxba L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 620 0 0 0 {name=Sxbb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 750 0 0 0 {name=Syba L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 850 0 0 0 {name=Sybb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1050 -100 0 0 {name=K1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -100 0 1 {name=K2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1350 -100 0 0 {name=K3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -100 0 1 {name=K4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 -60 0 0 {name=Bxp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 40 0 0 {name=Bxn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1950 -60 0 0 {name=Bxbp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1950 40 0 0 {name=Bxbn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 -60 0 0 {name=Byp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 40 0 0 {name=Byn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2250 -60 0 0 {name=Bybp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2250 40 0 0 {name=Bybn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2460 650 0 0 {name=P1n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2540 650 0 1 {name=P1p L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2650 650 0 0 {name=P2n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2730 650 0 1 {name=P2p L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2840 650 0 0 {name=P3n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2920 650 0 1 {name=P3p L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3030 650 0 0 {name=P4n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3110 650 0 1 {name=P4p L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 3250 -60 0 0 {name=G0p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3250 40 0 0 {name=G0n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3450 -60 0 0 {name=G1p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3450 40 0 0 {name=G1n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3650 300 0 0 {name=O1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3730 300 0 1 {name=O1p L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3820 300 0 0 {name=O2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3900 300 0 1 {name=O2p L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3990 300 0 0 {name=O3n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4070 300 0 1 {name=O3p L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 4160 300 0 0 {name=O4n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4240 300 0 1 {name=O4p L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/res_high_po.sym} 4300 0 0 0 {name=R1 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4450 0 0 0 {name=R2 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4650 60 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 60 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1170 0 0 {name=F1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 40 1260 0 1 {name=F2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1350 0 0 {name=F3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 250 1170 0 0 {name=F4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 290 1260 0 1 {name=F5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 250 1350 0 0 {name=F6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1170 0 0 {name=F7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 540 1260 0 1 {name=F8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1350 0 0 {name=F9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 700 1200 0 0 {name=C1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1300 0 0 {name=C1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 900 1200 0 0 {name=C2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 900 1300 0 0 {name=C2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1150 1250 0 0 {name=Rs1n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1230 1250 0 1 {name=Rs1p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1200 0 0 {name=Rs2p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1300 0 0 {name=Rs2n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1250 0 0 {name=Rs3n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 1250 0 1 {name=Rs3p L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1850 1200 0 0 {name=Rs4p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1850 1300 0 0 {name=Rs4n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 1250 0 0 {name=Rsb1n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2180 1250 0 1 {name=Rsb1p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2350 1200 0 0 {name=Rsb2p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2350 1300 0 0 {name=Rsb2n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2550 1250 0 0 {name=Rsb3n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2630 1250 0 1 {name=Rsb3p L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 1200 0 0 {name=Rsb4p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 1300 0 0 {name=Rsb4n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3270 1170 0 0 {name=Dxbi1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 3350 1170 0 0 {name=Dxbi2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3270 1350 0 0 {name=Dxbi3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3350 1350 0 0 {name=Dxbi4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3420 1170 0 0 {name=Dyi1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 3500 1170 0 0 {name=Dyi2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3420 1350 0 0 {name=Dyi3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 1350 0 0 {name=Dyi4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3570 1170 0 0 {name=Dybi1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 3650 1170 0 0 {name=Dybi2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3570 1350 0 0 {name=Dybi3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3650 1350 0 0 {name=Dybi4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {devices/lab_wire.sym} 3780 400 0 0 {name=l_rp sig_type=std_logic lab=rp}
C {devices/lab_wire.sym} 4110 390 0 0 {name=l_rn sig_type=std_logic lab=rn}
T {2 um nfets: falling edges passed fast and closely} 40 320 0 0 0.2 0.2 {}
T {matched, the only devices outside the chop} 40 345 0 0 0.2 0.2 {}
T {0.84 um pfets lift the passed highs to vdd,} 1030 40 0 0 0.2 0.2 {}
T {weak so that a falling edge wins at once} 1030 65 0 0 0.2 0.2 {}
T {2/4 um buffers: sharp edges} 1780 110 0 0 0.2 0.2 {}
T {for the 125 ps xor pulses} 1780 135 0 0 0.2 0.2 {}
T {1.5/2.25 um pass-gate xor (m1) and xnor (m0), x and y in} 2440 915 0 0 0.2 0.2 {}
T {exchanged roles so that their input skews cancel} 2440 940 0 0 0.2 0.2 {}
T {2/4 um: drive the swap and the} 3330 470 0 0 0.2 0.2 {}
T {averaging resistor rail to rail} 3330 495 0 0 0.2 0.2 {}
T {1/1.5 um swap: rp carries xor(i, q) in both} 3620 430 0 0 0.2 0.2 {}
T {chop states, small since only a resistor follows} 3620 455 0 0 0.2 0.2 {}
T {res_high_po and 20x20 um mim: a time constant of tens} 4250 180 0 0 0.2 0.2 {}
T {of ns, so the averages ripple little over a 16 ns state} 4250 205 0 0 0.2 0.2 {}
T {tspc flop of 0.42 to 0.84 um, clocked by xi so that the toggles fall} -40 1640 0 0 0.2 0.2 {}
T {where xor(i, q) differs and their glitches cancel} -40 1665 0 0 0.2 0.2 {}
T {1/2 um: drive the eight mux gates} 660 1400 0 0 0.2 0.2 {}
T {copies of the mux, buffer, xor and output inverter sizes,} 1130 1400 0 0 0.2 0.2 {}
T {so that the swap turns when the xor outputs do} 1130 1425 0 0 0.2 0.2 {}
T {dummy loads equal to the flop clock on xi} 3250 1640 0 0 0.2 0.2 {}
