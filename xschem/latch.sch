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

T {clock driver} -100 -1530 0 0 0.2 0.2 {}
T {The precharge lets go first and the tail follows, each over a few nanoseconds, so that no node is} -100 -1505 0 0 0.2 0.2 {}
T {kicked past the rails. clk_cmp reaches only Rin, whose filter keeps the kit buffer's edge off the gates.} -100 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -1400 0 0 {name=Rin L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -1430 0 1 {name=l1 sig_type=std_logic lab=clk_cmp}
C {devices/lab_pin.sym} -100 -1370 0 1 {name=l2 sig_type=std_logic lab=clk_in}
C {devices/lab_pin.sym} -120 -1400 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 10 kohm, with Cin a 0.3 ns edge at the first gate} -60 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1400 0 0 {name=Cin model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1430 0 1 {name=l4 sig_type=std_logic lab=clk_in}
C {devices/lab_pin.sym} 200 -1370 0 1 {name=l5 sig_type=std_logic lab=vss}
T {about 9 fF, with Rin a filter on the input edge} 240 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1400 0 0 {name=Mclk_in_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1430 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -1370 0 1 {name=l7 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 480 -1400 0 0 {name=l8 sig_type=std_logic lab=clk_in}
C {devices/lab_pin.sym} 520 -1400 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {minimum inverter, little overlap against Cclk_b} 560 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1250 0 0 {name=Mclk_in_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1280 0 1 {name=l10 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 520 -1220 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -1250 0 0 {name=l12 sig_type=std_logic lab=clk_in}
C {devices/lab_pin.sym} 520 -1250 0 1 {name=l13 sig_type=std_logic lab=vss}
T {minimum} 560 -1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1400 0 0 {name=Cclk_b model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1430 0 1 {name=l14 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 800 -1370 0 1 {name=l15 sig_type=std_logic lab=vss}
T {about 20 fF, a 0.2 ns edge on clk_b} 840 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1400 0 0 {name=Mpre_drive_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1430 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -1370 0 1 {name=l17 sig_type=std_logic lab=pre_drive}
C {devices/lab_pin.sym} 1080 -1400 0 0 {name=l18 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1120 -1400 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {minimum, Rpre sets the edge} 1160 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1250 0 0 {name=Mpre_drive_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1280 0 1 {name=l20 sig_type=std_logic lab=pre_drive}
C {devices/lab_pin.sym} 1120 -1220 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -1250 0 0 {name=l22 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1120 -1250 0 1 {name=l23 sig_type=std_logic lab=vss}
T {minimum} 1160 -1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -1400 0 0 {name=Rpre L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -1430 0 1 {name=l24 sig_type=std_logic lab=pre_drive}
C {devices/lab_pin.sym} 1400 -1370 0 1 {name=l25 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 1380 -1400 0 0 {name=l26 sig_type=std_logic lab=vss}
T {about 60 kohm, with Cpre and the gates a time constant of about 2.5 ns} 1440 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -1400 0 0 {name=Cpre model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1430 0 1 {name=l27 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 1700 -1370 0 1 {name=l28 sig_type=std_logic lab=vss}
T {about 35 fF, with Rpre a slow release} 1740 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1400 0 0 {name=Mdelay_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1430 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -1370 0 1 {name=l30 sig_type=std_logic lab=clk_delay}
C {devices/lab_pin.sym} 1980 -1400 0 0 {name=l31 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 2020 -1400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {minimum, starts the tail once clk_pre is past mid-rail} 2060 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1250 0 0 {name=Mdelay_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1280 0 1 {name=l33 sig_type=std_logic lab=clk_delay}
C {devices/lab_pin.sym} 2020 -1220 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -1250 0 0 {name=l35 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 2020 -1250 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum} 2060 -1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -1400 0 0 {name=Cdelay model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1430 0 1 {name=l37 sig_type=std_logic lab=clk_delay}
C {devices/lab_pin.sym} 2300 -1370 0 1 {name=l38 sig_type=std_logic lab=vss}
T {about 20 fF, keeps the edge of clk_delay slow} 2340 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1400 0 0 {name=Mtail_drive_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1430 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -1370 0 1 {name=l40 sig_type=std_logic lab=tail_drive}
C {devices/lab_pin.sym} 2580 -1400 0 0 {name=l41 sig_type=std_logic lab=clk_delay}
C {devices/lab_pin.sym} 2620 -1400 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {minimum, Rtail sets the edge} 2660 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1250 0 0 {name=Mtail_drive_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1280 0 1 {name=l43 sig_type=std_logic lab=tail_drive}
C {devices/lab_pin.sym} 2620 -1220 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 -1250 0 0 {name=l45 sig_type=std_logic lab=clk_delay}
C {devices/lab_pin.sym} 2620 -1250 0 1 {name=l46 sig_type=std_logic lab=vss}
T {minimum} 2660 -1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -1400 0 0 {name=Rtail L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -1430 0 1 {name=l47 sig_type=std_logic lab=tail_drive}
C {devices/lab_pin.sym} 2900 -1370 0 1 {name=l48 sig_type=std_logic lab=clk_tail}
C {devices/lab_pin.sym} 2880 -1400 0 0 {name=l49 sig_type=std_logic lab=vss}
T {about 20 kohm, with Ctail a tail gate edge of about 1 ns} 2940 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -1400 0 0 {name=Ctail model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -1430 0 1 {name=l50 sig_type=std_logic lab=clk_tail}
C {devices/lab_pin.sym} 3200 -1370 0 1 {name=l51 sig_type=std_logic lab=vss}
T {about 20 fF, with Rtail a slow tail edge} 3240 -1365 0 0 0.2 0.2 {}
T {strongarm} -100 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -250 0 0 {name=Mclock L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -280 0 1 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l54 sig_type=std_logic lab=clk_tail}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l55 sig_type=std_logic lab=vss}
T {1/0.5, weak, so the pair's channels fill from the tail and not from the drains} -40 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -400 0 0 {name=Minp L=0.5 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -430 0 1 {name=l56 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -80 -370 0 1 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l58 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l59 sig_type=std_logic lab=vss}
T {32/0.5, 4 fingers, 16 um2 for offset, short so its channel fills in time, narrow so its overlap barely loads the preamp} -40 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=Minn L=0.5 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l60 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l62 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l63 sig_type=std_logic lab=vss}
T {as Minp} 560 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -550 0 0 {name=Mcross_np L=0.5 W=16 nf=2 mult=1 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -580 0 1 {name=l64 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} -80 -520 0 1 {name=l65 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -120 -550 0 0 {name=l66 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} -80 -550 0 1 {name=l67 sig_type=std_logic lab=vss}
T {16/0.5, 2 fingers, short so its channel charge does not lift the high node} -40 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -550 0 0 {name=Mcross_nn L=0.5 W=16 nf=2 mult=1 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -580 0 1 {name=l68 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 520 -520 0 1 {name=l69 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 480 -550 0 0 {name=l70 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l71 sig_type=std_logic lab=vss}
T {as Mcross_np} 560 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -700 0 0 {name=Mcross_pp L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -730 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -670 0 1 {name=l73 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} -120 -700 0 0 {name=l74 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} -80 -700 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {1/0.5, small share of offset, saves current} -40 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=Mcross_pn L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l77 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l78 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {as Mcross_pp} 560 -665 0 0 0.2 0.2 {}
T {precharge and equalisers} 1200 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=Mpre_regen_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l81 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l82 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {minimum, least charge into the node at the release} 1260 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -700 0 0 {name=Mpre_regen_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l85 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l86 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {as Mpre_regen_p} 1760 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=Mpre_drain_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l89 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l90 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {as Mpre_regen_p} 2260 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -700 0 0 {name=Mpre_drain_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -670 0 1 {name=l93 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l94 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 2720 -700 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {as Mpre_regen_p} 2760 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=Meq_regen L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l96 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l97 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l98 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {1/0.15, pulls the high node down before the cross pair can lift it at reset} 1260 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -500 0 0 {name=Meq_drain L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l100 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l101 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l102 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {minimum, equal drains at the release} 2260 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -250 0 0 {name=Cregen_p model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -280 0 1 {name=l104 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 1200 -220 0 1 {name=l105 sig_type=std_logic lab=vss}
T {about 20 fF, takes the release and channel charge} 1240 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -250 0 0 {name=Cregen_n model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -280 0 1 {name=l106 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 1500 -220 0 1 {name=l107 sig_type=std_logic lab=vss}
T {as Cregen_p} 1540 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -250 0 0 {name=Cdrain_p model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -280 0 1 {name=l108 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1800 -220 0 1 {name=l109 sig_type=std_logic lab=vss}
T {as Cregen_p} 1840 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -250 0 0 {name=Cdrain_n model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l110 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l111 sig_type=std_logic lab=vss}
T {as Cregen_p} 2140 -215 0 0 0.2 0.2 {}
T {buffers} -100 -30 0 0 0.2 0.2 {}
T {Every regeneration node drives one equal inverter, so the set-reset latch cannot load them unequally.} -100 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 100 0 0 {name=Mset_inv_p L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 70 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 130 0 1 {name=l113 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -120 100 0 0 {name=l114 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} -80 100 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {0.84/0.3, long for a slower edge on set} -40 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 250 0 0 {name=Mset_inv_n L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 220 0 1 {name=l116 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -80 280 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 250 0 0 {name=l118 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} -80 250 0 1 {name=l119 sig_type=std_logic lab=vss}
T {0.42/0.3, as long as the pmos} -40 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=Mreset_inv_p L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 130 0 1 {name=l121 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 480 100 0 0 {name=l122 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 520 100 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {as Mset_inv_p} 560 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=Mreset_inv_n L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l124 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 520 280 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 250 0 0 {name=l126 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 520 250 0 1 {name=l127 sig_type=std_logic lab=vss}
T {as Mset_inv_n} 560 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=Cset model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l128 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l129 sig_type=std_logic lab=vss}
T {about 9 fF, with the long inverter a slow edge on set} 1140 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=Creset model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l130 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l131 sig_type=std_logic lab=vss}
T {as Cset} 1440 135 0 0 0.2 0.2 {}
T {set reset latch} -100 470 0 0 0.2 0.2 {}
T {Single pull-downs against a weak keeper leave no stacked node for an edge to pull past the rails.} -100 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=Mset_pull L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 570 0 1 {name=l132 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} -80 630 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 600 0 0 {name=l134 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -80 600 0 1 {name=l135 sig_type=std_logic lab=vss}
T {0.84/0.15, beats the keeper at every corner} -40 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=Mreset_pull L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l136 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 630 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 600 0 0 {name=l138 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 520 600 0 1 {name=l139 sig_type=std_logic lab=vss}
T {as Mset_pull} 560 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 800 0 0 {name=Mkeep_q_p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 770 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 830 0 1 {name=l141 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -120 800 0 0 {name=l142 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} -80 800 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {0.42/0.5, weak keeper} -40 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 950 0 0 {name=Mkeep_q_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 920 0 1 {name=l144 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -80 980 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 950 0 0 {name=l146 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} -80 950 0 1 {name=l147 sig_type=std_logic lab=vss}
T {minimum, holds q low} -40 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=Mkeep_q_b_p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 830 0 1 {name=l149 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 480 800 0 0 {name=l150 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 800 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {as Mkeep_q_p} 560 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 950 0 0 {name=Mkeep_q_b_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 920 0 1 {name=l152 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 520 980 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 950 0 0 {name=l154 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 950 0 1 {name=l155 sig_type=std_logic lab=vss}
T {minimum} 560 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=Cq model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l156 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l157 sig_type=std_logic lab=vss}
T {about 35 fF, slows the keeper's edges} 1140 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=Cq_b model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l158 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l159 sig_type=std_logic lab=vss}
T {as Cq} 1440 635 0 0 0.2 0.2 {}
T {output buffer} 2000 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=Mout_p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l161 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l162 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {1/0.15, drives the controller input} 2060 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=Mout_n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l164 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l166 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l167 sig_type=std_logic lab=vss}
T {0.5/0.15, half of Mout_p} 2060 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=Ccmp model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l168 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l169 sig_type=std_logic lab=vss}
T {about 35 fF, keeps the output edge from overshooting} 2440 635 0 0 0.2 0.2 {}
T {wire estimates} -100 1170 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 1300 0 0 {name=Cwire_tail m=1 value=2f}
C {devices/lab_pin.sym} -100 1270 0 1 {name=l170 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -100 1330 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/capa.sym} 20 1300 0 0 {name=Cwire_drain_p m=1 value=1f}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l172 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/capa.sym} 140 1300 0 0 {name=Cwire_drain_n m=1 value=1f}
C {devices/lab_pin.sym} 140 1270 0 1 {name=l174 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 140 1330 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 1300 0 0 {name=Cwire_regen_p m=1 value=2f}
C {devices/lab_pin.sym} 260 1270 0 1 {name=l176 sig_type=std_logic lab=regen_p}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/capa.sym} 380 1300 0 0 {name=Cwire_regen_n m=1 value=2f}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l178 sig_type=std_logic lab=regen_n}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 1300 0 0 {name=Cwire_set m=1 value=1f}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l180 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/capa.sym} 620 1300 0 0 {name=Cwire_reset m=1 value=1f}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l182 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/capa.sym} 740 1300 0 0 {name=Cwire_q m=1 value=1f}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l184 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l185 sig_type=std_logic lab=vss}
C {devices/capa.sym} 860 1300 0 0 {name=Cwire_q_b m=1 value=1f}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l186 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 1300 0 0 {name=Cwire_cmp m=1 value=3f}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l188 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 1300 0 0 {name=Cwire_clk_b m=1 value=1f}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l190 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1220 1300 0 0 {name=Cwire_clk_pre m=1 value=2f}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l192 sig_type=std_logic lab=clk_pre}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1340 1300 0 0 {name=Cwire_clk_delay m=1 value=1f}
C {devices/lab_pin.sym} 1340 1270 0 1 {name=l194 sig_type=std_logic lab=clk_delay}
C {devices/lab_pin.sym} 1340 1330 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1460 1300 0 0 {name=Cwire_clk_tail m=1 value=1f}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l196 sig_type=std_logic lab=clk_tail}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l197 sig_type=std_logic lab=vss}
