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
T {It scales the output pair and is set per bit on the instance line.} -330 315 0 0 0.25 0.25 {}
T {enable complement} -100 -260 0 0 0.25 0.25 {}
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
T {pull-up gate, nand(d, en)} 200 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 0 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 320 -130 0 0 {name=p17 lab=gp}
C {devices/lab_pin.sym} 280 -160 2 0 {name=p18 lab=d}
C {devices/lab_pin.sym} 320 -160 0 0 {name=p19 lab=vdd}
T {fast rise} 340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 0 0 {name=p20 lab=vdd}
C {devices/lab_pin.sym} 520 -130 0 0 {name=p21 lab=gp}
C {devices/lab_pin.sym} 480 -160 2 0 {name=p22 lab=en}
C {devices/lab_pin.sym} 520 -160 0 0 {name=p23 lab=vdd}
T {fast rise} 540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -50 0 0 {name=p24 lab=gp}
C {devices/lab_pin.sym} 320 10 0 0 {name=p25 lab=stack_p}
C {devices/lab_pin.sym} 280 -20 2 0 {name=p26 lab=d}
C {devices/lab_pin.sym} 320 -20 0 0 {name=p27 lab=vss}
T {series pair} 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=p28 lab=stack_p}
C {devices/lab_pin.sym} 320 130 0 0 {name=p29 lab=vss}
C {devices/lab_pin.sym} 280 100 2 0 {name=p30 lab=en}
C {devices/lab_pin.sym} 320 100 0 0 {name=p31 lab=vss}
T {slow fall turns the pull-up on late} 340 120 0 0 0.2 0.2 {}
T {pull-down gate, nor(d, enb)} 700 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 0 {name=p32 lab=vdd}
C {devices/lab_pin.sym} 820 -130 0 0 {name=p33 lab=stack_n}
C {devices/lab_pin.sym} 780 -160 2 0 {name=p34 lab=d}
C {devices/lab_pin.sym} 820 -160 0 0 {name=p35 lab=vdd}
T {series pair} 840 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 0 {name=p36 lab=stack_n}
C {devices/lab_pin.sym} 820 -10 0 0 {name=p37 lab=gn}
C {devices/lab_pin.sym} 780 -40 2 0 {name=p38 lab=enb}
C {devices/lab_pin.sym} 820 -40 0 0 {name=p39 lab=vdd}
T {slow rise turns the pull-down on late} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=p40 lab=gn}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=p41 lab=vss}
C {devices/lab_pin.sym} 980 -40 2 0 {name=p42 lab=d}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=p43 lab=vss}
T {fast fall} 1040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=p44 lab=gn}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=p45 lab=vss}
C {devices/lab_pin.sym} 1180 -40 2 0 {name=p46 lab=enb}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=p47 lab=vss}
T {fast fall} 1240 -20 0 0 0.2 0.2 {}
T {output pair} 1400 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -120 0 0 {name=M11 L=0.35 W="'2*size'" nf=2 mult=1 ad="'1*(2*size)/2*0.29'" pd="'2*((2*size)/2+0.29)'" as="'2*(2*size)/2*0.29'" ps="'4*((2*size)/2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=p48 lab=vref}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=p49 lab=plate}
C {devices/lab_pin.sym} 1480 -120 2 0 {name=p50 lab=gp}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=p51 lab=vdd}
T {lvt, only 1.2 V of drive from vref} 1540 -100 0 0 0.2 0.2 {}
T {well on vdd, so a plate kicked above vref stays reverse biased} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=M12 L=0.15 W="'1*size'" nf=2 mult=1 ad="'1*(1*size)/2*0.29'" pd="'2*((1*size)/2+0.29)'" as="'2*(1*size)/2*0.29'" ps="'4*((1*size)/2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=p52 lab=plate}
C {devices/lab_pin.sym} 1520 90 0 0 {name=p53 lab=vss}
C {devices/lab_pin.sym} 1480 60 2 0 {name=p54 lab=gn}
C {devices/lab_pin.sym} 1520 60 0 0 {name=p55 lab=vss}
T {full vdd drive, plain threshold} 1540 80 0 0 0.2 0.2 {}
T {gate wiring estimates} 1300 200 0 0 0.25 0.25 {}
C {devices/capa.sym} 1300 300 0 0 {name=Cwire_gp value=2f m=1}
C {devices/lab_pin.sym} 1300 270 0 0 {name=p56 lab=gp}
C {devices/lab_pin.sym} 1300 330 0 0 {name=p57 lab=vss}
C {devices/capa.sym} 1450 300 0 0 {name=Cwire_gn value=2f m=1}
C {devices/lab_pin.sym} 1450 270 0 0 {name=p58 lab=gn}
C {devices/lab_pin.sym} 1450 330 0 0 {name=p59 lab=vss}
