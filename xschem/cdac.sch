v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=b9}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=b8}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=b7}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=b6}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=b5}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=b4}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=b3}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=b2}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=b1}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=b0}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=bd}
C {devices/iopin.sym} -400 480 0 0 {name=p141 lab=bh}
C {devices/iopin.sym} -400 520 0 0 {name=p142 lab=bm}
C {devices/iopin.sym} -400 560 0 0 {name=p13 lab=t9_6}
C {devices/iopin.sym} -400 600 0 0 {name=p14 lab=t9_5}
C {devices/iopin.sym} -400 640 0 0 {name=p15 lab=t9_4}
C {devices/iopin.sym} -400 680 0 0 {name=p16 lab=t9_3}
C {devices/iopin.sym} -400 720 0 0 {name=p17 lab=t9_2}
C {devices/iopin.sym} -400 760 0 0 {name=p18 lab=t9_1}
C {devices/iopin.sym} -400 800 0 0 {name=p19 lab=t9_0}
C {devices/iopin.sym} -400 840 0 0 {name=p20 lab=t8_6}
C {devices/iopin.sym} -400 880 0 0 {name=p21 lab=t8_5}
C {devices/iopin.sym} -400 920 0 0 {name=p22 lab=t8_4}
C {devices/iopin.sym} -400 960 0 0 {name=p23 lab=t8_3}
C {devices/iopin.sym} -400 1000 0 0 {name=p24 lab=t8_2}
C {devices/iopin.sym} -400 1040 0 0 {name=p25 lab=t8_1}
C {devices/iopin.sym} -400 1080 0 0 {name=p26 lab=t8_0}
C {devices/iopin.sym} -400 1120 0 0 {name=p27 lab=t7_6}
C {devices/iopin.sym} -400 1160 0 0 {name=p28 lab=t7_5}
C {devices/iopin.sym} -400 1200 0 0 {name=p29 lab=t7_4}
C {devices/iopin.sym} -400 1240 0 0 {name=p30 lab=t7_3}
C {devices/iopin.sym} -400 1280 0 0 {name=p31 lab=t7_2}
C {devices/iopin.sym} -400 1320 0 0 {name=p32 lab=t7_1}
C {devices/iopin.sym} -400 1360 0 0 {name=p33 lab=t7_0}
C {devices/iopin.sym} -400 1400 0 0 {name=p34 lab=t6_6}
C {devices/iopin.sym} -400 1440 0 0 {name=p35 lab=t6_5}
C {devices/iopin.sym} -400 1480 0 0 {name=p36 lab=t6_4}
C {devices/iopin.sym} -400 1520 0 0 {name=p37 lab=t6_3}
C {devices/iopin.sym} -400 1560 0 0 {name=p38 lab=t6_2}
C {devices/iopin.sym} -400 1600 0 0 {name=p39 lab=t6_1}
C {devices/iopin.sym} -400 1640 0 0 {name=p40 lab=t6_0}
C {devices/iopin.sym} -400 1680 0 0 {name=p41 lab=t5_6}
C {devices/iopin.sym} -400 1720 0 0 {name=p42 lab=t5_5}
C {devices/iopin.sym} -400 1760 0 0 {name=p43 lab=t5_4}
C {devices/iopin.sym} -400 1800 0 0 {name=p44 lab=t5_3}
C {devices/iopin.sym} -400 1840 0 0 {name=p45 lab=t5_2}
C {devices/iopin.sym} -400 1880 0 0 {name=p46 lab=t5_1}
C {devices/iopin.sym} -400 1920 0 0 {name=p47 lab=t5_0}
C {devices/iopin.sym} -400 1960 0 0 {name=p48 lab=vss}
T {main array, unit 3.1 x 3.1 (21.1 fF)} -200 -260 0 0 0.25 0.25 {}
T {c0 (capm) on top, c1 (metal3) on the driven plate} -200 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C9[503:0] model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p49 lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=p50 lab=b9}
T {504 units, 8 short} 20 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C8[247:0] model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=p51 lab=top}
C {devices/lab_pin.sym} 160 30 0 0 {name=p52 lab=b8}
T {248 units, 8 short} 180 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C7[119:0] model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p53 lab=top}
C {devices/lab_pin.sym} 320 30 0 0 {name=p54 lab=b7}
T {120 units, 8 short} 340 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C6[55:0] model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=p55 lab=top}
C {devices/lab_pin.sym} 480 30 0 0 {name=p56 lab=b6}
T {56 units, 8 short} 500 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C5[23:0] model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=p57 lab=top}
C {devices/lab_pin.sym} 640 30 0 0 {name=p58 lab=b5}
T {24 units, 8 short} 660 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=p59 lab=top}
C {devices/lab_pin.sym} 800 30 0 0 {name=p60 lab=b4}
T {16 units} 820 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=p61 lab=top}
C {devices/lab_pin.sym} 960 30 0 0 {name=p62 lab=b3}
T {8 units} 980 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=p63 lab=top}
C {devices/lab_pin.sym} 1120 30 0 0 {name=p64 lab=b2}
T {4 units} 1140 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=p65 lab=top}
C {devices/lab_pin.sym} 1280 30 0 0 {name=p66 lab=b1}
T {2 units} 1300 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C0 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=p67 lab=top}
C {devices/lab_pin.sym} 1440 30 0 0 {name=p68 lab=b0}
T {1 units} 1460 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CD model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=p69 lab=top}
C {devices/lab_pin.sym} 1600 30 0 0 {name=p70 lab=bd}
T {dummy, 1 unit} 1620 35 0 0 0.2 0.2 {}
T {trim arrays, unit 1.0 x 1.0 (2.65 fF), tk_6 is the 64-unit bit} -200 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=T9_6[63:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=p71 lab=top}
C {devices/lab_pin.sym} 0 430 0 0 {name=p72 lab=t9_6}
T {64 trim units} 20 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 400 0 0 {name=T9_5[31:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 370 0 0 {name=p73 lab=top}
C {devices/lab_pin.sym} 160 430 0 0 {name=p74 lab=t9_5}
T {32 trim units} 180 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 400 0 0 {name=T9_4[15:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=p75 lab=top}
C {devices/lab_pin.sym} 320 430 0 0 {name=p76 lab=t9_4}
T {16 trim units} 340 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=T9_3[7:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=p77 lab=top}
C {devices/lab_pin.sym} 480 430 0 0 {name=p78 lab=t9_3}
T {8 trim units} 500 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=T9_2[3:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 370 0 0 {name=p79 lab=top}
C {devices/lab_pin.sym} 640 430 0 0 {name=p80 lab=t9_2}
T {4 trim units} 660 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=T9_1[1:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=p81 lab=top}
C {devices/lab_pin.sym} 800 430 0 0 {name=p82 lab=t9_1}
T {2 trim units} 820 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=T9_0 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=p83 lab=top}
C {devices/lab_pin.sym} 960 430 0 0 {name=p84 lab=t9_0}
T {1 trim units} 980 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 560 0 0 {name=T8_6[63:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 530 0 0 {name=p85 lab=top}
C {devices/lab_pin.sym} 0 590 0 0 {name=p86 lab=t8_6}
T {64 trim units} 20 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 560 0 0 {name=T8_5[31:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 530 0 0 {name=p87 lab=top}
C {devices/lab_pin.sym} 160 590 0 0 {name=p88 lab=t8_5}
T {32 trim units} 180 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 560 0 0 {name=T8_4[15:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 0 {name=p89 lab=top}
C {devices/lab_pin.sym} 320 590 0 0 {name=p90 lab=t8_4}
T {16 trim units} 340 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 560 0 0 {name=T8_3[7:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 530 0 0 {name=p91 lab=top}
C {devices/lab_pin.sym} 480 590 0 0 {name=p92 lab=t8_3}
T {8 trim units} 500 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 560 0 0 {name=T8_2[3:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 530 0 0 {name=p93 lab=top}
C {devices/lab_pin.sym} 640 590 0 0 {name=p94 lab=t8_2}
T {4 trim units} 660 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 560 0 0 {name=T8_1[1:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 530 0 0 {name=p95 lab=top}
C {devices/lab_pin.sym} 800 590 0 0 {name=p96 lab=t8_1}
T {2 trim units} 820 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 560 0 0 {name=T8_0 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 530 0 0 {name=p97 lab=top}
C {devices/lab_pin.sym} 960 590 0 0 {name=p98 lab=t8_0}
T {1 trim units} 980 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=T7_6[63:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 0 {name=p99 lab=top}
C {devices/lab_pin.sym} 0 750 0 0 {name=p100 lab=t7_6}
T {64 trim units} 20 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 720 0 0 {name=T7_5[31:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 690 0 0 {name=p101 lab=top}
C {devices/lab_pin.sym} 160 750 0 0 {name=p102 lab=t7_5}
T {32 trim units} 180 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 720 0 0 {name=T7_4[15:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 0 {name=p103 lab=top}
C {devices/lab_pin.sym} 320 750 0 0 {name=p104 lab=t7_4}
T {16 trim units} 340 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 720 0 0 {name=T7_3[7:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 690 0 0 {name=p105 lab=top}
C {devices/lab_pin.sym} 480 750 0 0 {name=p106 lab=t7_3}
T {8 trim units} 500 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 720 0 0 {name=T7_2[3:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 690 0 0 {name=p107 lab=top}
C {devices/lab_pin.sym} 640 750 0 0 {name=p108 lab=t7_2}
T {4 trim units} 660 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 720 0 0 {name=T7_1[1:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 0 {name=p109 lab=top}
C {devices/lab_pin.sym} 800 750 0 0 {name=p110 lab=t7_1}
T {2 trim units} 820 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 720 0 0 {name=T7_0 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 690 0 0 {name=p111 lab=top}
C {devices/lab_pin.sym} 960 750 0 0 {name=p112 lab=t7_0}
T {1 trim units} 980 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=T6_6[63:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 850 0 0 {name=p113 lab=top}
C {devices/lab_pin.sym} 0 910 0 0 {name=p114 lab=t6_6}
T {64 trim units} 20 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 880 0 0 {name=T6_5[31:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 850 0 0 {name=p115 lab=top}
C {devices/lab_pin.sym} 160 910 0 0 {name=p116 lab=t6_5}
T {32 trim units} 180 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 880 0 0 {name=T6_4[15:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 850 0 0 {name=p117 lab=top}
C {devices/lab_pin.sym} 320 910 0 0 {name=p118 lab=t6_4}
T {16 trim units} 340 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 880 0 0 {name=T6_3[7:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 850 0 0 {name=p119 lab=top}
C {devices/lab_pin.sym} 480 910 0 0 {name=p120 lab=t6_3}
T {8 trim units} 500 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 880 0 0 {name=T6_2[3:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 850 0 0 {name=p121 lab=top}
C {devices/lab_pin.sym} 640 910 0 0 {name=p122 lab=t6_2}
T {4 trim units} 660 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 880 0 0 {name=T6_1[1:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 850 0 0 {name=p123 lab=top}
C {devices/lab_pin.sym} 800 910 0 0 {name=p124 lab=t6_1}
T {2 trim units} 820 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 880 0 0 {name=T6_0 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 850 0 0 {name=p125 lab=top}
C {devices/lab_pin.sym} 960 910 0 0 {name=p126 lab=t6_0}
T {1 trim units} 980 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=T5_6[63:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 0 {name=p127 lab=top}
C {devices/lab_pin.sym} 0 1070 0 0 {name=p128 lab=t5_6}
T {64 trim units} 20 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 1040 0 0 {name=T5_5[31:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 1010 0 0 {name=p129 lab=top}
C {devices/lab_pin.sym} 160 1070 0 0 {name=p130 lab=t5_5}
T {32 trim units} 180 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1040 0 0 {name=T5_4[15:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=p131 lab=top}
C {devices/lab_pin.sym} 320 1070 0 0 {name=p132 lab=t5_4}
T {16 trim units} 340 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1040 0 0 {name=T5_3[7:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 1010 0 0 {name=p133 lab=top}
C {devices/lab_pin.sym} 480 1070 0 0 {name=p134 lab=t5_3}
T {8 trim units} 500 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1040 0 0 {name=T5_2[3:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 0 {name=p135 lab=top}
C {devices/lab_pin.sym} 640 1070 0 0 {name=p136 lab=t5_2}
T {4 trim units} 660 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1040 0 0 {name=T5_1[1:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 0 {name=p137 lab=top}
C {devices/lab_pin.sym} 800 1070 0 0 {name=p138 lab=t5_1}
T {2 trim units} 820 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1040 0 0 {name=T5_0 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1010 0 0 {name=p139 lab=top}
C {devices/lab_pin.sym} 960 1070 0 0 {name=p140 lab=t5_0}
T {1 trim units} 980 1075 0 0 0.2 0.2 {}
T {half-step element, two trim units in series, bm held at vss by halfdrv while bh is low} -200 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1240 0 0 {name=CH_U model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1210 0 0 {name=p143 lab=bm}
C {devices/lab_pin.sym} 0 1270 0 0 {name=p144 lab=top}
T {trim unit, capm on bm so that bm keeps no metal3 plate} 20 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 1240 0 0 {name=CH_L model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 1210 0 0 {name=p145 lab=bm}
C {devices/lab_pin.sym} 160 1270 0 0 {name=p146 lab=bh}
T {trim unit, equal to the upper, so top sees half a unit} 180 1275 0 0 0.2 0.2 {}
