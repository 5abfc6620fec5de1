v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -320 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -340 -240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -360 -280 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -380 -320 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=rst}
C {devices/opin.sym} 3040 -400 0 1 {name=p6 lab=up}
C {devices/opin.sym} 3060 -440 0 1 {name=p7 lab=upb}
C {devices/opin.sym} 3080 -480 0 1 {name=p8 lab=dn}
C {devices/opin.sym} 3100 -520 0 1 {name=p9 lab=dnb}
N 20 -30 60 -30 {lab=vdd}
N 60 -30 60 3470 {lab=vdd}
N 20 0 68 0 {lab=vdd}
N 68 0 68 3470 {lab=vdd}
N 20 360 76 360 {lab=vdd}
N 76 360 76 3470 {lab=vdd}
N 20 1050 84 1050 {lab=vdd}
N 84 1050 84 3470 {lab=vdd}
N 20 1080 92 1080 {lab=vdd}
N 92 1080 92 3470 {lab=vdd}
N 20 2130 100 2130 {lab=vdd}
N 100 2130 100 3470 {lab=vdd}
N 20 2160 108 2160 {lab=vdd}
N 108 2160 108 3470 {lab=vdd}
N 20 2850 116 2850 {lab=vdd}
N 116 2850 116 3470 {lab=vdd}
N 20 2880 124 2880 {lab=vdd}
N 124 2880 124 3470 {lab=vdd}
N 460 -30 500 -30 {lab=vdd}
N 500 -30 500 3470 {lab=vdd}
N 460 0 508 0 {lab=vdd}
N 508 0 508 3470 {lab=vdd}
N 460 360 516 360 {lab=vdd}
N 516 360 516 3470 {lab=vdd}
N 460 1050 524 1050 {lab=vdd}
N 524 1050 524 3470 {lab=vdd}
N 460 1080 532 1080 {lab=vdd}
N 532 1080 532 3470 {lab=vdd}
N 460 2130 540 2130 {lab=vdd}
N 540 2130 540 3470 {lab=vdd}
N 460 2160 548 2160 {lab=vdd}
N 548 2160 548 3470 {lab=vdd}
N 460 2850 556 2850 {lab=vdd}
N 556 2850 556 3470 {lab=vdd}
N 460 2880 564 2880 {lab=vdd}
N 564 2880 564 3470 {lab=vdd}
N 900 -30 940 -30 {lab=vdd}
N 940 -30 940 3470 {lab=vdd}
N 900 0 948 0 {lab=vdd}
N 948 0 948 3470 {lab=vdd}
N 900 330 956 330 {lab=vdd}
N 956 330 956 3470 {lab=vdd}
N 900 360 964 360 {lab=vdd}
N 964 360 964 3470 {lab=vdd}
N 900 1410 972 1410 {lab=vdd}
N 972 1410 972 3470 {lab=vdd}
N 900 1440 980 1440 {lab=vdd}
N 980 1440 980 3470 {lab=vdd}
N 900 2130 988 2130 {lab=vdd}
N 988 2130 988 3470 {lab=vdd}
N 900 2160 996 2160 {lab=vdd}
N 996 2160 996 3470 {lab=vdd}
N 1340 -30 1380 -30 {lab=vdd}
N 1380 -30 1380 3470 {lab=vdd}
N 1340 0 1388 0 {lab=vdd}
N 1388 0 1388 3470 {lab=vdd}
N 1340 690 1396 690 {lab=vdd}
N 1396 690 1396 3470 {lab=vdd}
N 1340 720 1404 720 {lab=vdd}
N 1404 720 1404 3470 {lab=vdd}
N 1340 1050 1412 1050 {lab=vdd}
N 1412 1050 1412 3470 {lab=vdd}
N 1340 1080 1420 1080 {lab=vdd}
N 1420 1080 1420 3470 {lab=vdd}
N 1780 -30 1820 -30 {lab=vdd}
N 1820 -30 1820 3470 {lab=vdd}
N 1780 0 1828 0 {lab=vdd}
N 1828 0 1828 3470 {lab=vdd}
N 1780 690 1836 690 {lab=vdd}
N 1836 690 1836 3470 {lab=vdd}
N 1780 720 1844 720 {lab=vdd}
N 1844 720 1844 3470 {lab=vdd}
N 1740 1440 1700 1440 {lab=vdd}
N 1700 1440 1700 3470 {lab=vdd}
N 1780 1800 1852 1800 {lab=vdd}
N 1852 1800 1852 3470 {lab=vdd}
N 1780 2130 1860 2130 {lab=vdd}
N 1860 2130 1860 3470 {lab=vdd}
N 1780 2160 1868 2160 {lab=vdd}
N 1868 2160 1868 3470 {lab=vdd}
N 2220 -30 2260 -30 {lab=vdd}
N 2260 -30 2260 3470 {lab=vdd}
N 2220 0 2268 0 {lab=vdd}
N 2268 0 2268 3470 {lab=vdd}
N 2220 690 2276 690 {lab=vdd}
N 2276 690 2276 3470 {lab=vdd}
N 2220 720 2284 720 {lab=vdd}
N 2284 720 2284 3470 {lab=vdd}
N 2180 1440 2140 1440 {lab=vdd}
N 2140 1440 2140 3470 {lab=vdd}
N 2220 1800 2292 1800 {lab=vdd}
N 2292 1800 2292 3470 {lab=vdd}
N 2220 2130 2300 2130 {lab=vdd}
N 2300 2130 2300 3470 {lab=vdd}
N 2220 2160 2308 2160 {lab=vdd}
N 2308 2160 2308 3470 {lab=vdd}
N -320 -200 -320 3470 {lab=vdd}
N -320 3470 2308 3470 {lab=vdd}
N 20 750 132 750 {lab=vss}
N 132 750 132 3490 {lab=vss}
N 20 720 140 720 {lab=vss}
N 140 720 140 3490 {lab=vss}
N 20 1440 148 1440 {lab=vss}
N 148 1440 148 3490 {lab=vss}
N 20 1830 156 1830 {lab=vss}
N 156 1830 156 3490 {lab=vss}
N 20 1800 164 1800 {lab=vss}
N 164 1800 164 3490 {lab=vss}
N 20 2550 172 2550 {lab=vss}
N 172 2550 172 3490 {lab=vss}
N 20 2520 180 2520 {lab=vss}
N 180 2520 180 3490 {lab=vss}
N 20 3270 188 3270 {lab=vss}
N 188 3270 188 3490 {lab=vss}
N 20 3240 196 3240 {lab=vss}
N 196 3240 196 3490 {lab=vss}
N 460 750 572 750 {lab=vss}
N 572 750 572 3490 {lab=vss}
N 460 720 580 720 {lab=vss}
N 580 720 580 3490 {lab=vss}
N 460 1440 588 1440 {lab=vss}
N 588 1440 588 3490 {lab=vss}
N 460 1830 596 1830 {lab=vss}
N 596 1830 596 3490 {lab=vss}
N 460 1800 604 1800 {lab=vss}
N 604 1800 604 3490 {lab=vss}
N 460 2550 612 2550 {lab=vss}
N 612 2550 612 3490 {lab=vss}
N 460 2520 620 2520 {lab=vss}
N 620 2520 620 3490 {lab=vss}
N 460 3270 628 3270 {lab=vss}
N 628 3270 628 3490 {lab=vss}
N 460 3240 636 3240 {lab=vss}
N 636 3240 636 3490 {lab=vss}
N 900 720 1004 720 {lab=vss}
N 1004 720 1004 3490 {lab=vss}
N 900 1110 1012 1110 {lab=vss}
N 1012 1110 1012 3490 {lab=vss}
N 900 1080 1020 1080 {lab=vss}
N 1020 1080 1020 3490 {lab=vss}
N 900 1830 1028 1830 {lab=vss}
N 1028 1830 1028 3490 {lab=vss}
N 900 1800 1036 1800 {lab=vss}
N 1036 1800 1036 3490 {lab=vss}
N 900 2550 1044 2550 {lab=vss}
N 1044 2550 1044 3490 {lab=vss}
N 900 2520 1052 2520 {lab=vss}
N 1052 2520 1052 3490 {lab=vss}
N 1340 390 1428 390 {lab=vss}
N 1428 390 1428 3490 {lab=vss}
N 1340 360 1436 360 {lab=vss}
N 1436 360 1436 3490 {lab=vss}
N 1340 1440 1444 1440 {lab=vss}
N 1444 1440 1444 3490 {lab=vss}
N 1340 1830 1452 1830 {lab=vss}
N 1452 1830 1452 3490 {lab=vss}
N 1340 1800 1460 1800 {lab=vss}
N 1460 1800 1460 3490 {lab=vss}
N 1780 390 1876 390 {lab=vss}
N 1876 390 1876 3490 {lab=vss}
N 1780 360 1884 360 {lab=vss}
N 1884 360 1884 3490 {lab=vss}
N 1780 1110 1892 1110 {lab=vss}
N 1892 1110 1892 3490 {lab=vss}
N 1780 1080 1900 1080 {lab=vss}
N 1900 1080 1900 3490 {lab=vss}
N 1780 1440 1908 1440 {lab=vss}
N 1908 1440 1908 3490 {lab=vss}
N 1740 1800 1692 1800 {lab=vss}
N 1692 1800 1692 3490 {lab=vss}
N 1780 2550 1916 2550 {lab=vss}
N 1916 2550 1916 3490 {lab=vss}
N 1780 2520 1924 2520 {lab=vss}
N 1924 2520 1924 3490 {lab=vss}
N 2220 390 2316 390 {lab=vss}
N 2316 390 2316 3490 {lab=vss}
N 2220 360 2324 360 {lab=vss}
N 2324 360 2324 3490 {lab=vss}
N 2220 1110 2332 1110 {lab=vss}
N 2332 1110 2332 3490 {lab=vss}
N 2220 1080 2340 1080 {lab=vss}
N 2340 1080 2340 3490 {lab=vss}
N 2220 1440 2348 1440 {lab=vss}
N 2348 1440 2348 3490 {lab=vss}
N 2180 1800 2132 1800 {lab=vss}
N 2132 1800 2132 3490 {lab=vss}
N 2220 2550 2356 2550 {lab=vss}
N 2356 2550 2356 3490 {lab=vss}
N 2220 2520 2364 2520 {lab=vss}
N 2364 2520 2364 3490 {lab=vss}
N 2640 30 2680 30 {lab=vss}
N 2680 30 2680 3490 {lab=vss}
N 2640 390 2688 390 {lab=vss}
N 2688 390 2688 3490 {lab=vss}
N 2640 750 2696 750 {lab=vss}
N 2696 750 2696 3490 {lab=vss}
N 2640 1110 2704 1110 {lab=vss}
N 2704 1110 2704 3490 {lab=vss}
N 2640 1470 2712 1470 {lab=vss}
N 2712 1470 2712 3490 {lab=vss}
N 2640 1830 2720 1830 {lab=vss}
N 2720 1830 2720 3490 {lab=vss}
N 2640 2190 2728 2190 {lab=vss}
N 2728 2190 2728 3490 {lab=vss}
N 2640 2550 2736 2550 {lab=vss}
N 2736 2550 2736 3490 {lab=vss}
N 2640 2910 2744 2910 {lab=vss}
N 2744 2910 2744 3490 {lab=vss}
N -340 -240 -340 3490 {lab=vss}
N -340 3490 2744 3490 {lab=vss}
N -20 360 -60 360 {lab=ref}
N -60 360 -60 3510 {lab=ref}
N -20 1800 -68 1800 {lab=ref}
N -68 1800 -68 3510 {lab=ref}
N -360 -280 -360 3510 {lab=ref}
N -360 3510 -60 3510 {lab=ref}
N 420 360 380 360 {lab=fb}
N 380 360 380 3530 {lab=fb}
N 420 1800 372 1800 {lab=fb}
N 372 1800 372 3530 {lab=fb}
N -380 -320 -380 3530 {lab=fb}
N -380 3530 380 3530 {lab=fb}
N 1300 0 1260 0 {lab=rst}
N 1260 0 1260 3550 {lab=rst}
N 1300 360 1252 360 {lab=rst}
N 1252 360 1252 3550 {lab=rst}
N -400 -360 -400 3550 {lab=rst}
N -400 3550 1260 3550 {lab=rst}
N 1780 750 1932 750 {lab=up}
N 1932 750 1932 3570 {lab=up}
N 1780 1050 1940 1050 {lab=up}
N 1940 1050 1940 3570 {lab=up}
N 2640 1770 2752 1770 {lab=up}
N 2752 1770 2752 3570 {lab=up}
N 3040 -400 3040 3570 {lab=up}
N 1932 3570 3040 3570 {lab=up}
N 1780 2190 1948 2190 {lab=upb}
N 1948 2190 1948 3590 {lab=upb}
N 1780 2490 1956 2490 {lab=upb}
N 1956 2490 1956 3590 {lab=upb}
N 2640 2130 2760 2130 {lab=upb}
N 2760 2130 2760 3590 {lab=upb}
N 3060 -440 3060 3590 {lab=upb}
N 1948 3590 3060 3590 {lab=upb}
N 2220 750 2372 750 {lab=dn}
N 2372 750 2372 3610 {lab=dn}
N 2220 1050 2380 1050 {lab=dn}
N 2380 1050 2380 3610 {lab=dn}
N 2640 2490 2768 2490 {lab=dn}
N 2768 2490 2768 3610 {lab=dn}
N 3080 -480 3080 3610 {lab=dn}
N 2372 3610 3080 3610 {lab=dn}
N 2220 2190 2388 2190 {lab=dnb}
N 2388 2190 2388 3630 {lab=dnb}
N 2220 2490 2396 2490 {lab=dnb}
N 2396 2490 2396 3630 {lab=dnb}
N 2640 2850 2776 2850 {lab=dnb}
N 2776 2850 2776 3630 {lab=dnb}
N 3100 -520 3100 3630 {lab=dnb}
N 2388 3630 3100 3630 {lab=dnb}
N 20 30 204 30 {lab=net5}
N 204 30 204 3650 {lab=net5}
N 20 330 212 330 {lab=net5}
N 212 330 212 3650 {lab=net5}
N 204 3650 212 3650 {lab=net5}
N -20 0 -76 0 {lab=net1}
N -76 0 -76 3670 {lab=net1}
N -20 720 -84 720 {lab=net1}
N -84 720 -84 3670 {lab=net1}
N 420 0 364 0 {lab=net1}
N 364 0 364 3670 {lab=net1}
N 420 720 356 720 {lab=net1}
N 356 720 356 3670 {lab=net1}
N 1340 750 1468 750 {lab=net1}
N 1468 750 1468 3670 {lab=net1}
N 1340 1110 1476 1110 {lab=net1}
N 1476 1110 1476 3670 {lab=net1}
N 1340 1410 1484 1410 {lab=net1}
N 1484 1410 1484 3670 {lab=net1}
N 2640 1410 2784 1410 {lab=net1}
N 2784 1410 2784 3670 {lab=net1}
N -84 3670 2784 3670 {lab=net1}
N 20 390 220 390 {lab=net6}
N 220 390 220 3690 {lab=net6}
N 20 690 228 690 {lab=net6}
N 228 690 228 3690 {lab=net6}
N -20 1080 -92 1080 {lab=net6}
N -92 1080 -92 3690 {lab=net6}
N -20 1440 -100 1440 {lab=net6}
N -100 1440 -100 3690 {lab=net6}
N -100 3690 228 3690 {lab=net6}
N 20 1110 236 1110 {lab=net7}
N 236 1110 236 3710 {lab=net7}
N 20 1410 244 1410 {lab=net7}
N 244 1410 244 3710 {lab=net7}
N 20 2190 252 2190 {lab=net7}
N 252 2190 252 3710 {lab=net7}
N 20 2490 260 2490 {lab=net7}
N 260 2490 260 3710 {lab=net7}
N -20 2880 -108 2880 {lab=net7}
N -108 2880 -108 3710 {lab=net7}
N -20 3240 -116 3240 {lab=net7}
N -116 3240 -116 3710 {lab=net7}
N 2640 -30 2792 -30 {lab=net7}
N 2792 -30 2792 3710 {lab=net7}
N -116 3710 2792 3710 {lab=net7}
N 20 1470 268 1470 {lab=net8}
N 268 1470 268 3730 {lab=net8}
N 20 1770 276 1770 {lab=net8}
N 276 1770 276 3730 {lab=net8}
N 268 3730 276 3730 {lab=net8}
N -20 2160 -124 2160 {lab=net3}
N -124 2160 -124 3750 {lab=net3}
N -20 2520 -132 2520 {lab=net3}
N -132 2520 -132 3750 {lab=net3}
N 20 2910 284 2910 {lab=net3}
N 284 2910 284 3750 {lab=net3}
N 20 3210 292 3210 {lab=net3}
N 292 3210 292 3750 {lab=net3}
N 860 0 820 0 {lab=net3}
N 820 0 820 3750 {lab=net3}
N 860 720 812 720 {lab=net3}
N 812 720 812 3750 {lab=net3}
N 1740 0 1684 0 {lab=net3}
N 1684 0 1684 3750 {lab=net3}
N 1740 360 1676 360 {lab=net3}
N 1676 360 1676 3750 {lab=net3}
N 1780 1470 1964 1470 {lab=net3}
N 1964 1470 1964 3750 {lab=net3}
N 1780 1770 1972 1770 {lab=net3}
N 1972 1770 1972 3750 {lab=net3}
N 2640 690 2800 690 {lab=net3}
N 2800 690 2800 3750 {lab=net3}
N -132 3750 2800 3750 {lab=net3}
N 460 30 644 30 {lab=net9}
N 644 30 644 3770 {lab=net9}
N 460 330 652 330 {lab=net9}
N 652 330 652 3770 {lab=net9}
N 644 3770 652 3770 {lab=net9}
N 460 390 660 390 {lab=net10}
N 660 390 660 3790 {lab=net10}
N 460 690 668 690 {lab=net10}
N 668 690 668 3790 {lab=net10}
N 420 1080 348 1080 {lab=net10}
N 348 1080 348 3790 {lab=net10}
N 420 1440 340 1440 {lab=net10}
N 340 1440 340 3790 {lab=net10}
N 340 3790 668 3790 {lab=net10}
N 460 1110 676 1110 {lab=net11}
N 676 1110 676 3810 {lab=net11}
N 460 1410 684 1410 {lab=net11}
N 684 1410 684 3810 {lab=net11}
N 460 2190 692 2190 {lab=net11}
N 692 2190 692 3810 {lab=net11}
N 460 2490 700 2490 {lab=net11}
N 700 2490 700 3810 {lab=net11}
N 420 2880 332 2880 {lab=net11}
N 332 2880 332 3810 {lab=net11}
N 420 3240 324 3240 {lab=net11}
N 324 3240 324 3810 {lab=net11}
N 2640 330 2808 330 {lab=net11}
N 2808 330 2808 3810 {lab=net11}
N 324 3810 2808 3810 {lab=net11}
N 460 1470 708 1470 {lab=net12}
N 708 1470 708 3830 {lab=net12}
N 460 1770 716 1770 {lab=net12}
N 716 1770 716 3830 {lab=net12}
N 708 3830 716 3830 {lab=net12}
N 420 2160 316 2160 {lab=net4}
N 316 2160 316 3850 {lab=net4}
N 420 2520 308 2520 {lab=net4}
N 308 2520 308 3850 {lab=net4}
N 460 2910 724 2910 {lab=net4}
N 724 2910 724 3850 {lab=net4}
N 460 3210 732 3210 {lab=net4}
N 732 3210 732 3850 {lab=net4}
N 860 360 804 360 {lab=net4}
N 804 360 804 3850 {lab=net4}
N 860 1080 796 1080 {lab=net4}
N 796 1080 796 3850 {lab=net4}
N 2180 0 2124 0 {lab=net4}
N 2124 0 2124 3850 {lab=net4}
N 2180 360 2116 360 {lab=net4}
N 2116 360 2116 3850 {lab=net4}
N 2220 1470 2404 1470 {lab=net4}
N 2404 1470 2404 3850 {lab=net4}
N 2220 1770 2412 1770 {lab=net4}
N 2412 1770 2412 3850 {lab=net4}
N 2640 1050 2816 1050 {lab=net4}
N 2816 1050 2816 3850 {lab=net4}
N 308 3850 2816 3850 {lab=net4}
N 900 30 1060 30 {lab=net13}
N 1060 30 1060 3870 {lab=net13}
N 900 390 1068 390 {lab=net13}
N 1068 390 1068 3870 {lab=net13}
N 900 690 1076 690 {lab=net13}
N 1076 690 1076 3870 {lab=net13}
N 860 1440 788 1440 {lab=net13}
N 788 1440 788 3870 {lab=net13}
N 860 1800 780 1800 {lab=net13}
N 780 1800 780 3870 {lab=net13}
N 780 3870 1076 3870 {lab=net13}
N 900 750 1084 750 {lab=net14}
N 1084 750 1084 3890 {lab=net14}
N 900 1050 1092 1050 {lab=net14}
N 1092 1050 1092 3890 {lab=net14}
N 1084 3890 1092 3890 {lab=net14}
N 900 1470 1100 1470 {lab=net15}
N 1100 1470 1100 3910 {lab=net15}
N 900 1770 1108 1770 {lab=net15}
N 1108 1770 1108 3910 {lab=net15}
N 860 2160 772 2160 {lab=net15}
N 772 2160 772 3910 {lab=net15}
N 860 2520 764 2520 {lab=net15}
N 764 2520 764 3910 {lab=net15}
N 764 3910 1108 3910 {lab=net15}
N 900 2190 1116 2190 {lab=net16}
N 1116 2190 1116 3930 {lab=net16}
N 900 2490 1124 2490 {lab=net16}
N 1124 2490 1124 3930 {lab=net16}
N 1300 720 1244 720 {lab=net16}
N 1244 720 1244 3930 {lab=net16}
N 1300 1440 1236 1440 {lab=net16}
N 1236 1440 1236 3930 {lab=net16}
N 1116 3930 1244 3930 {lab=net16}
N 1340 30 1492 30 {lab=net2}
N 1492 30 1492 3950 {lab=net2}
N 1340 330 1500 330 {lab=net2}
N 1500 330 1500 3950 {lab=net2}
N 1300 1080 1228 1080 {lab=net2}
N 1228 1080 1228 3950 {lab=net2}
N 1300 1800 1220 1800 {lab=net2}
N 1220 1800 1220 3950 {lab=net2}
N 1220 3950 1500 3950 {lab=net2}
N 1340 1470 1508 1470 {lab=net17}
N 1508 1470 1508 3970 {lab=net17}
N 1340 1770 1516 1770 {lab=net17}
N 1516 1770 1516 3970 {lab=net17}
N 1508 3970 1516 3970 {lab=net17}
N 1780 30 1980 30 {lab=net18}
N 1980 30 1980 3990 {lab=net18}
N 1780 330 1988 330 {lab=net18}
N 1988 330 1988 3990 {lab=net18}
N 1740 720 1668 720 {lab=net18}
N 1668 720 1668 3990 {lab=net18}
N 1740 1080 1660 1080 {lab=net18}
N 1660 1080 1660 3990 {lab=net18}
N 1660 3990 1988 3990 {lab=net18}
N 1780 1410 1996 1410 {lab=net19}
N 1996 1410 1996 4010 {lab=net19}
N 1780 1830 2004 1830 {lab=net19}
N 2004 1830 2004 4010 {lab=net19}
N 1740 2160 1652 2160 {lab=net19}
N 1652 2160 1652 4010 {lab=net19}
N 1740 2520 1644 2520 {lab=net19}
N 1644 2520 1644 4010 {lab=net19}
N 1644 4010 2004 4010 {lab=net19}
N 2220 30 2420 30 {lab=net20}
N 2420 30 2420 4030 {lab=net20}
N 2220 330 2428 330 {lab=net20}
N 2428 330 2428 4030 {lab=net20}
N 2180 720 2108 720 {lab=net20}
N 2108 720 2108 4030 {lab=net20}
N 2180 1080 2100 1080 {lab=net20}
N 2100 1080 2100 4030 {lab=net20}
N 2100 4030 2428 4030 {lab=net20}
N 2220 1410 2436 1410 {lab=net21}
N 2436 1410 2436 4050 {lab=net21}
N 2220 1830 2444 1830 {lab=net21}
N 2444 1830 2444 4050 {lab=net21}
N 2180 2160 2092 2160 {lab=net21}
N 2092 2160 2092 4050 {lab=net21}
N 2180 2520 2084 2520 {lab=net21}
N 2084 2520 2084 4050 {lab=net21}
N 2084 4050 2444 4050 {lab=net21}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2520 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 3240 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 360 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 720 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 1080 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 1440 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 1800 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 2160 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 2520 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 2880 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 3240 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 360 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 720 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 1080 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 1440 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 1800 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 2160 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 2520 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 360 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 720 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1080 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1440 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1800 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 360 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 720 0 0 {name=M37 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1080 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1440 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1800 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2160 0 0 {name=M41 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2520 0 0 {name=M42 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 360 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 720 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1080 0 0 {name=M46 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1440 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1800 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2160 0 0 {name=M49 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2520 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 2640 0 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2640 360 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2640 720 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2640 1080 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2640 1440 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2640 1800 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2640 2160 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2640 2520 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2640 2880 0 0 {name=Cw9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {arms the flop when reset is low} 40 40 0 0 0.2 0.2 {}
T {precharge while the clock is low} 40 400 0 0 0.2 0.2 {}
T {disarms on reset} 40 760 0 0 0.2 0.2 {}
T {clears the set node on reset} 40 1120 0 0 0.2 0.2 {}
T {set stack} 40 1480 0 0 0.2 0.2 {}
T {set on the rising clock} 40 1840 0 0 0.2 0.2 {}
T {weak keeper, L=1 so set
and reset win} 40 2200 0 0 0.2 0.2 {}
T {weak keeper} 40 2560 0 0 0.2 0.2 {}
T {state inverter drives the and,
keeper and driver} 40 2920 0 0 0.2 0.2 {}
T {state inverter} 40 3280 0 0 0.2 0.2 {}
T {arms the flop when reset is low} 480 40 0 0 0.2 0.2 {}
T {precharge while the clock is low} 480 400 0 0 0.2 0.2 {}
T {disarms on reset} 480 760 0 0 0.2 0.2 {}
T {clears the set node on reset} 480 1120 0 0 0.2 0.2 {}
T {set stack} 480 1480 0 0 0.2 0.2 {}
T {set on the rising clock} 480 1840 0 0 0.2 0.2 {}
T {weak keeper, L=1 so set
and reset win} 480 2200 0 0 0.2 0.2 {}
T {weak keeper} 480 2560 0 0 0.2 0.2 {}
T {state inverter drives the and,
keeper and driver} 480 2920 0 0 0.2 0.2 {}
T {state inverter} 480 3280 0 0 0.2 0.2 {}
T {and gate, nand stage} 920 40 0 0 0.2 0.2 {}
T {and gate, nand stage} 920 400 0 0 0.2 0.2 {}
T {and gate, nand stage} 920 760 0 0 0.2 0.2 {}
T {and gate, nand stage} 920 1120 0 0 0.2 0.2 {}
T {sized for 150 ps from
state to reset} 920 1480 0 0 0.2 0.2 {}
T {delay inverter} 920 1840 0 0 0.2 0.2 {}
T {delay inverter} 920 2200 0 0 0.2 0.2 {}
T {delay inverter} 920 2560 0 0 0.2 0.2 {}
T {external reset, static} 1360 40 0 0 0.2 0.2 {}
T {external reset, static} 1360 400 0 0 0.2 0.2 {}
T {reset nand drives four gates} 1360 760 0 0 0.2 0.2 {}
T {reset nand} 1360 1120 0 0 0.2 0.2 {}
T {reset nand} 1360 1480 0 0 0.2 0.2 {}
T {reset nand} 1360 1840 0 0 0.2 0.2 {}
T {first driver stage} 1800 40 0 0 0.2 0.2 {}
T {first driver stage} 1800 400 0 0 0.2 0.2 {}
T {1 um: the idle switch lets go slowly,
after the up switch conducts} 1800 760 0 0 0.2 0.2 {}
T {1 um, slow fall: the idle switch takes
the current back late enough that
up and down charge match} 1800 1120 0 0 0.2 0.2 {}
T {pass gate matches the
first stage delay} 1800 1480 0 0 0.2 0.2 {}
T {pass gate} 1800 1840 0 0 0.2 0.2 {}
T {3 um: the up switch turns off at its
threshold within 20 ps of the down
switch at every corner} 1800 2200 0 0 0.2 0.2 {}
T {3 um into 16 um of switch gate; a faster
fall kicks charge into vctrl as the
up switch turns on} 1800 2560 0 0 0.2 0.2 {}
T {0.5 um, slow rise: the down turn-off
follows the pmos corner as the
up turn-off does} 2240 40 0 0 0.2 0.2 {}
T {first driver stage} 2240 400 0 0 0.2 0.2 {}
T {2 um into 4.8 um of switch gate,
turn-on matched to the up switch} 2240 760 0 0 0.2 0.2 {}
T {1.5 um: turn-off at the switch
threshold, matched to the up switch} 2240 1120 0 0 0.2 0.2 {}
T {pass gate matches the
first stage delay} 2240 1480 0 0 0.2 0.2 {}
T {pass gate} 2240 1840 0 0 0.2 0.2 {}
T {fast rise, the idle switch takes
the current as the down switch lets go} 2240 2200 0 0 0.2 0.2 {}
T {slow fall, the idle switch stays on
until the down switch conducts} 2240 2560 0 0 0.2 0.2 {}
T {wire estimate} 2680 40 0 0 0.2 0.2 {}
T {wire estimate} 2680 400 0 0 0.2 0.2 {}
T {wire estimate} 2680 760 0 0 0.2 0.2 {}
T {wire estimate} 2680 1120 0 0 0.2 0.2 {}
T {wire estimate} 2680 1480 0 0 0.2 0.2 {}
T {wire estimate} 2680 1840 0 0 0.2 0.2 {}
T {wire estimate} 2680 2200 0 0 0.2 0.2 {}
T {wire estimate} 2680 2560 0 0 0.2 0.2 {}
T {wire estimate} 2680 2920 0 0 0.2 0.2 {}
