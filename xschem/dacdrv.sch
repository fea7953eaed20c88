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
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=p8 lab=vdd}
C {devices/lab_pin.sym} 20 -130 0 0 {name=p9 lab=enb}
C {devices/lab_pin.sym} -20 -160 2 0 {name=p10 lab=en_slow}
C {devices/lab_pin.sym} 20 -160 0 0 {name=p11 lab=vdd}
T {wide, holds enb against the gates it drives} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=p12 lab=enb}
C {devices/lab_pin.sym} 20 -10 0 0 {name=p13 lab=vss}
C {devices/lab_pin.sym} -20 -40 2 0 {name=p14 lab=en_slow}
C {devices/lab_pin.sym} 20 -40 0 0 {name=p15 lab=vss}
T {wide} 40 -20 0 0 0.2 0.2 {}
T {pull-up gate, nand(d, en)} 300 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 0 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 420 -130 0 0 {name=p17 lab=gp}
C {devices/lab_pin.sym} 380 -160 2 0 {name=p18 lab=d_slow}
C {devices/lab_pin.sym} 420 -160 0 0 {name=p19 lab=vdd}
T {fast rise} 440 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 0 {name=p20 lab=vdd}
C {devices/lab_pin.sym} 620 -130 0 0 {name=p21 lab=gp}
C {devices/lab_pin.sym} 580 -160 2 0 {name=p22 lab=en_slow}
C {devices/lab_pin.sym} 620 -160 0 0 {name=p23 lab=vdd}
T {fast rise} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -50 0 0 {name=p24 lab=gp}
C {devices/lab_pin.sym} 420 10 0 0 {name=p25 lab=stack_p}
C {devices/lab_pin.sym} 380 -20 2 0 {name=p26 lab=d_slow}
C {devices/lab_pin.sym} 420 -20 0 0 {name=p27 lab=vss}
T {series pair} 440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=p28 lab=stack_p}
C {devices/lab_pin.sym} 420 130 0 0 {name=p29 lab=vss}
C {devices/lab_pin.sym} 380 100 2 0 {name=p30 lab=en_slow}
C {devices/lab_pin.sym} 420 100 0 0 {name=p31 lab=vss}
T {slow fall turns the pull-up on after the pull-downs are off} 440 120 0 0 0.2 0.2 {}
T {pull-down gates} 1000 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -280 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -310 0 0 {name=p32 lab=vdd}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=p33 lab=weak_stack}
C {devices/lab_pin.sym} 1080 -280 2 0 {name=p34 lab=d_slow}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=p35 lab=vdd}
T {series pair} 1140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -160 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -190 0 0 {name=p36 lab=weak_stack}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=p37 lab=gn}
C {devices/lab_pin.sym} 1080 -160 2 0 {name=p38 lab=enb}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=p39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -40 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=p40 lab=gn}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=p41 lab=vss}
C {devices/lab_pin.sym} 1080 -40 2 0 {name=p42 lab=d_slow}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=p43 lab=vss}
T {0.84, still turns the pull-downs off first; at 2 um it lifted gn above vdd as d rose} 1140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 50 0 0 {name=p44 lab=gn}
C {devices/lab_pin.sym} 1120 110 0 0 {name=p45 lab=vss}
C {devices/lab_pin.sym} 1080 80 2 0 {name=p46 lab=enb}
C {devices/lab_pin.sym} 1120 80 0 0 {name=p47 lab=vss}
T {min} 1140 100 0 0 0.2 0.2 {}
T {nor(d, enb) on gn, then two always-on limiters charge the weak gate gw and the strong gate gs} 1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -280 0 0 {name=M13 L=0.5 W="'0.42*size'" nf=1 mult=1 ad="'0.42*size*0.29'" pd="'2*(0.42*size+0.29)'" as="'0.42*size*0.29'" ps="'2*(0.42*size+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -310 0 0 {name=p48 lab=gn}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=p49 lab=gw}
C {devices/lab_pin.sym} 1480 -280 2 0 {name=p50 lab=vss}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=p51 lab=vdd}
T {weak gate limiter, width follows the load} 1540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -190 0 0 {name=p52 lab=gw}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=p53 lab=vss}
C {devices/lab_pin.sym} 1480 -160 2 0 {name=p54 lab=d_slow}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=p55 lab=vss}
T {0.84, fast fall; at 2 um it lifted gw 24 mV above vdd as d rose} 1540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -40 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=p56 lab=gw}
C {devices/lab_pin.sym} 1520 -10 0 0 {name=p57 lab=vss}
C {devices/lab_pin.sym} 1480 -40 2 0 {name=p58 lab=enb}
C {devices/lab_pin.sym} 1520 -40 0 0 {name=p59 lab=vss}
T {min} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M15 L="'size < 1.5 ? 0.15 : (size < 3 ? 2 : 4)'" W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=p60 lab=gn}
C {devices/lab_pin.sym} 1520 290 0 0 {name=p61 lab=gs}
C {devices/lab_pin.sym} 1480 260 2 0 {name=p62 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 0 {name=p63 lab=vdd}
T {strong gate limiter, L 4, L 2 at size 2 and minimum at size 1, so that small plates are held before top comes back; at L 8 the channel it forms as gn rises took gs 0.05 V below vss} 1540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 350 0 0 {name=p64 lab=gs}
C {devices/lab_pin.sym} 1520 410 0 0 {name=p65 lab=vss}
C {devices/lab_pin.sym} 1480 380 2 0 {name=p66 lab=d_slow}
C {devices/lab_pin.sym} 1520 380 0 0 {name=p67 lab=vss}
T {0.84, still fast} 1540 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=p68 lab=gs}
C {devices/lab_pin.sym} 1520 530 0 0 {name=p69 lab=vss}
C {devices/lab_pin.sym} 1480 500 2 0 {name=p70 lab=enb}
C {devices/lab_pin.sym} 1520 500 0 0 {name=p71 lab=vss}
T {min} 1540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 380 0 0 {name=Cramp model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 350 0 0 {name=p72 lab=gs}
C {devices/lab_pin.sym} 1750 410 0 0 {name=p73 lab=vss}
T {11.3 x 11.3 ramp (0.26 pF), twice the old one for the same ramp with the shorter M15} 1770 415 0 0 0.2 0.2 {}
T {The weak pull-down lowers a plate at about the rate the pull-up raises one, so the floating top plate} -100 620 0 0 0.25 0.25 {}
T {moves slowly and neither a rising plate nor a plate held at vss is dragged below vss. The strong} -100 645 0 0 0.25 0.25 {}
T {pull-down takes over later and holds the plate while other plates move the top plate.} -100 670 0 0 0.25 0.25 {}
T {The limiters have their gates on vss and see no fast edge, because a long-channel gate driven by a} -100 705 0 0 0.25 0.25 {}
T {fast edge lets its weakly driven output overshoot the rails.} -100 730 0 0 0.25 0.25 {}
T {From the controller edge, gw reaches 0.5 V after about 1 ns at ff_hot and 2 ns at ss_cold,} -100 765 0 0 0.2 0.2 {}
T {gs after about 40 to 47 ns and 90 to 100 ns, and within 1 ns at size 1.} -100 790 0 0 0.2 0.2 {}
T {output devices} 1900 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -280 0 0 {name=M11 L=0.35 W="'2*size'" nf=2 mult=1 ad="'1*(2*size)/2*0.29'" pd="'2*((2*size)/2+0.29)'" as="'2*(2*size)/2*0.29'" ps="'4*((2*size)/2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -310 0 0 {name=p74 lab=vref}
C {devices/lab_pin.sym} 2020 -250 0 0 {name=p75 lab=plate}
C {devices/lab_pin.sym} 1980 -280 2 0 {name=p76 lab=gp}
C {devices/lab_pin.sym} 2020 -280 0 0 {name=p77 lab=vdd}
T {lvt, only 1.2 V of drive from vref} 2040 -260 0 0 0.2 0.2 {}
T {well on vdd, so a plate kicked above vref stays reverse biased} 2040 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M12 L="'size < 1.5 ? 0.5 : 1'" W="'0.75*size'" nf=1 mult=1 ad="'0.75*size*0.29'" pd="'2*(0.75*size+0.29)'" as="'0.75*size*0.29'" ps="'2*(0.75*size+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=p78 lab=plate}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=p79 lab=vss}
C {devices/lab_pin.sym} 1980 -100 2 0 {name=p80 lab=gw}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=p81 lab=vss}
T {weak, 0.75 size/1, near the pull-up's rate; L 0.5 at size 1, whose small plates land first and must hold while top comes down; twice as wide took b5 to -0.10 V at ss_cold} 2040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 0 0 {name=M19 L=0.15 W="'3*size'" nf=2 mult=1 ad="'1*(3*size)/2*0.29'" pd="'2*((3*size)/2+0.29)'" as="'2*(3*size)/2*0.29'" ps="'4*((3*size)/2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 50 0 0 {name=p82 lab=plate}
C {devices/lab_pin.sym} 2020 110 0 0 {name=p83 lab=vss}
C {devices/lab_pin.sym} 1980 80 2 0 {name=p84 lab=gs}
C {devices/lab_pin.sym} 2020 80 0 0 {name=p85 lab=vss}
T {strong, three times size, holds a low plate within 20 mV of vss while C9 moves top} 2040 100 0 0 0.2 0.2 {}
T {gate wiring estimates} 1900 600 0 0 0.25 0.25 {}
C {devices/capa.sym} 1900 700 0 0 {name=Cwire_gp value=2f m=1}
C {devices/lab_pin.sym} 1900 670 0 0 {name=p86 lab=gp}
C {devices/lab_pin.sym} 1900 730 0 0 {name=p87 lab=vss}
C {devices/capa.sym} 2050 700 0 0 {name=Cwire_gn value=2f m=1}
C {devices/lab_pin.sym} 2050 670 0 0 {name=p88 lab=gn}
C {devices/lab_pin.sym} 2050 730 0 0 {name=p89 lab=vss}
C {devices/capa.sym} 2200 700 0 0 {name=Cwire_gw value=2f m=1}
C {devices/lab_pin.sym} 2200 670 0 0 {name=p90 lab=gw}
C {devices/lab_pin.sym} 2200 730 0 0 {name=p91 lab=vss}
C {devices/capa.sym} 2350 700 0 0 {name=Cwire_gs value=2f m=1}
C {devices/lab_pin.sym} 2350 670 0 0 {name=p92 lab=gs}
C {devices/lab_pin.sym} 2350 730 0 0 {name=p93 lab=vss}
T {d input filter} 2600 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 100 0 0 {name=Rd_in L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 70 0 1 {name=la5 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 2600 130 0 1 {name=la6 sig_type=std_logic lab=d_slow}
C {devices/lab_pin.sym} 2580 100 0 0 {name=la7 sig_type=std_logic lab=vss}
T {about 5 kohm} 2640 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 100 0 0 {name=Cd_in model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 70 0 1 {name=la8 sig_type=std_logic lab=d_slow}
C {devices/lab_pin.sym} 2800 130 0 1 {name=la9 sig_type=std_logic lab=vss}
T {53 fF, a 0.3 ns edge into the first stage, which then neither overshoots nor passes on the kit buffer's overshoot} 2840 135 0 0 0.2 0.2 {}
T {en input filter} 2600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 500 0 0 {name=Ren_in L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 470 0 1 {name=la10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2600 530 0 1 {name=la11 sig_type=std_logic lab=en_slow}
C {devices/lab_pin.sym} 2580 500 0 0 {name=la12 sig_type=std_logic lab=vss}
T {about 5 kohm} 2640 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 500 0 0 {name=Cen_in model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 470 0 1 {name=la13 sig_type=std_logic lab=en_slow}
C {devices/lab_pin.sym} 2800 530 0 1 {name=la14 sig_type=std_logic lab=vss}
T {53 fF, a 0.3 ns edge into the first stage, which then neither overshoots nor passes on the kit buffer's overshoot} 2840 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 900 0 0 {name=Cenb model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 870 0 1 {name=la15 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2600 930 0 1 {name=la16 sig_type=std_logic lab=vss}
T {20 fF, holds enb within the rails when gn, gw and gs fall} 2640 935 0 0 0.2 0.2 {}
