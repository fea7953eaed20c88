v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=trk}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=b9}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=b8}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=b7}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=b6}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=b5}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=b4}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=b3}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=b2}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=b1}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=b0}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=bd}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=vss}
T {turn-off delay, inverters with rc stages} -100 -460 0 0 0.25 0.25 {}
T {the switches must open after the top plate's reset switch, which opens on the same controller edge} -100 -435 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 20 -310 0 0 {name=p17 lab=fast1}
C {devices/lab_pin.sym} -20 -340 2 0 {name=p18 lab=trk_slow}
C {devices/lab_pin.sym} 20 -340 0 0 {name=p19 lab=vdd}
T {min} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 0 {name=p20 lab=fast1}
C {devices/lab_pin.sym} 20 -190 0 0 {name=p21 lab=vss}
C {devices/lab_pin.sym} -20 -220 2 0 {name=p22 lab=trk_slow}
C {devices/lab_pin.sym} 20 -220 0 0 {name=p23 lab=vss}
T {min} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 0 {name=p24 lab=vdd}
C {devices/lab_pin.sym} 320 -310 0 0 {name=p25 lab=fast2}
C {devices/lab_pin.sym} 280 -340 2 0 {name=p26 lab=delay1}
C {devices/lab_pin.sym} 320 -340 0 0 {name=p27 lab=vdd}
T {min} 340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -250 0 0 {name=p28 lab=fast2}
C {devices/lab_pin.sym} 320 -190 0 0 {name=p29 lab=vss}
C {devices/lab_pin.sym} 280 -220 2 0 {name=p30 lab=delay1}
C {devices/lab_pin.sym} 320 -220 0 0 {name=p31 lab=vss}
T {min} 340 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=p32 lab=vdd}
C {devices/lab_pin.sym} 620 -310 0 0 {name=p33 lab=delay3}
C {devices/lab_pin.sym} 580 -340 2 0 {name=p34 lab=delay2}
C {devices/lab_pin.sym} 620 -340 0 0 {name=p35 lab=vdd}
T {min} 640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -250 0 0 {name=p36 lab=delay3}
C {devices/lab_pin.sym} 620 -190 0 0 {name=p37 lab=vss}
C {devices/lab_pin.sym} 580 -220 2 0 {name=p38 lab=delay2}
C {devices/lab_pin.sym} 620 -220 0 0 {name=p39 lab=vss}
T {min} 640 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -340 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 0 {name=p40 lab=vdd}
C {devices/lab_pin.sym} 920 -310 0 0 {name=p41 lab=delay4}
C {devices/lab_pin.sym} 880 -340 2 0 {name=p42 lab=delay3}
C {devices/lab_pin.sym} 920 -340 0 0 {name=p43 lab=vdd}
T {min} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -220 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -250 0 0 {name=p44 lab=delay4}
C {devices/lab_pin.sym} 920 -190 0 0 {name=p45 lab=vss}
C {devices/lab_pin.sym} 880 -220 2 0 {name=p46 lab=delay3}
C {devices/lab_pin.sym} 920 -220 0 0 {name=p47 lab=vss}
T {min} 940 -200 0 0 0.2 0.2 {}
T {short-channel inverters drive the rc stages, because a weak long-channel stage let its output} 0 -160 0 0 0.2 0.2 {}
T {overshoot the rails by 0.4 V through its own gate-drain capacitance} 0 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -340 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=p48 lab=vdd}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=p49 lab=hold}
C {devices/lab_pin.sym} 1180 -340 2 0 {name=p50 lab=delay4}
C {devices/lab_pin.sym} 1220 -340 0 0 {name=p51 lab=vdd}
T {sharp edge} 1240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=p52 lab=hold}
C {devices/lab_pin.sym} 1220 -190 0 0 {name=p53 lab=vss}
C {devices/lab_pin.sym} 1180 -220 2 0 {name=p54 lab=delay4}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=p55 lab=vss}
T {sharp edge} 1240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -340 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=p56 lab=vdd}
C {devices/lab_pin.sym} 1520 -310 0 0 {name=p57 lab=track}
C {devices/lab_pin.sym} 1480 -340 2 0 {name=p58 lab=hold}
C {devices/lab_pin.sym} 1520 -340 0 0 {name=p59 lab=vdd}
T {sharp edge} 1540 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -220 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=p60 lab=track}
C {devices/lab_pin.sym} 1520 -190 0 0 {name=p61 lab=vss}
C {devices/lab_pin.sym} 1480 -220 2 0 {name=p62 lab=hold}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=p63 lab=vss}
T {holds M17 gate against its coupling} 1540 -200 0 0 0.2 0.2 {}
T {bootstrap, boost capacitor precharged to vdd in hold} -100 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=p64 lab=boost_top}
C {devices/lab_pin.sym} 0 190 0 0 {name=p65 lab=boost_bottom}
T {15 x 15 (0.46 pF), 15x the gate node} 20 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=p66 lab=vdd}
C {devices/lab_pin.sym} 220 150 0 0 {name=p67 lab=boost_top}
C {devices/lab_pin.sym} 180 120 2 0 {name=p68 lab=gate}
C {devices/lab_pin.sym} 220 120 0 0 {name=p69 lab=boost_top}
T {precharge, min, well on boost_top} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=p70 lab=boost_bottom}
C {devices/lab_pin.sym} 220 330 0 0 {name=p71 lab=vss}
C {devices/lab_pin.sym} 180 300 2 0 {name=p72 lab=hold}
C {devices/lab_pin.sym} 220 300 0 0 {name=p73 lab=vss}
T {discharges the boost bottom} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 120 0 0 {name=M15 L=0.5 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 90 0 0 {name=p74 lab=boost_top}
C {devices/lab_pin.sym} 670 150 0 0 {name=p75 lab=gate}
C {devices/lab_pin.sym} 630 120 2 0 {name=p76 lab=pass_gate}
C {devices/lab_pin.sym} 670 120 0 0 {name=p77 lab=boost_top}
T {boosts the gate, long so that the gate rises in about 0.5 ns} 690 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 120 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 90 0 0 {name=p78 lab=boost_top}
C {devices/lab_pin.sym} 1120 150 0 0 {name=p79 lab=pass_gate}
C {devices/lab_pin.sym} 1080 120 2 0 {name=p80 lab=gate}
C {devices/lab_pin.sym} 1120 120 0 0 {name=p81 lab=boost_top}
T {holds the pass gate off, weak so M17 wins at turn-on} 1140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=p82 lab=pass_gate}
C {devices/lab_pin.sym} 1120 330 0 0 {name=p83 lab=boost_bottom}
C {devices/lab_pin.sym} 1080 300 2 0 {name=p84 lab=track}
C {devices/lab_pin.sym} 1120 300 0 0 {name=p85 lab=vss}
T {starts the boost} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 300 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 270 0 0 {name=p86 lab=pass_gate}
C {devices/lab_pin.sym} 1570 330 0 0 {name=p87 lab=boost_bottom}
C {devices/lab_pin.sym} 1530 300 2 0 {name=p88 lab=gate}
C {devices/lab_pin.sym} 1570 300 0 0 {name=p89 lab=vss}
T {holds the pass gate at vin while tracking} 1590 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=p90 lab=vin}
C {devices/lab_pin.sym} 2020 330 0 0 {name=p91 lab=boost_bottom}
C {devices/lab_pin.sym} 1980 300 2 0 {name=p92 lab=gate}
C {devices/lab_pin.sym} 2020 300 0 0 {name=p93 lab=vss}
T {lifts the boost bottom to vin} 2040 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 120 0 0 {name=M20 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 90 0 0 {name=p94 lab=gate}
C {devices/lab_pin.sym} 2470 150 0 0 {name=p95 lab=off_stack}
C {devices/lab_pin.sym} 2430 120 2 0 {name=p96 lab=vdd}
C {devices/lab_pin.sym} 2470 120 0 0 {name=p97 lab=vss}
T {cascode, wide against M21 so that off_stack stays high while the gate falls} 2490 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 300 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 270 0 0 {name=p98 lab=off_stack}
C {devices/lab_pin.sym} 2470 330 0 0 {name=p99 lab=vss}
C {devices/lab_pin.sym} 2430 300 2 0 {name=p100 lab=hold}
C {devices/lab_pin.sym} 2470 300 0 0 {name=p101 lab=vss}
T {gate pull-down} 2490 320 0 0 0.2 0.2 {}
T {sampling switches, width by load} -100 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M22 L=0.15 W=6.0 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=p102 lab=vin}
C {devices/lab_pin.sym} 20 550 0 0 {name=p103 lab=b9}
C {devices/lab_pin.sym} -20 520 2 0 {name=p104 lab=gate}
C {devices/lab_pin.sym} 20 520 0 0 {name=p105 lab=vss}
T {by load} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 520 0 0 {name=M23 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 490 0 0 {name=p106 lab=vin}
C {devices/lab_pin.sym} 240 550 0 0 {name=p107 lab=b8}
C {devices/lab_pin.sym} 200 520 2 0 {name=p108 lab=gate}
C {devices/lab_pin.sym} 240 520 0 0 {name=p109 lab=vss}
T {by load} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 520 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 490 0 0 {name=p110 lab=vin}
C {devices/lab_pin.sym} 460 550 0 0 {name=p111 lab=b7}
C {devices/lab_pin.sym} 420 520 2 0 {name=p112 lab=gate}
C {devices/lab_pin.sym} 460 520 0 0 {name=p113 lab=vss}
T {by load} 480 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 520 0 0 {name=M25 L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 490 0 0 {name=p114 lab=vin}
C {devices/lab_pin.sym} 680 550 0 0 {name=p115 lab=b6}
C {devices/lab_pin.sym} 640 520 2 0 {name=p116 lab=gate}
C {devices/lab_pin.sym} 680 520 0 0 {name=p117 lab=vss}
T {by load} 700 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 0 {name=p118 lab=vin}
C {devices/lab_pin.sym} 900 550 0 0 {name=p119 lab=b5}
C {devices/lab_pin.sym} 860 520 2 0 {name=p120 lab=gate}
C {devices/lab_pin.sym} 900 520 0 0 {name=p121 lab=vss}
T {by load} 920 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 0 {name=p122 lab=vin}
C {devices/lab_pin.sym} 1120 550 0 0 {name=p123 lab=b4}
C {devices/lab_pin.sym} 1080 520 2 0 {name=p124 lab=gate}
C {devices/lab_pin.sym} 1120 520 0 0 {name=p125 lab=vss}
T {min} 1140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 520 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 490 0 0 {name=p126 lab=vin}
C {devices/lab_pin.sym} 1340 550 0 0 {name=p127 lab=b3}
C {devices/lab_pin.sym} 1300 520 2 0 {name=p128 lab=gate}
C {devices/lab_pin.sym} 1340 520 0 0 {name=p129 lab=vss}
T {min} 1360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 520 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 490 0 0 {name=p130 lab=vin}
C {devices/lab_pin.sym} 1560 550 0 0 {name=p131 lab=b2}
C {devices/lab_pin.sym} 1520 520 2 0 {name=p132 lab=gate}
C {devices/lab_pin.sym} 1560 520 0 0 {name=p133 lab=vss}
T {min} 1580 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 520 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 490 0 0 {name=p134 lab=vin}
C {devices/lab_pin.sym} 1780 550 0 0 {name=p135 lab=b1}
C {devices/lab_pin.sym} 1740 520 2 0 {name=p136 lab=gate}
C {devices/lab_pin.sym} 1780 520 0 0 {name=p137 lab=vss}
T {min} 1800 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 520 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 490 0 0 {name=p138 lab=vin}
C {devices/lab_pin.sym} 2000 550 0 0 {name=p139 lab=b0}
C {devices/lab_pin.sym} 1960 520 2 0 {name=p140 lab=gate}
C {devices/lab_pin.sym} 2000 520 0 0 {name=p141 lab=vss}
T {min} 2020 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 520 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 490 0 0 {name=p142 lab=vin}
C {devices/lab_pin.sym} 2220 550 0 0 {name=p143 lab=bd}
C {devices/lab_pin.sym} 2180 520 2 0 {name=p144 lab=gate}
C {devices/lab_pin.sym} 2220 520 0 0 {name=p145 lab=vss}
T {min} 2240 540 0 0 0.2 0.2 {}
T {b9 to b5 scale with their capacitance, the rest at minimum width} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -560 0 0 {name=Rdelay1 L=30 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -590 0 0 {name=q500 lab=fast1}
C {devices/lab_pin.sym} 150 -530 0 0 {name=q501 lab=delay1}
C {devices/lab_pin.sym} 130 -560 2 0 {name=q502 lab=vss}
T {about 30 kohm} 190 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -560 0 0 {name=Cdelay1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -590 0 0 {name=q503 lab=delay1}
C {devices/lab_pin.sym} 350 -530 0 0 {name=q504 lab=vss}
T {53 fF, 1.6 ns with Rdelay1} 390 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 -560 0 0 {name=Rdelay2 L=30 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -590 0 0 {name=q505 lab=fast2}
C {devices/lab_pin.sym} 650 -530 0 0 {name=q506 lab=delay2}
C {devices/lab_pin.sym} 630 -560 2 0 {name=q507 lab=vss}
T {as Rdelay1} 690 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -560 0 0 {name=Cdelay2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -590 0 0 {name=q508 lab=delay2}
C {devices/lab_pin.sym} 850 -530 0 0 {name=q509 lab=vss}
T {as Cdelay1} 890 -540 0 0 0.2 0.2 {}
T {late release of the boost bottom} 2900 -460 0 0 0.25 0.25 {}
T {the bottom plate is held at vss until the boosted gate has risen, so the charge that the gate} 2900 -435 0 0 0.2 0.2 {}
T {takes from the boost capacitor no longer pulls the bottom plate below vss} 2900 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -340 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -370 0 0 {name=q0 lab=vdd}
C {devices/lab_pin.sym} 2980 -340 2 0 {name=q1 lab=hold}
C {devices/lab_pin.sym} 3020 -310 0 0 {name=q2 lab=late_fast}
C {devices/lab_pin.sym} 3020 -340 0 0 {name=q3 lab=vdd}
T {min} 3040 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -220 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -250 0 0 {name=q4 lab=late_fast}
C {devices/lab_pin.sym} 2980 -220 2 0 {name=q5 lab=hold}
C {devices/lab_pin.sym} 3020 -190 0 0 {name=q6 lab=vss}
C {devices/lab_pin.sym} 3020 -220 0 0 {name=q7 lab=vss}
T {min} 3040 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 -280 0 0 {name=Rlate L=30 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3250 -310 0 0 {name=q510 lab=late_fast}
C {devices/lab_pin.sym} 3250 -250 0 0 {name=q511 lab=late_slow}
C {devices/lab_pin.sym} 3230 -280 2 0 {name=q512 lab=vss}
T {about 30 kohm} 3290 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 -280 0 0 {name=Clate model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3450 -310 0 0 {name=q513 lab=late_slow}
C {devices/lab_pin.sym} 3450 -250 0 0 {name=q514 lab=vss}
T {102 fF, about 2 ns of release delay} 3490 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -340 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -370 0 0 {name=q8 lab=vdd}
C {devices/lab_pin.sym} 3680 -340 2 0 {name=q9 lab=late_slow}
C {devices/lab_pin.sym} 3720 -310 0 0 {name=q10 lab=hold_late}
C {devices/lab_pin.sym} 3720 -340 0 0 {name=q11 lab=vdd}
T {min} 3740 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -220 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -250 0 0 {name=q12 lab=hold_late}
C {devices/lab_pin.sym} 3680 -220 2 0 {name=q13 lab=late_slow}
C {devices/lab_pin.sym} 3720 -190 0 0 {name=q14 lab=vss}
C {devices/lab_pin.sym} 3720 -220 0 0 {name=q15 lab=vss}
T {min} 3740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -220 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3970 -250 0 0 {name=q16 lab=boost_bottom}
C {devices/lab_pin.sym} 3930 -220 2 0 {name=q17 lab=hold_late}
C {devices/lab_pin.sym} 3970 -190 0 0 {name=q18 lab=vss}
C {devices/lab_pin.sym} 3970 -220 0 0 {name=q19 lab=vss}
T {as M14} 3990 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -40 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 -70 0 0 {name=q20 lab=vdd}
C {devices/lab_pin.sym} 2430 -40 2 0 {name=q21 lab=hold}
C {devices/lab_pin.sym} 2470 -10 0 0 {name=q22 lab=off_stack}
C {devices/lab_pin.sym} 2470 -40 0 0 {name=q23 lab=vdd}
T {keeps off_stack at vdd while tracking} 2490 -20 0 0 0.2 0.2 {}
T {wire estimates} -100 680 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 780 0 0 {name=Cwire_gate value=10f m=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=p146 lab=gate}
C {devices/lab_pin.sym} 0 810 0 0 {name=p147 lab=vss}
C {devices/capa.sym} 150 780 0 0 {name=Cwire_top value=3f m=1}
C {devices/lab_pin.sym} 150 750 0 0 {name=p148 lab=boost_top}
C {devices/lab_pin.sym} 150 810 0 0 {name=p149 lab=vss}
C {devices/capa.sym} 300 780 0 0 {name=Cwire_bottom value=17f m=1}
C {devices/lab_pin.sym} 300 750 0 0 {name=p150 lab=boost_bottom}
C {devices/lab_pin.sym} 300 810 0 0 {name=p151 lab=vss}
C {devices/capa.sym} 450 780 0 0 {name=Cwire_vin value=20f m=1}
C {devices/lab_pin.sym} 450 750 0 0 {name=p152 lab=vin}
C {devices/lab_pin.sym} 450 810 0 0 {name=p153 lab=vss}
T {boost_bottom carries the metal3 plate of C1 (3 %) and its wiring} 0 850 0 0 0.2 0.2 {}
T {trk input filter} 4300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 -300 0 0 {name=Rtrk_in L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4300 -330 0 1 {name=la17 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 4300 -270 0 1 {name=la18 sig_type=std_logic lab=trk_slow}
C {devices/lab_pin.sym} 4280 -300 0 0 {name=la19 sig_type=std_logic lab=vss}
T {about 5 kohm} 4340 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -300 0 0 {name=Ctrk_in model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -330 0 1 {name=la20 sig_type=std_logic lab=trk_slow}
C {devices/lab_pin.sym} 4500 -270 0 1 {name=la21 sig_type=std_logic lab=vss}
T {53 fF, a 0.3 ns edge into the first stage, which then neither overshoots nor passes on the kit buffer's overshoot} 4540 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 100 0 0 {name=Chold model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4300 70 0 1 {name=la22 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4300 130 0 1 {name=la23 sig_type=std_logic lab=vss}
T {53 fF, slows hold so that track, late_fast and off_stack do not overshoot} 4340 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 100 0 0 {name=Cdelay4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4700 70 0 1 {name=la0 sig_type=std_logic lab=delay4}
C {devices/lab_pin.sym} 4700 130 0 1 {name=la1 sig_type=std_logic lab=vss}
T {20 fF, delay4 drives only M9 and M10 and overshot vdd by 20 mV} 4740 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 100 0 0 {name=Cpass model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 70 0 1 {name=la0 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 4500 130 0 1 {name=la1 sig_type=std_logic lab=boost_top}
T {20 fF to boost_top, so the rise of track through M17 no longer lifts pass_gate above vdd} 4540 135 0 0 0.2 0.2 {}
