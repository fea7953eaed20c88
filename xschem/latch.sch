v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=clk_cmp}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=cmp}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
T {strongarm} -100 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=Mclock L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 270 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 140 330 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 300 0 0 {name=l9 sig_type=std_logic lab=clk_cmp}
C {devices/lab_pin.sym} 140 300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {2/0.15 clocked tail} 180 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Minp L=1 W=16 nf=2 mult=1 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l11 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 20 180 0 1 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 150 0 0 {name=l13 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 150 0 1 {name=l14 sig_type=std_logic lab=vss}
T {16/1, 2 fingers, area for offset} 60 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=Minn L=1 W=16 nf=2 mult=1 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 120 0 1 {name=l15 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 270 180 0 1 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 230 150 0 0 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 270 150 0 1 {name=l18 sig_type=std_logic lab=vss}
T {as Minp} 310 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mcross_np L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l21 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {8/1, the largest share of offset} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mcross_nn L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l23 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 270 30 0 1 {name=l24 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 230 0 0 0 {name=l25 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 270 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {as Mcross_np} 310 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mcross_pp L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l28 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l29 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {1/0.5, small share of offset, saves current} 60 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -150 0 0 {name=Mcross_pn L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -180 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l32 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l33 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {as Mcross_pp} 310 -115 0 0 0.2 0.2 {}
T {precharge} 450 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=Mpre_regen_p L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l36 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l37 sig_type=std_logic lab=clk_cmp}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {0.5/0.15} 560 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=Mpre_regen_n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l40 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l41 sig_type=std_logic lab=clk_cmp}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {0.5/0.15} 760 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=Mpre_drain_p L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l44 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l45 sig_type=std_logic lab=clk_cmp}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {0.5/0.15} 960 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=Mpre_drain_n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l48 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l49 sig_type=std_logic lab=clk_cmp}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {0.5/0.15} 1160 -215 0 0 0.2 0.2 {}
T {buffers} 1350 -330 0 0 0.2 0.2 {}
T {The set reset latch loads its inputs by its stored state, which gave millivolts of hysteresis} 1350 -300 0 0 0.2 0.2 {}
T {when it hung on the regeneration nodes, so every regeneration node drives one equal inverter.} 1350 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=Mset_inv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l52 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l53 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {minimum inverters} 1460 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=Mset_inv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l55 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l57 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=Mset_b_inv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l60 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l61 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=Mset_b_inv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l63 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1620 -20 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l65 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=Mreset_inv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l68 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l69 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {minimum inverters} 1860 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -50 0 0 {name=Mreset_inv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l71 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l73 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=Mreset_b_inv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l76 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l77 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=Mreset_b_inv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l79 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l81 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l82 sig_type=std_logic lab=vss}
T {set reset latch} 450 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=Mset_p1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 130 0 1 {name=l84 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 480 100 0 0 {name=l85 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 520 100 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {minimum nand gates} 560 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=Mset_p2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 130 0 1 {name=l88 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 680 100 0 0 {name=l89 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 720 100 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=Mset_n1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l91 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 280 0 1 {name=l92 sig_type=std_logic lab=set_mid}
C {devices/lab_pin.sym} 480 250 0 0 {name=l93 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 520 250 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Mset_n2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l95 sig_type=std_logic lab=set_mid}
C {devices/lab_pin.sym} 520 430 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 400 0 0 {name=l97 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 520 400 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=Mreset_p1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 130 0 1 {name=l100 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 880 100 0 0 {name=l101 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 920 100 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=Mreset_p2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l104 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l105 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=Mreset_n1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l107 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 920 280 0 1 {name=l108 sig_type=std_logic lab=reset_mid}
C {devices/lab_pin.sym} 880 250 0 0 {name=l109 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 920 250 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mreset_n2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l111 sig_type=std_logic lab=reset_mid}
C {devices/lab_pin.sym} 920 430 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 400 0 0 {name=l113 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 400 0 1 {name=l114 sig_type=std_logic lab=vss}
T {output buffer} 1250 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=Mout_p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l116 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l117 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {1/0.15, drives the controller input} 1360 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=Mout_n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l119 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l121 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l122 sig_type=std_logic lab=vss}
T {wire estimates} -100 520 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 650 0 0 {name=Cwire_tail m=1 value=2f}
C {devices/lab_pin.sym} 0 620 0 1 {name=l123 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 0 680 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 120 650 0 0 {name=Cwire_drain_p m=1 value=1f}
C {devices/lab_pin.sym} 120 620 0 1 {name=l125 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 120 680 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 650 0 0 {name=Cwire_drain_n m=1 value=1f}
C {devices/lab_pin.sym} 240 620 0 1 {name=l127 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 240 680 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 650 0 0 {name=Cwire_regen_p m=1 value=2f}
C {devices/lab_pin.sym} 360 620 0 1 {name=l129 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 360 680 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 650 0 0 {name=Cwire_regen_n m=1 value=2f}
C {devices/lab_pin.sym} 480 620 0 1 {name=l131 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 480 680 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 650 0 0 {name=Cwire_set m=1 value=1f}
C {devices/lab_pin.sym} 600 620 0 1 {name=l133 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 600 680 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 650 0 0 {name=Cwire_reset m=1 value=1f}
C {devices/lab_pin.sym} 720 620 0 1 {name=l135 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 720 680 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/capa.sym} 840 650 0 0 {name=Cwire_set_b m=1 value=1f}
C {devices/lab_pin.sym} 840 620 0 1 {name=l137 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 840 680 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/capa.sym} 960 650 0 0 {name=Cwire_reset_b m=1 value=1f}
C {devices/lab_pin.sym} 960 620 0 1 {name=l139 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 960 680 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 650 0 0 {name=Cwire_q m=1 value=1f}
C {devices/lab_pin.sym} 1080 620 0 1 {name=l141 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1080 680 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 650 0 0 {name=Cwire_q_b m=1 value=1f}
C {devices/lab_pin.sym} 1200 620 0 1 {name=l143 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1200 680 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1320 650 0 0 {name=Cwire_cmp m=1 value=3f}
C {devices/lab_pin.sym} 1320 620 0 1 {name=l145 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1320 680 0 1 {name=l146 sig_type=std_logic lab=vss}
