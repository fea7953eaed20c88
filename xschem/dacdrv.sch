v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=plate}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=vss}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=size=1}
T {size reaches the .subckt line as the label of this last pin.} -330 290 0 0 0.25 0.25 {}
T {It scales the output devices and is set per bit on the instance line.} -330 315 0 0 0.25 0.25 {}
T {enable complement} -100 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=p8 lab=vdd}
C {devices/lab_pin.sym} 20 -130 0 0 {name=p9 lab=enb}
C {devices/lab_pin.sym} -20 -160 2 0 {name=p10 lab=en}
C {devices/lab_pin.sym} 20 -160 0 0 {name=p11 lab=vdd}
T {logic} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=p12 lab=enb}
C {devices/lab_pin.sym} 20 -10 0 0 {name=p13 lab=vss}
C {devices/lab_pin.sym} -20 -40 2 0 {name=p14 lab=en}
C {devices/lab_pin.sym} 20 -40 0 0 {name=p15 lab=vss}
T {min} 40 -20 0 0 0.2 0.2 {}
T {pull-up gate, not(en and (d or delay4))} 200 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 0 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 320 -250 0 0 {name=p17 lab=up_stack}
C {devices/lab_pin.sym} 280 -280 2 0 {name=p18 lab=d}
C {devices/lab_pin.sym} 320 -280 0 0 {name=p19 lab=vdd}
T {series pair} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 0 {name=p20 lab=up_stack}
C {devices/lab_pin.sym} 320 -130 0 0 {name=p21 lab=gp}
C {devices/lab_pin.sym} 280 -160 2 0 {name=p22 lab=delay4}
C {devices/lab_pin.sym} 320 -160 0 0 {name=p23 lab=vdd}
T {wide, so the pull-up turns off before the weak pull-down turns on} 340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 0 0 {name=p24 lab=vdd}
C {devices/lab_pin.sym} 520 -130 0 0 {name=p25 lab=gp}
C {devices/lab_pin.sym} 480 -160 2 0 {name=p26 lab=en}
C {devices/lab_pin.sym} 520 -160 0 0 {name=p27 lab=vdd}
T {fast rise} 540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -50 0 0 {name=p28 lab=gp}
C {devices/lab_pin.sym} 320 10 0 0 {name=p29 lab=stack_p}
C {devices/lab_pin.sym} 280 -20 2 0 {name=p30 lab=d}
C {devices/lab_pin.sym} 320 -20 0 0 {name=p31 lab=vss}
T {min} 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -50 0 0 {name=p32 lab=gp}
C {devices/lab_pin.sym} 520 10 0 0 {name=p33 lab=stack_p}
C {devices/lab_pin.sym} 480 -20 2 0 {name=p34 lab=delay4}
C {devices/lab_pin.sym} 520 -20 0 0 {name=p35 lab=vss}
T {min} 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=p36 lab=stack_p}
C {devices/lab_pin.sym} 420 130 0 0 {name=p37 lab=vss}
C {devices/lab_pin.sym} 380 100 2 0 {name=p38 lab=en}
C {devices/lab_pin.sym} 420 100 0 0 {name=p39 lab=vss}
T {slow fall turns the pull-up on after both pull-downs are off} 440 120 0 0 0.2 0.2 {}
T {weak pull-down gate, nor(d, enb, delay4)} 1000 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -280 0 0 {name=M7 L=0.5 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -310 0 0 {name=p40 lab=vdd}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=p41 lab=weak_stack1}
C {devices/lab_pin.sym} 1080 -280 2 0 {name=p42 lab=d}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=p43 lab=vdd}
T {series three} 1140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -160 0 0 {name=M8 L=0.5 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -190 0 0 {name=p44 lab=weak_stack1}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=p45 lab=weak_stack2}
C {devices/lab_pin.sym} 1080 -160 2 0 {name=p46 lab=enb}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=p47 lab=vdd}
T {long L} 1140 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -40 0 0 {name=M15 L=0.5 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=p48 lab=weak_stack2}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=p49 lab=gn}
C {devices/lab_pin.sym} 1080 -40 2 0 {name=p50 lab=delay4}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=p51 lab=vdd}
T {slow rise turns the weak pull-down on late} 1140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -310 0 0 {name=p52 lab=gn}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=p53 lab=vss}
C {devices/lab_pin.sym} 1380 -280 2 0 {name=p54 lab=d}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=p55 lab=vss}
T {wide, turns the weak pull-down off before the pull-up turns on} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=p56 lab=gn}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=p57 lab=vss}
C {devices/lab_pin.sym} 1380 -160 2 0 {name=p58 lab=enb}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=p59 lab=vss}
T {fast fall} 1440 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=p60 lab=gn}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=p61 lab=vss}
C {devices/lab_pin.sym} 1380 -40 2 0 {name=p62 lab=delay4}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=p63 lab=vss}
T {min} 1440 -20 0 0 0.2 0.2 {}
T {strong pull-down gate, nor(d, enb, delay6)} 1000 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 240 0 0 {name=M31 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 210 0 0 {name=p64 lab=vdd}
C {devices/lab_pin.sym} 1120 270 0 0 {name=p65 lab=strong_stack1}
C {devices/lab_pin.sym} 1080 240 2 0 {name=p66 lab=d}
C {devices/lab_pin.sym} 1120 240 0 0 {name=p67 lab=vdd}
T {series three} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 360 0 0 {name=M32 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 0 {name=p68 lab=strong_stack1}
C {devices/lab_pin.sym} 1120 390 0 0 {name=p69 lab=strong_stack2}
C {devices/lab_pin.sym} 1080 360 2 0 {name=p70 lab=enb}
C {devices/lab_pin.sym} 1120 360 0 0 {name=p71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 480 0 0 {name=M33 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 0 {name=p72 lab=strong_stack2}
C {devices/lab_pin.sym} 1120 510 0 0 {name=p73 lab=gs}
C {devices/lab_pin.sym} 1080 480 2 0 {name=p74 lab=delay6}
C {devices/lab_pin.sym} 1120 480 0 0 {name=p75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 210 0 0 {name=p76 lab=gs}
C {devices/lab_pin.sym} 1420 270 0 0 {name=p77 lab=vss}
C {devices/lab_pin.sym} 1380 240 2 0 {name=p78 lab=d}
C {devices/lab_pin.sym} 1420 240 0 0 {name=p79 lab=vss}
T {wide, turns the strong pull-down off before the pull-up turns on} 1440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=p80 lab=gs}
C {devices/lab_pin.sym} 1420 390 0 0 {name=p81 lab=vss}
C {devices/lab_pin.sym} 1380 360 2 0 {name=p82 lab=enb}
C {devices/lab_pin.sym} 1420 360 0 0 {name=p83 lab=vss}
T {fast fall} 1440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 0 {name=p84 lab=gs}
C {devices/lab_pin.sym} 1420 510 0 0 {name=p85 lab=vss}
C {devices/lab_pin.sym} 1380 480 2 0 {name=p86 lab=delay6}
C {devices/lab_pin.sym} 1420 480 0 0 {name=p87 lab=vss}
T {min} 1440 500 0 0 0.2 0.2 {}
T {falling delay, long-channel gates} -100 620 0 0 0.25 0.25 {}
T {A falling plate keeps its pull-up until delay4 falls. The weak pull-down then lowers it at about the rate} -100 645 0 0 0.25 0.25 {}
T {of a pull-up, and the strong pull-down joins at delay6. Rising plates lead, and the floating top plate moves} -100 670 0 0 0.25 0.25 {}
T {slowly enough that neither a rising plate nor a plate held at vss is pulled below vss.} -100 695 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M17 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=p88 lab=vdd}
C {devices/lab_pin.sym} 20 810 0 0 {name=p89 lab=delay1}
C {devices/lab_pin.sym} -20 780 2 0 {name=p90 lab=d}
C {devices/lab_pin.sym} 20 780 0 0 {name=p91 lab=vdd}
T {nand with en} 40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M18 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=p92 lab=vdd}
C {devices/lab_pin.sym} 220 810 0 0 {name=p93 lab=delay1}
C {devices/lab_pin.sym} 180 780 2 0 {name=p94 lab=en}
C {devices/lab_pin.sym} 220 780 0 0 {name=p95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M19 L=1.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=p96 lab=delay1}
C {devices/lab_pin.sym} 20 930 0 0 {name=p97 lab=nand_stack}
C {devices/lab_pin.sym} -20 900 2 0 {name=p98 lab=d}
C {devices/lab_pin.sym} 20 900 0 0 {name=p99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=M20 L=1.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=p100 lab=nand_stack}
C {devices/lab_pin.sym} 20 1050 0 0 {name=p101 lab=vss}
C {devices/lab_pin.sym} -20 1020 2 0 {name=p102 lab=en}
C {devices/lab_pin.sym} 20 1020 0 0 {name=p103 lab=vss}
T {the delay starts from d and en together, so a driver that en turns on never holds its plate at vref for an old d} -100 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 780 0 0 {name=M21 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 750 0 0 {name=p104 lab=vdd}
C {devices/lab_pin.sym} 470 810 0 0 {name=p105 lab=delay2}
C {devices/lab_pin.sym} 430 780 2 0 {name=p106 lab=delay1}
C {devices/lab_pin.sym} 470 780 0 0 {name=p107 lab=vdd}
T {long L} 490 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 900 0 0 {name=M22 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 870 0 0 {name=p108 lab=delay2}
C {devices/lab_pin.sym} 470 930 0 0 {name=p109 lab=vss}
C {devices/lab_pin.sym} 430 900 2 0 {name=p110 lab=delay1}
C {devices/lab_pin.sym} 470 900 0 0 {name=p111 lab=vss}
T {long L} 490 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 780 0 0 {name=M23 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 750 0 0 {name=p112 lab=vdd}
C {devices/lab_pin.sym} 720 810 0 0 {name=p113 lab=delay3}
C {devices/lab_pin.sym} 680 780 2 0 {name=p114 lab=delay2}
C {devices/lab_pin.sym} 720 780 0 0 {name=p115 lab=vdd}
T {long L} 740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=M24 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 0 {name=p116 lab=delay3}
C {devices/lab_pin.sym} 720 930 0 0 {name=p117 lab=vss}
C {devices/lab_pin.sym} 680 900 2 0 {name=p118 lab=delay2}
C {devices/lab_pin.sym} 720 900 0 0 {name=p119 lab=vss}
T {long L} 740 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 780 0 0 {name=M25 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 750 0 0 {name=p120 lab=vdd}
C {devices/lab_pin.sym} 970 810 0 0 {name=p121 lab=delay4}
C {devices/lab_pin.sym} 930 780 2 0 {name=p122 lab=delay3}
C {devices/lab_pin.sym} 970 780 0 0 {name=p123 lab=vdd}
T {long L} 990 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 900 0 0 {name=M26 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 870 0 0 {name=p124 lab=delay4}
C {devices/lab_pin.sym} 970 930 0 0 {name=p125 lab=vss}
C {devices/lab_pin.sym} 930 900 2 0 {name=p126 lab=delay3}
C {devices/lab_pin.sym} 970 900 0 0 {name=p127 lab=vss}
T {long L} 990 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 780 0 0 {name=M27 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 750 0 0 {name=p128 lab=vdd}
C {devices/lab_pin.sym} 1270 810 0 0 {name=p129 lab=delay5}
C {devices/lab_pin.sym} 1230 780 2 0 {name=p130 lab=delay4}
C {devices/lab_pin.sym} 1270 780 0 0 {name=p131 lab=vdd}
T {L 8} 1290 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 900 0 0 {name=M28 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 870 0 0 {name=p132 lab=delay5}
C {devices/lab_pin.sym} 1270 930 0 0 {name=p133 lab=vss}
C {devices/lab_pin.sym} 1230 900 2 0 {name=p134 lab=delay4}
C {devices/lab_pin.sym} 1270 900 0 0 {name=p135 lab=vss}
T {L 8} 1290 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=M29 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 0 {name=p136 lab=vdd}
C {devices/lab_pin.sym} 1520 810 0 0 {name=p137 lab=delay6}
C {devices/lab_pin.sym} 1480 780 2 0 {name=p138 lab=delay5}
C {devices/lab_pin.sym} 1520 780 0 0 {name=p139 lab=vdd}
T {L 8} 1540 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M30 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=p140 lab=delay6}
C {devices/lab_pin.sym} 1520 930 0 0 {name=p141 lab=vss}
C {devices/lab_pin.sym} 1480 900 2 0 {name=p142 lab=delay5}
C {devices/lab_pin.sym} 1520 900 0 0 {name=p143 lab=vss}
T {L 8} 1540 920 0 0 0.2 0.2 {}
T {from the controller edge, the pull-up lets go after about 6 ns at ff_hot and 8 ns at ss_cold,} 450 960 0 0 0.2 0.2 {}
T {and the strong pull-down turns on after about 43 ns and 67 ns} 450 985 0 0 0.2 0.2 {}
T {output devices} 1800 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -120 0 0 {name=M11 L=0.35 W="'2*size'" nf=2 mult=1 ad="'1*(2*size)/2*0.29'" pd="'2*((2*size)/2+0.29)'" as="'2*(2*size)/2*0.29'" ps="'4*((2*size)/2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=p144 lab=vref}
C {devices/lab_pin.sym} 1920 -90 0 0 {name=p145 lab=plate}
C {devices/lab_pin.sym} 1880 -120 2 0 {name=p146 lab=gp}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=p147 lab=vdd}
T {lvt, only 1.2 V of drive from vref} 1940 -100 0 0 0.2 0.2 {}
T {well on vdd, so a plate kicked above vref stays reverse biased} 1940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 60 0 0 {name=M12 L=1 W="'0.75*size'" nf=1 mult=1 ad="'0.75*size*0.29'" pd="'2*(0.75*size+0.29)'" as="'0.75*size*0.29'" ps="'2*(0.75*size+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 0 {name=p148 lab=plate}
C {devices/lab_pin.sym} 1920 90 0 0 {name=p149 lab=vss}
C {devices/lab_pin.sym} 1880 60 2 0 {name=p150 lab=gn}
C {devices/lab_pin.sym} 1920 60 0 0 {name=p151 lab=vss}
T {weak, L 1, near the pull-up's rate} 1940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 220 0 0 {name=M37 L=0.15 W="'2*size'" nf=2 mult=1 ad="'1*(2*size)/2*0.29'" pd="'2*((2*size)/2+0.29)'" as="'2*(2*size)/2*0.29'" ps="'4*((2*size)/2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 190 0 0 {name=p152 lab=plate}
C {devices/lab_pin.sym} 1920 250 0 0 {name=p153 lab=vss}
C {devices/lab_pin.sym} 1880 220 2 0 {name=p154 lab=gs}
C {devices/lab_pin.sym} 1920 220 0 0 {name=p155 lab=vss}
T {strong, 2 size, holds a plate at vss while the top plate moves} 1940 240 0 0 0.2 0.2 {}
T {gate wiring estimates} 1700 400 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 500 0 0 {name=Cwire_gp value=2f m=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=p156 lab=gp}
C {devices/lab_pin.sym} 1700 530 0 0 {name=p157 lab=vss}
C {devices/capa.sym} 1850 500 0 0 {name=Cwire_gn value=2f m=1}
C {devices/lab_pin.sym} 1850 470 0 0 {name=p158 lab=gn}
C {devices/lab_pin.sym} 1850 530 0 0 {name=p159 lab=vss}
C {devices/capa.sym} 2000 500 0 0 {name=Cwire_gs value=2f m=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=p160 lab=gs}
C {devices/lab_pin.sym} 2000 530 0 0 {name=p161 lab=vss}
