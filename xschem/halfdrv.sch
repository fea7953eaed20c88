v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=dh}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=bh}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=bm}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=vss}
T {input inverter} -100 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=p7 lab=vdd}
C {devices/lab_pin.sym} 20 -130 0 0 {name=p8 lab=dh_b}
C {devices/lab_pin.sym} -20 -160 2 0 {name=p9 lab=dh_slow}
C {devices/lab_pin.sym} 20 -160 0 0 {name=p10 lab=vdd}
T {raises dh_b into the ramp capacitor in about 1 ns} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=p11 lab=dh_b}
C {devices/lab_pin.sym} 20 -10 0 0 {name=p12 lab=vss}
C {devices/lab_pin.sym} -20 -40 2 0 {name=p13 lab=dh_slow}
C {devices/lab_pin.sym} 20 -40 0 0 {name=p14 lab=vss}
T {min, lowers dh_b in 0.5 to 1 ns} 40 -20 0 0 0.2 0.2 {}
T {bm switch} 300 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=p15 lab=bm}
C {devices/lab_pin.sym} 420 -10 0 0 {name=p16 lab=vss}
C {devices/lab_pin.sym} 380 -40 2 0 {name=p17 lab=dh_b}
C {devices/lab_pin.sym} 420 -40 0 0 {name=p18 lab=vss}
T {min, its junction and channel charge come off the half step} 440 -20 0 0 0.2 0.2 {}
T {bh driver from vref} 700 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -160 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 0 {name=p19 lab=vref}
C {devices/lab_pin.sym} 820 -130 0 0 {name=p20 lab=bh}
C {devices/lab_pin.sym} 780 -160 2 0 {name=p21 lab=dh_b}
C {devices/lab_pin.sym} 820 -160 0 0 {name=p22 lab=vdd}
T {lvt for 1.2 V of drive from vref, well on vdd, L 1 so that M5 overpowers it} 840 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -40 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 0 {name=p23 lab=bh}
C {devices/lab_pin.sym} 820 -10 0 0 {name=p24 lab=vss}
C {devices/lab_pin.sym} 780 -40 2 0 {name=p25 lab=dh_b}
C {devices/lab_pin.sym} 820 -40 0 0 {name=p26 lab=vss}
T {lvt, holds bh at vss until M3 is off} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cslow model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=p33 lab=dh_b}
C {devices/lab_pin.sym} 0 230 0 0 {name=p34 lab=vss}
T {6 x 6 (76 fF), M3 lets go of bm gently and dh_b overshoots by under 10 mV} 20 235 0 0 0.2 0.2 {}
T {dh_b ramp} -100 100 0 0 0.25 0.25 {}
T {wire estimates} 300 100 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 200 0 0 {name=Cwire_dh_b value=1f m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=p27 lab=dh_b}
C {devices/lab_pin.sym} 300 230 0 0 {name=p28 lab=vss}
C {devices/capa.sym} 450 200 0 0 {name=Cwire_bm value=0.2f m=1}
C {devices/lab_pin.sym} 450 170 0 0 {name=p29 lab=bm}
C {devices/lab_pin.sym} 450 230 0 0 {name=p30 lab=vss}
T {halfdrv placed under the element} 470 235 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 200 0 0 {name=Cwire_bh value=1f m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=p31 lab=bh}
C {devices/lab_pin.sym} 600 230 0 0 {name=p32 lab=vss}
T {M5 has the lower threshold of the two nfets on dh_b. When dh rises it holds bh at vss until M3 is off,} -100 400 0 0 0.25 0.25 {}
T {so no charge leaves bm while bh rises. When dh falls it pulls bh down before M3 closes, so bm follows} -100 425 0 0 0.25 0.25 {}
T {bh back to vss and is not dragged below it.} -100 450 0 0 0.25 0.25 {}
T {dh input filter} 1100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 100 0 0 {name=Rdh_in L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 70 0 1 {name=la0 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 1100 130 0 1 {name=la1 sig_type=std_logic lab=dh_slow}
C {devices/lab_pin.sym} 1080 100 0 0 {name=la2 sig_type=std_logic lab=vss}
T {about 5 kohm} 1140 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=Cdh_in model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=la3 sig_type=std_logic lab=dh_slow}
C {devices/lab_pin.sym} 1300 130 0 1 {name=la4 sig_type=std_logic lab=vss}
T {53 fF, the inverter no longer sees the kit buffer's overshoot on dh} 1340 135 0 0 0.2 0.2 {}
