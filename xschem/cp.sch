v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -320 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -340 -240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -360 -280 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -380 -320 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -420 -400 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} 4820 -440 0 0 {name=p7 lab=vctrl}
C {devices/ipin.sym} -460 -480 0 0 {name=p8 lab=ibias_cp}
N 20 690 60 690 {lab=vdd}
N 60 690 60 3110 {lab=vdd}
N 20 720 68 720 {lab=vdd}
N 68 720 68 3110 {lab=vdd}
N 20 1050 76 1050 {lab=vdd}
N 76 1050 76 3110 {lab=vdd}
N 20 1080 84 1080 {lab=vdd}
N 84 1080 84 3110 {lab=vdd}
N 460 -30 500 -30 {lab=vdd}
N 500 -30 500 3110 {lab=vdd}
N 460 0 508 0 {lab=vdd}
N 508 0 508 3110 {lab=vdd}
N 460 360 516 360 {lab=vdd}
N 516 360 516 3110 {lab=vdd}
N 460 720 524 720 {lab=vdd}
N 524 720 524 3110 {lab=vdd}
N 1340 -30 1380 -30 {lab=vdd}
N 1380 -30 1380 3110 {lab=vdd}
N 1340 0 1388 0 {lab=vdd}
N 1388 0 1388 3110 {lab=vdd}
N 1340 360 1396 360 {lab=vdd}
N 1396 360 1396 3110 {lab=vdd}
N 1300 720 1260 720 {lab=vdd}
N 1260 720 1260 3110 {lab=vdd}
N 1780 1050 1820 1050 {lab=vdd}
N 1820 1050 1820 3110 {lab=vdd}
N 1780 1080 1828 1080 {lab=vdd}
N 1828 1080 1828 3110 {lab=vdd}
N 1780 1410 1836 1410 {lab=vdd}
N 1836 1410 1836 3110 {lab=vdd}
N 1780 1440 1844 1440 {lab=vdd}
N 1844 1440 1844 3110 {lab=vdd}
N 2220 0 2260 0 {lab=vdd}
N 2260 0 2260 3110 {lab=vdd}
N 2220 360 2268 360 {lab=vdd}
N 2268 360 2268 3110 {lab=vdd}
N 2220 690 2276 690 {lab=vdd}
N 2276 690 2276 3110 {lab=vdd}
N 2220 720 2284 720 {lab=vdd}
N 2284 720 2284 3110 {lab=vdd}
N 2660 1050 2700 1050 {lab=vdd}
N 2700 1050 2700 3110 {lab=vdd}
N 2660 1080 2708 1080 {lab=vdd}
N 2708 1080 2708 3110 {lab=vdd}
N 2660 1410 2716 1410 {lab=vdd}
N 2716 1410 2716 3110 {lab=vdd}
N 2660 1440 2724 1440 {lab=vdd}
N 2724 1440 2724 3110 {lab=vdd}
N 2660 1770 2732 1770 {lab=vdd}
N 2732 1770 2732 3110 {lab=vdd}
N 2660 1800 2740 1800 {lab=vdd}
N 2740 1800 2740 3110 {lab=vdd}
N 2660 2130 2748 2130 {lab=vdd}
N 2748 2130 2748 3110 {lab=vdd}
N 2660 2160 2756 2160 {lab=vdd}
N 2756 2160 2756 3110 {lab=vdd}
N 3100 0 3140 0 {lab=vdd}
N 3140 0 3140 3110 {lab=vdd}
N 3100 360 3148 360 {lab=vdd}
N 3148 360 3148 3110 {lab=vdd}
N 3100 690 3156 690 {lab=vdd}
N 3156 690 3156 3110 {lab=vdd}
N 3100 720 3164 720 {lab=vdd}
N 3164 720 3164 3110 {lab=vdd}
N 3100 2490 3172 2490 {lab=vdd}
N 3172 2490 3172 3110 {lab=vdd}
N 3100 2520 3180 2520 {lab=vdd}
N 3180 2520 3180 3110 {lab=vdd}
N 3100 2850 3188 2850 {lab=vdd}
N 3188 2850 3188 3110 {lab=vdd}
N 3100 2880 3196 2880 {lab=vdd}
N 3196 2880 3196 3110 {lab=vdd}
N 3540 690 3580 690 {lab=vdd}
N 3580 690 3580 3110 {lab=vdd}
N 3540 720 3588 720 {lab=vdd}
N 3588 720 3588 3110 {lab=vdd}
N 3540 2490 3596 2490 {lab=vdd}
N 3596 2490 3596 3110 {lab=vdd}
N 3540 2520 3604 2520 {lab=vdd}
N 3604 2520 3604 3110 {lab=vdd}
N 3980 330 4020 330 {lab=vdd}
N 4020 330 4020 3110 {lab=vdd}
N 3980 360 4028 360 {lab=vdd}
N 4028 360 4028 3110 {lab=vdd}
N -320 -200 -320 3110 {lab=vdd}
N -320 3110 4028 3110 {lab=vdd}
N 20 30 92 30 {lab=vss}
N 92 30 92 3130 {lab=vss}
N 20 0 100 0 {lab=vss}
N 100 0 100 3130 {lab=vss}
N 20 390 108 390 {lab=vss}
N 108 390 108 3130 {lab=vss}
N 20 360 116 360 {lab=vss}
N 116 360 116 3130 {lab=vss}
N 20 1470 124 1470 {lab=vss}
N 124 1470 124 3130 {lab=vss}
N 20 1440 132 1440 {lab=vss}
N 132 1440 132 3130 {lab=vss}
N 900 0 940 0 {lab=vss}
N 940 0 940 3130 {lab=vss}
N 900 360 948 360 {lab=vss}
N 948 360 948 3130 {lab=vss}
N 900 750 956 750 {lab=vss}
N 956 750 956 3130 {lab=vss}
N 900 720 964 720 {lab=vss}
N 964 720 964 3130 {lab=vss}
N 1300 360 1252 360 {lab=vss}
N 1252 360 1252 3130 {lab=vss}
N 1340 720 1404 720 {lab=vss}
N 1404 720 1404 3130 {lab=vss}
N 1340 1110 1412 1110 {lab=vss}
N 1412 1110 1412 3130 {lab=vss}
N 1340 1080 1420 1080 {lab=vss}
N 1420 1080 1420 3130 {lab=vss}
N 1780 0 1852 0 {lab=vss}
N 1852 0 1852 3130 {lab=vss}
N 1780 360 1860 360 {lab=vss}
N 1860 360 1860 3130 {lab=vss}
N 1780 750 1868 750 {lab=vss}
N 1868 750 1868 3130 {lab=vss}
N 1780 720 1876 720 {lab=vss}
N 1876 720 1876 3130 {lab=vss}
N 2220 1110 2292 1110 {lab=vss}
N 2292 1110 2292 3130 {lab=vss}
N 2220 1080 2300 1080 {lab=vss}
N 2300 1080 2300 3130 {lab=vss}
N 2220 1470 2308 1470 {lab=vss}
N 2308 1470 2308 3130 {lab=vss}
N 2220 1440 2316 1440 {lab=vss}
N 2316 1440 2316 3130 {lab=vss}
N 2660 0 2764 0 {lab=vss}
N 2764 0 2764 3130 {lab=vss}
N 2660 360 2772 360 {lab=vss}
N 2772 360 2772 3130 {lab=vss}
N 2660 750 2780 750 {lab=vss}
N 2780 750 2780 3130 {lab=vss}
N 2660 720 2788 720 {lab=vss}
N 2788 720 2788 3130 {lab=vss}
N 2660 2550 2796 2550 {lab=vss}
N 2796 2550 2796 3130 {lab=vss}
N 2660 2520 2804 2520 {lab=vss}
N 2804 2520 2804 3130 {lab=vss}
N 2660 2910 2812 2910 {lab=vss}
N 2812 2910 2812 3130 {lab=vss}
N 2660 2880 2820 2880 {lab=vss}
N 2820 2880 2820 3130 {lab=vss}
N 3100 1110 3204 1110 {lab=vss}
N 3204 1110 3204 3130 {lab=vss}
N 3100 1080 3212 1080 {lab=vss}
N 3212 1080 3212 3130 {lab=vss}
N 3100 1470 3220 1470 {lab=vss}
N 3220 1470 3220 3130 {lab=vss}
N 3100 1440 3228 1440 {lab=vss}
N 3228 1440 3228 3130 {lab=vss}
N 3100 1830 3236 1830 {lab=vss}
N 3236 1830 3236 3130 {lab=vss}
N 3100 1800 3244 1800 {lab=vss}
N 3244 1800 3244 3130 {lab=vss}
N 3100 2190 3252 2190 {lab=vss}
N 3252 2190 3252 3130 {lab=vss}
N 3100 2160 3260 2160 {lab=vss}
N 3260 2160 3260 3130 {lab=vss}
N 3540 0 3612 0 {lab=vss}
N 3612 0 3612 3130 {lab=vss}
N 3540 1080 3620 1080 {lab=vss}
N 3620 1080 3620 3130 {lab=vss}
N 3540 1470 3628 1470 {lab=vss}
N 3628 1470 3628 3130 {lab=vss}
N 3540 1440 3636 1440 {lab=vss}
N 3636 1440 3636 3130 {lab=vss}
N 3540 1830 3644 1830 {lab=vss}
N 3644 1830 3644 3130 {lab=vss}
N 3540 1800 3652 1800 {lab=vss}
N 3652 1800 3652 3130 {lab=vss}
N 3980 30 4036 30 {lab=vss}
N 4036 30 4036 3130 {lab=vss}
N 3980 0 4044 0 {lab=vss}
N 4044 0 4044 3130 {lab=vss}
N 3960 750 4000 750 {lab=vss}
N 4000 750 4000 3130 {lab=vss}
N 3940 1440 3900 1440 {lab=vss}
N 3900 1440 3900 3130 {lab=vss}
N 3940 2160 3892 2160 {lab=vss}
N 3892 2160 3892 3130 {lab=vss}
N 4400 30 4440 30 {lab=vss}
N 4440 30 4440 3130 {lab=vss}
N 4400 390 4448 390 {lab=vss}
N 4448 390 4448 3130 {lab=vss}
N 4400 750 4456 750 {lab=vss}
N 4456 750 4456 3130 {lab=vss}
N 4400 1110 4464 1110 {lab=vss}
N 4464 1110 4464 3130 {lab=vss}
N 4400 1470 4472 1470 {lab=vss}
N 4472 1470 4472 3130 {lab=vss}
N 4400 1830 4480 1830 {lab=vss}
N 4480 1830 4480 3130 {lab=vss}
N 4400 2190 4488 2190 {lab=vss}
N 4488 2190 4488 3130 {lab=vss}
N 4400 2550 4496 2550 {lab=vss}
N 4496 2550 4496 3130 {lab=vss}
N -340 -240 -340 3130 {lab=vss}
N -340 3130 4496 3130 {lab=vss}
N 20 -30 140 -30 {lab=ibias_cp}
N 140 -30 140 3150 {lab=ibias_cp}
N -20 0 -60 0 {lab=ibias_cp}
N -60 0 -60 3150 {lab=ibias_cp}
N -20 360 -68 360 {lab=ibias_cp}
N -68 360 -68 3150 {lab=ibias_cp}
N -460 -480 -460 3150 {lab=ibias_cp}
N -460 3150 140 3150 {lab=ibias_cp}
N 20 330 148 330 {lab=ptail}
N 148 330 148 3170 {lab=ptail}
N 20 750 156 750 {lab=ptail}
N 156 750 156 3170 {lab=ptail}
N -20 720 -76 720 {lab=ptail}
N -76 720 -76 3170 {lab=ptail}
N -20 1080 -84 1080 {lab=ptail}
N -84 1080 -84 3170 {lab=ptail}
N 2180 720 2140 720 {lab=ptail}
N 2140 720 2140 3170 {lab=ptail}
N 3060 720 3020 720 {lab=ptail}
N 3020 720 3020 3170 {lab=ptail}
N 3500 720 3460 720 {lab=ptail}
N 3460 720 3460 3170 {lab=ptail}
N -84 3170 3460 3170 {lab=ptail}
N 20 1110 164 1110 {lab=ngate}
N 164 1110 164 3190 {lab=ngate}
N 20 1410 172 1410 {lab=ngate}
N 172 1410 172 3190 {lab=ngate}
N -20 1440 -92 1440 {lab=ngate}
N -92 1440 -92 3190 {lab=ngate}
N 860 720 820 720 {lab=ngate}
N 820 720 820 3190 {lab=ngate}
N 1300 1080 1244 1080 {lab=ngate}
N 1244 1080 1244 3190 {lab=ngate}
N 1740 720 1700 720 {lab=ngate}
N 1700 720 1700 3190 {lab=ngate}
N 2620 720 2580 720 {lab=ngate}
N 2580 720 2580 3190 {lab=ngate}
N 3500 1800 3452 1800 {lab=ngate}
N 3452 1800 3452 3190 {lab=ngate}
N 4400 1410 4504 1410 {lab=ngate}
N 4504 1410 4504 3190 {lab=ngate}
N -92 3190 4504 3190 {lab=ngate}
N 420 0 380 0 {lab=pgate}
N 380 0 380 3210 {lab=pgate}
N 1300 0 1236 0 {lab=pgate}
N 1236 0 1236 3210 {lab=pgate}
N 1780 330 1884 330 {lab=pgate}
N 1884 330 1884 3210 {lab=pgate}
N 1780 1470 1892 1470 {lab=pgate}
N 1892 1470 1892 3210 {lab=pgate}
N 2220 390 2324 390 {lab=pgate}
N 2324 390 2324 3210 {lab=pgate}
N 2220 1410 2332 1410 {lab=pgate}
N 2332 1410 2332 3210 {lab=pgate}
N 2200 1770 2240 1770 {lab=pgate}
N 2240 1770 2240 3210 {lab=pgate}
N 4400 1050 4512 1050 {lab=pgate}
N 4512 1050 4512 3210 {lab=pgate}
N 380 3210 4512 3210 {lab=pgate}
N 460 30 532 30 {lab=source}
N 532 30 532 3230 {lab=source}
N 460 330 540 330 {lab=source}
N 540 330 540 3230 {lab=source}
N 460 690 548 690 {lab=source}
N 548 690 548 3230 {lab=source}
N 4400 -30 4520 -30 {lab=source}
N 4520 -30 4520 3230 {lab=source}
N 532 3230 4520 3230 {lab=source}
N 900 30 972 30 {lab=sink}
N 972 30 972 3250 {lab=sink}
N 900 390 980 390 {lab=sink}
N 980 390 980 3250 {lab=sink}
N 900 690 988 690 {lab=sink}
N 988 690 988 3250 {lab=sink}
N 4400 330 4528 330 {lab=sink}
N 4528 330 4528 3250 {lab=sink}
N 972 3250 4528 3250 {lab=sink}
N 420 720 372 720 {lab=up}
N 372 720 372 3270 {lab=up}
N -360 -280 -360 3270 {lab=up}
N -360 3270 372 3270 {lab=up}
N 420 360 364 360 {lab=upb}
N 364 360 364 3290 {lab=upb}
N -380 -320 -380 3290 {lab=upb}
N -380 3290 364 3290 {lab=upb}
N 860 0 812 0 {lab=dn}
N 812 0 812 3310 {lab=dn}
N -400 -360 -400 3310 {lab=dn}
N -400 3310 812 3310 {lab=dn}
N 860 360 804 360 {lab=dnb}
N 804 360 804 3330 {lab=dnb}
N -420 -400 -420 3330 {lab=dnb}
N -420 3330 804 3330 {lab=dnb}
N 460 390 556 390 {lab=vctrl}
N 556 390 556 3350 {lab=vctrl}
N 900 -30 996 -30 {lab=vctrl}
N 996 -30 996 3350 {lab=vctrl}
N 1740 360 1692 360 {lab=vctrl}
N 1692 360 1692 3350 {lab=vctrl}
N 2180 360 2132 360 {lab=vctrl}
N 2132 360 2132 3350 {lab=vctrl}
N 2620 360 2572 360 {lab=vctrl}
N 2572 360 2572 3350 {lab=vctrl}
N 3060 360 3012 360 {lab=vctrl}
N 3012 360 3012 3350 {lab=vctrl}
N 4400 1770 4536 1770 {lab=vctrl}
N 4536 1770 4536 3350 {lab=vctrl}
N 4820 -440 4820 3350 {lab=vctrl}
N 556 3350 4820 3350 {lab=vctrl}
N 460 750 564 750 {lab=vbuf}
N 564 750 564 3370 {lab=vbuf}
N 900 330 1004 330 {lab=vbuf}
N 1004 330 1004 3370 {lab=vbuf}
N 2620 0 2564 0 {lab=vbuf}
N 2564 0 2564 3370 {lab=vbuf}
N 3060 0 3004 0 {lab=vbuf}
N 3004 0 3004 3370 {lab=vbuf}
N 3980 -30 4052 -30 {lab=vbuf}
N 4052 -30 4052 3370 {lab=vbuf}
N 3980 390 4060 390 {lab=vbuf}
N 4060 390 4060 3370 {lab=vbuf}
N 3960 690 4008 690 {lab=vbuf}
N 4008 690 4008 3370 {lab=vbuf}
N 3960 1110 4016 1110 {lab=vbuf}
N 4016 1110 4016 3370 {lab=vbuf}
N 3960 1830 4024 1830 {lab=vbuf}
N 4024 1830 4024 3370 {lab=vbuf}
N 4400 690 4544 690 {lab=vbuf}
N 4544 690 4544 3370 {lab=vbuf}
N 564 3370 4544 3370 {lab=vbuf}
N 1340 390 1428 390 {lab=replica}
N 1428 390 1428 3390 {lab=replica}
N 1340 690 1436 690 {lab=replica}
N 1436 690 1436 3390 {lab=replica}
N 1740 0 1684 0 {lab=replica}
N 1684 0 1684 3390 {lab=replica}
N 2180 0 2124 0 {lab=replica}
N 2124 0 2124 3390 {lab=replica}
N 2200 1830 2248 1830 {lab=replica}
N 2248 1830 2248 3390 {lab=replica}
N 1428 3390 2248 3390 {lab=replica}
N 1340 30 1444 30 {lab=replica_source}
N 1444 30 1444 3410 {lab=replica_source}
N 1340 330 1452 330 {lab=replica_source}
N 1452 330 1452 3410 {lab=replica_source}
N 1444 3410 1452 3410 {lab=replica_source}
N 1340 750 1460 750 {lab=replica_sink}
N 1460 750 1460 3430 {lab=replica_sink}
N 1340 1050 1468 1050 {lab=replica_sink}
N 1468 1050 1468 3430 {lab=replica_sink}
N 1460 3430 1468 3430 {lab=replica_sink}
N 1780 -30 1900 -30 {lab=match_nload}
N 1900 -30 1900 3450 {lab=match_nload}
N 1780 1110 1908 1110 {lab=match_nload}
N 1908 1110 1908 3450 {lab=match_nload}
N 1740 1080 1676 1080 {lab=match_nload}
N 1676 1080 1676 3450 {lab=match_nload}
N 1740 1440 1668 1440 {lab=match_nload}
N 1668 1440 1668 3450 {lab=match_nload}
N 1668 3450 1908 3450 {lab=match_nload}
N 1780 30 1916 30 {lab=match_ntail}
N 1916 30 1916 3470 {lab=match_ntail}
N 1780 390 1924 390 {lab=match_ntail}
N 1924 390 1924 3470 {lab=match_ntail}
N 1780 690 1932 690 {lab=match_ntail}
N 1932 690 1932 3470 {lab=match_ntail}
N 1916 3470 1932 3470 {lab=match_ntail}
N 2220 30 2340 30 {lab=match_pload}
N 2340 30 2340 3490 {lab=match_pload}
N 2220 1050 2348 1050 {lab=match_pload}
N 2348 1050 2348 3490 {lab=match_pload}
N 2180 1080 2116 1080 {lab=match_pload}
N 2116 1080 2116 3490 {lab=match_pload}
N 2180 1440 2108 1440 {lab=match_pload}
N 2108 1440 2108 3490 {lab=match_pload}
N 2108 3490 2348 3490 {lab=match_pload}
N 2220 -30 2356 -30 {lab=match_ptail}
N 2356 -30 2356 3510 {lab=match_ptail}
N 2220 330 2364 330 {lab=match_ptail}
N 2364 330 2364 3510 {lab=match_ptail}
N 2220 750 2372 750 {lab=match_ptail}
N 2372 750 2372 3510 {lab=match_ptail}
N 2356 3510 2372 3510 {lab=match_ptail}
N 2660 30 2828 30 {lab=ntail}
N 2828 30 2828 3530 {lab=ntail}
N 2660 390 2836 390 {lab=ntail}
N 2836 390 2836 3530 {lab=ntail}
N 2660 690 2844 690 {lab=ntail}
N 2844 690 2844 3530 {lab=ntail}
N 2828 3530 2844 3530 {lab=ntail}
N 2660 -30 2852 -30 {lab=na}
N 2852 -30 2852 3550 {lab=na}
N 2660 1110 2860 1110 {lab=na}
N 2860 1110 2860 3550 {lab=na}
N 2620 1080 2556 1080 {lab=na}
N 2556 1080 2556 3550 {lab=na}
N 2620 1440 2548 1440 {lab=na}
N 2548 1440 2548 3550 {lab=na}
N 2548 3550 2860 3550 {lab=na}
N 2660 330 2868 330 {lab=nb}
N 2868 330 2868 3570 {lab=nb}
N 2660 1830 2876 1830 {lab=nb}
N 2876 1830 2876 3570 {lab=nb}
N 2620 1800 2540 1800 {lab=nb}
N 2540 1800 2540 3570 {lab=nb}
N 2620 2160 2532 2160 {lab=nb}
N 2532 2160 2532 3570 {lab=nb}
N 2532 3570 2876 3570 {lab=nb}
N 2660 2190 2884 2190 {lab=nfold}
N 2884 2190 2884 3590 {lab=nfold}
N 2660 2490 2892 2490 {lab=nfold}
N 2892 2490 2892 3590 {lab=nfold}
N 2620 2520 2524 2520 {lab=nfold}
N 2524 2520 2524 3590 {lab=nfold}
N 2620 2880 2516 2880 {lab=nfold}
N 2516 2880 2516 3590 {lab=nfold}
N 2516 3590 2892 3590 {lab=nfold}
N 3100 -30 3268 -30 {lab=ptail2}
N 3268 -30 3268 3610 {lab=ptail2}
N 3100 330 3276 330 {lab=ptail2}
N 3276 330 3276 3610 {lab=ptail2}
N 3100 750 3284 750 {lab=ptail2}
N 3284 750 3284 3610 {lab=ptail2}
N 3268 3610 3284 3610 {lab=ptail2}
N 3100 30 3292 30 {lab=pc}
N 3292 30 3292 3630 {lab=pc}
N 3100 1050 3300 1050 {lab=pc}
N 3300 1050 3300 3630 {lab=pc}
N 3060 1080 2996 1080 {lab=pc}
N 2996 1080 2996 3630 {lab=pc}
N 3060 1440 2988 1440 {lab=pc}
N 2988 1440 2988 3630 {lab=pc}
N 2988 3630 3300 3630 {lab=pc}
N 3100 390 3308 390 {lab=pd}
N 3308 390 3308 3650 {lab=pd}
N 3100 1770 3316 1770 {lab=pd}
N 3316 1770 3316 3650 {lab=pd}
N 3060 1800 2980 1800 {lab=pd}
N 2980 1800 2980 3650 {lab=pd}
N 3060 2160 2972 2160 {lab=pd}
N 2972 2160 2972 3650 {lab=pd}
N 2972 3650 3316 3650 {lab=pd}
N 3100 2130 3324 2130 {lab=pfold}
N 3324 2130 3324 3670 {lab=pfold}
N 3100 2550 3332 2550 {lab=pfold}
N 3332 2550 3332 3670 {lab=pfold}
N 3060 2520 2964 2520 {lab=pfold}
N 2964 2520 2964 3670 {lab=pfold}
N 3060 2880 2956 2880 {lab=pfold}
N 2956 2880 2956 3670 {lab=pfold}
N 2956 3670 3332 3670 {lab=pfold}
N 2660 2850 2900 2850 {lab=xgate}
N 2900 2850 2900 3690 {lab=xgate}
N 3100 1410 3340 1410 {lab=xgate}
N 3340 1410 3340 3690 {lab=xgate}
N 3540 30 3660 30 {lab=xgate}
N 3660 30 3660 3690 {lab=xgate}
N 3540 390 3668 390 {lab=xgate}
N 3668 390 3668 3690 {lab=xgate}
N 3940 0 3884 0 {lab=xgate}
N 3884 0 3884 3690 {lab=xgate}
N 3960 1470 4032 1470 {lab=xgate}
N 4032 1470 4032 3690 {lab=xgate}
N 4400 2130 4552 2130 {lab=xgate}
N 4552 2130 4552 3690 {lab=xgate}
N 2900 3690 4552 3690 {lab=xgate}
N 2660 1470 2908 1470 {lab=ygate}
N 2908 1470 2908 3710 {lab=ygate}
N 3100 2910 3348 2910 {lab=ygate}
N 3348 2910 3348 3710 {lab=ygate}
N 3540 -30 3676 -30 {lab=ygate}
N 3676 -30 3676 3710 {lab=ygate}
N 3540 330 3684 330 {lab=ygate}
N 3684 330 3684 3710 {lab=ygate}
N 3540 360 3692 360 {lab=ygate}
N 3692 360 3692 3710 {lab=ygate}
N 3940 360 3876 360 {lab=ygate}
N 3876 360 3876 3710 {lab=ygate}
N 3960 2190 4040 2190 {lab=ygate}
N 4040 2190 4040 3710 {lab=ygate}
N 4400 2490 4560 2490 {lab=ygate}
N 4560 2490 4560 3710 {lab=ygate}
N 2908 3710 4560 3710 {lab=ygate}
N 3500 0 3444 0 {lab=nfloat}
N 3444 0 3444 3730 {lab=nfloat}
N 3540 750 3700 750 {lab=nfloat}
N 3700 750 3700 3730 {lab=nfloat}
N 3540 1050 3708 1050 {lab=nfloat}
N 3708 1050 3708 3730 {lab=nfloat}
N 3500 1080 3436 1080 {lab=nfloat}
N 3436 1080 3436 3730 {lab=nfloat}
N 3436 3730 3708 3730 {lab=nfloat}
N 3500 360 3428 360 {lab=pfloat}
N 3428 360 3428 3750 {lab=pfloat}
N 3540 1770 3716 1770 {lab=pfloat}
N 3716 1770 3716 3750 {lab=pfloat}
N 3540 2190 3724 2190 {lab=pfloat}
N 3724 2190 3724 3750 {lab=pfloat}
N 3500 2160 3420 2160 {lab=pfloat}
N 3420 2160 3420 3750 {lab=pfloat}
N 3420 3750 3724 3750 {lab=pfloat}
N 3540 1110 3732 1110 {lab=nstack}
N 3732 1110 3732 3770 {lab=nstack}
N 3540 1410 3740 1410 {lab=nstack}
N 3740 1410 3740 3770 {lab=nstack}
N 3500 1440 3412 1440 {lab=nstack}
N 3412 1440 3412 3770 {lab=nstack}
N 3412 3770 3740 3770 {lab=nstack}
N 3540 2130 3748 2130 {lab=pstack}
N 3748 2130 3748 3790 {lab=pstack}
N 3540 2160 3756 2160 {lab=pstack}
N 3756 2160 3756 3790 {lab=pstack}
N 3540 2550 3764 2550 {lab=pstack}
N 3764 2550 3764 3790 {lab=pstack}
N 3500 2520 3404 2520 {lab=pstack}
N 3404 2520 3404 3790 {lab=pstack}
N 3404 3790 3764 3790 {lab=pstack}
N 3960 1050 4048 1050 {lab=xzero}
N 4048 1050 4048 3810 {lab=xzero}
N 3960 1410 4056 1410 {lab=xzero}
N 4056 1410 4056 3810 {lab=xzero}
N 4048 3810 4056 3810 {lab=xzero}
N 3960 1770 4064 1770 {lab=yzero}
N 4064 1770 4064 3830 {lab=yzero}
N 3960 2130 4072 2130 {lab=yzero}
N 4072 2130 4072 3830 {lab=yzero}
N 4064 3830 4072 3830 {lab=yzero}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M3 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M4 L=1 W=4.33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M5 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M6 L=0.5 W=30 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 360 0 0 {name=M7 L=0.15 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 720 0 0 {name=M8 L=0.15 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M9 L=0.15 W=0.6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 360 0 0 {name=M10 L=0.15 W=0.6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 720 0 0 {name=M11 L=1 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=M12 L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 360 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 720 0 0 {name=M14 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1080 0 0 {name=M15 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 360 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 720 0 0 {name=M18 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1080 0 0 {name=M19 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1440 0 0 {name=M20 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M21 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 360 0 0 {name=M22 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 720 0 0 {name=M23 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1080 0 0 {name=M24 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1440 0 0 {name=M25 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1800 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 0 0 0 {name=M26 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 360 0 0 {name=M27 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 720 0 0 {name=M28 L=1 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 1080 0 0 {name=M29 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 1440 0 0 {name=M30 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 1800 0 0 {name=M31 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 2160 0 0 {name=M32 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 2520 0 0 {name=M33 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 2880 0 0 {name=M34 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 0 0 0 {name=M35 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 360 0 0 {name=M36 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3080 720 0 0 {name=M37 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3080 1080 0 0 {name=M38 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3080 1440 0 0 {name=M39 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3080 1800 0 0 {name=M40 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3080 2160 0 0 {name=M41 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 2520 0 0 {name=M42 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 2880 0 0 {name=M43 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 0 0 0 {name=M44 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 360 0 0 {name=M45 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3520 720 0 0 {name=M46 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 1080 0 0 {name=M47 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 1440 0 0 {name=M48 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1800 0 0 {name=M49 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 2160 0 0 {name=M50 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 2520 0 0 {name=M51 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3960 0 0 0 {name=M52 L=0.5 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3960 360 0 0 {name=M53 L=0.5 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 720 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 1080 0 0 {name=C3 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3960 1440 0 0 {name=R1 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 1800 0 0 {name=C4 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3960 2160 0 0 {name=R2 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/capa.sym} 4400 0 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 4400 360 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 4400 720 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 4400 1080 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 4400 1440 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 4400 1800 0 0 {name=Cw6 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 4400 2160 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 4400 2520 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {termination of ibias_cp} 40 40 0 0 0.2 0.2 {}
T {unit copy, 50 uA} 40 400 0 0 0.2 0.2 {}
T {pmos diode, two units of 25 uA} 40 760 0 0 0.2 0.2 {}
T {one unit, 25 uA,
trimmed for Icp at tt} 40 1120 0 0 0.2 0.2 {}
T {low-overdrive sink unit
for 0.4 V headroom} 40 1480 0 0 0.2 0.2 {}
T {eight units, wide for
0.25 V headroom at 1.4 V} 480 40 0 0 0.2 0.2 {}
T {up switch, eight units} 480 400 0 0 0.2 0.2 {}
T {idle switch, as the up switch} 480 760 0 0 0.2 0.2 {}
T {down switch, eight units} 920 40 0 0 0.2 0.2 {}
T {idle switch, as the down switch} 920 400 0 0 0.2 0.2 {}
T {eight sink units, 200 uA} 920 760 0 0 0.2 0.2 {}
T {replica, one unit of the source} 1360 40 0 0 0.2 0.2 {}
T {replica of a closed up switch} 1360 400 0 0 0.2 0.2 {}
T {replica of a closed down switch} 1360 760 0 0 0.2 0.2 {}
T {replica, one sink unit} 1360 1120 0 0 0.2 0.2 {}
T {12.5 uA a side, nmos pair
for the upper range} 1800 40 0 0 0.2 0.2 {}
T {nmos pair} 1800 400 0 0 0.2 0.2 {}
T {tail, half a sink unit} 1800 760 0 0 0.2 0.2 {}
T {mirror load, L=1 against
the pgate swing} 1800 1120 0 0 0.2 0.2 {}
T {mirror load} 1800 1480 0 0 0.2 0.2 {}
T {low-vt pmos pair overlaps
the nmos pair at mid-range} 2240 40 0 0 0.2 0.2 {}
T {pmos pair} 2240 400 0 0 0.2 0.2 {}
T {tail, half a pmos unit} 2240 760 0 0 0.2 0.2 {}
T {mirror load} 2240 1120 0 0 0.2 0.2 {}
T {mirror load} 2240 1480 0 0 0.2 0.2 {}
T {1 pF miller, replica loop
near 10 MHz} 2240 1840 0 0 0.2 0.2 {}
T {8/0.5 nmos pair, carries
the range above 0.8 V} 2680 40 0 0 0.2 0.2 {}
T {nmos pair} 2680 400 0 0 0.2 0.2 {}
T {tail, two sink units, 50 uA} 2680 760 0 0 0.2 0.2 {}
T {low-vt 8/2 diodes and mirrors:
low vsg keeps the pair drains
high at vctrl 1.4 V} 2680 1120 0 0 0.2 0.2 {}
T {a side into ygate} 2680 1480 0 0 0.2 0.2 {}
T {diode} 2680 1840 0 0 0.2 0.2 {}
T {b side folded} 2680 2200 0 0 0.2 0.2 {}
T {fold diode} 2680 2560 0 0 0.2 0.2 {}
T {b side out of xgate} 2680 2920 0 0 0.2 0.2 {}
T {8/0.5 low-vt pmos pair,
carries the range below 0.8 V} 3120 40 0 0 0.2 0.2 {}
T {pmos pair} 3120 400 0 0 0.2 0.2 {}
T {tail, two pmos units, 50 uA} 3120 760 0 0 0.2 0.2 {}
T {low-vt 8/2 diodes and mirrors:
low vgs keeps the pair drains
low at vctrl 0.4 V} 3120 1120 0 0 0.2 0.2 {}
T {c side out of xgate} 3120 1480 0 0 0.2 0.2 {}
T {diode} 3120 1840 0 0 0.2 0.2 {}
T {d side folded} 3120 2200 0 0 0.2 0.2 {}
T {fold diode} 3120 2560 0 0 0.2 0.2 {}
T {d side into ygate} 3120 2920 0 0 0.2 0.2 {}
T {floating nmos, as M47} 3560 40 0 0 0.2 0.2 {}
T {floating pmos, as M50; body on
its source, so that the stack
fits in 1.71 V} 3560 400 0 0 0.2 0.2 {}
T {one pmos unit, 25 uA} 3560 760 0 0 0.2 0.2 {}
T {stack: M48 and M47 set
the nmos output at twice M48} 3560 1120 0 0 0.2 0.2 {}
T {half the nmos output} 3560 1480 0 0 0.2 0.2 {}
T {one sink unit, 25 uA} 3560 1840 0 0 0.2 0.2 {}
T {stack: M51 and M50 set
the pmos output at twice M51} 3560 2200 0 0 0.2 0.2 {}
T {half the pmos output} 3560 2560 0 0 0.2 0.2 {}
T {sinks 200 uA and more;
50 uA idle at tt} 4000 40 0 0 0.2 0.2 {}
T {sources 200 uA and more; narrow,
so ygate sits near the mirror
diodes and their currents match} 4000 400 0 0 0.2 0.2 {}
T {2 pF holds vbuf through a pulse} 4000 760 0 0 0.2 0.2 {}
T {1.6 pF miller: 53 degrees
or more at every corner} 4000 1120 0 0 0.2 0.2 {}
T {about 1.5 kOhm against
the miller zero} 4000 1480 0 0 0.2 0.2 {}
T {1.6 pF miller} 4000 1840 0 0 0.2 0.2 {}
T {about 1.5 kOhm} 4000 2200 0 0 0.2 0.2 {}
T {wire estimate} 4440 40 0 0 0.2 0.2 {}
T {wire estimate} 4440 400 0 0 0.2 0.2 {}
T {wire estimate} 4440 760 0 0 0.2 0.2 {}
T {wire estimate} 4440 1120 0 0 0.2 0.2 {}
T {wire estimate} 4440 1480 0 0 0.2 0.2 {}
T {wire estimate} 4440 1840 0 0 0.2 0.2 {}
T {wire estimate} 4440 2200 0 0 0.2 0.2 {}
T {wire estimate} 4440 2560 0 0 0.2 0.2 {}
