v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=bit}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=t}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} -300 200 0 0 {name=p26 lab=size=1}
T {size reaches the .subckt line as the label of this last pin.} -330 250 0 0 0.25 0.25 {}
T {It scales the park device with the element, set on the instance line.} -330 275 0 0 0.25 0.25 {}
T {complement of on} -100 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=p6 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 0 {name=p7 lab=onb}
C {devices/lab_pin.sym} -20 -80 2 0 {name=p8 lab=on_slow}
C {devices/lab_pin.sym} 20 -80 0 0 {name=p9 lab=vdd}
T {min, static} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=p10 lab=onb}
C {devices/lab_pin.sym} 20 70 0 0 {name=p11 lab=vss}
C {devices/lab_pin.sym} -20 40 2 0 {name=p12 lab=on_slow}
C {devices/lab_pin.sym} 20 40 0 0 {name=p13 lab=vss}
T {min, static} 40 60 0 0 0.2 0.2 {}
T {transmission gate} 300 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 0 {name=p14 lab=bit}
C {devices/lab_pin.sym} 420 -50 0 0 {name=p15 lab=t}
C {devices/lab_pin.sym} 380 -80 2 0 {name=p16 lab=on_slow}
C {devices/lab_pin.sym} 420 -80 0 0 {name=p17 lab=vss}
T {lvt, carries the low inputs} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 80 0 0 {name=M4 L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 0 {name=p18 lab=bit}
C {devices/lab_pin.sym} 420 110 0 0 {name=p19 lab=t}
C {devices/lab_pin.sym} 380 80 2 0 {name=p20 lab=onb}
C {devices/lab_pin.sym} 420 80 0 0 {name=p21 lab=vdd}
T {lvt at its shortest length, carries the high inputs} 440 100 0 0 0.2 0.2 {}
T {plain-threshold devices leave the mid-range in subthreshold at ss_cold} 300 180 0 0 0.2 0.2 {}
T {disabled element} 700 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=M5 L=0.15 W="'1.26*size'" nf=1 mult=1 ad="'1.26*size*0.29'" pd="'2*(1.26*size+0.29)'" as="'1.26*size*0.29'" ps="'2*(1.26*size+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 10 0 0 {name=p22 lab=t}
C {devices/lab_pin.sym} 820 70 0 0 {name=p23 lab=vss}
C {devices/lab_pin.sym} 780 40 2 0 {name=p24 lab=onb}
C {devices/lab_pin.sym} 820 40 0 0 {name=p25 lab=vss}
T {parks t at vss, width with the element so that a falling top plate} 840 60 0 0 0.2 0.2 {}
T {cannot kick t below vss (-0.21 V at 0.42 um for 64 units, -0.056 V at 0.42 um for 4 units)} 840 85 0 0 0.2 0.2 {}
T {on input filter} 1200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 100 0 0 {name=Ron_in L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 0 1 {name=la0 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1200 130 0 1 {name=la1 sig_type=std_logic lab=on_slow}
C {devices/lab_pin.sym} 1180 100 0 0 {name=la2 sig_type=std_logic lab=vss}
T {about 5 kohm} 1240 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=Con_in model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=la3 sig_type=std_logic lab=on_slow}
C {devices/lab_pin.sym} 1400 130 0 1 {name=la4 sig_type=std_logic lab=vss}
T {53 fF, a 0.3 ns edge into the first stage, which then neither overshoots nor passes on the kit buffer's overshoot} 1440 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=Conb model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 1 {name=la0 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1600 130 0 1 {name=la1 sig_type=std_logic lab=vss}
T {53 fF, the park turns on over about 1 ns, so a falling element no longer kicks its neighbours below vss} 1640 135 0 0 0.2 0.2 {}
