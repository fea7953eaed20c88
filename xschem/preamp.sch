v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=az}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=cal}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
T {input pair and tail} -100 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtop L=0.5 W=40 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {40/0.5, 8 fingers, near weak inversion for gm/I} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mref L=0.5 W=40 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l14 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 270 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 230 0 0 0 {name=l16 sig_type=std_logic lab=vref_held}
C {devices/lab_pin.sym} 270 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {as Mtop, gate on the held reference} 310 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 200 0 0 {name=Mtail L=2 W=48 nf=24 mult=1 ad=6.96 pd=54.96 as=7.54 ps=59.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 170 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 140 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 200 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 140 200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {48/2, 24 fingers of the bias diode, 48 uA: with 30 kohm loads the gain holds and tau is a quarter shorter than at 34 uA} 180 235 0 0 0.2 0.2 {}
T {loads and band limit} -100 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=Rload_n L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l23 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {30 um high-po, about 30 kohm, the drains sit 0.72 V below vdd as before} 40 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 -200 0 0 {name=Rload_p L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -170 0 1 {name=l26 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {as Rload_n} 290 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=Cband_p model=cap_mim_m3_1 W=10.4 L=10.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l28 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l29 sig_type=std_logic lab=vss}
T {220 fF to vss, sets tau, soaks latch kickback} 540 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -200 0 0 {name=Cband_n model=cap_mim_m3_1 W=10.4 L=10.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -230 0 1 {name=l30 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 650 -170 0 1 {name=l31 sig_type=std_logic lab=vss}
T {as Cband_p} 690 -165 0 0 0.2 0.2 {}
T {calibration band limit} 1600 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -200 0 0 {name=Mcal_p L=0.35 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l92 sig_type=std_logic lab=band_p}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l93 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l94 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {8/0.35 low threshold, 2 fingers, shared drain on the preamp side. A standard PMOS, |vth| about 1.05 V at ss_cold} 1760 -165 0 0 0.2 0.2 {}
T {against 0.99 V of drive from drains near 1 V, ran in weak inversion and spread the calibration noise from 51 to 63 uV.} 1760 -152 0 0 0.2 0.2 {}
T {Wider lowers the calibration noise a little, but every 4 um adds 0.5 % to tau in conversion.} 1760 -127 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -200 0 0 {name=Ccal_p model=cap_mim_m3_1 W=34.6 L=34.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -230 0 1 {name=l96 sig_type=std_logic lab=band_p}
C {devices/lab_pin.sym} 2100 -170 0 1 {name=l97 sig_type=std_logic lab=vss}
T {2.42 pF, keeps tau with the 30 kohm loads: 54 ns at ff_hot and 82 ns at ss_cold with the cal current on, 5 tau in 430 of the 453 ns before the fire} 2140 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=Mcal_n L=0.35 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l98 sig_type=std_logic lab=band_n}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l99 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l100 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {as Mcal_p} 1760 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=Ccal_n model=cap_mim_m3_1 W=34.6 L=34.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l102 sig_type=std_logic lab=band_n}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l103 sig_type=std_logic lab=vss}
T {as Ccal_p} 2140 35 0 0 0.2 0.2 {}
T {When cal is low each capacitor is left floating near the drain voltage, so the drain} 1600 100 0 0 0.2 0.2 {}
T {sees only the switch junction, which adds about 1 % to tau.} 1600 125 0 0 0.2 0.2 {}
T {offset storage} 700 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=18.55 L=18.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l32 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 30 0 1 {name=l33 sig_type=std_logic lab=drain_p}
T {700 fF, large against the latch input} 840 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 0 0 0 {name=Ccouple_n model=cap_mim_m3_1 W=18.55 L=18.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 950 30 0 1 {name=l35 sig_type=std_logic lab=drain_n}
T {as Ccouple_p} 990 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=Mclamp_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l36 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 820 280 0 1 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 250 0 0 {name=l38 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 820 250 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {minimum, little charge to store} 860 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 250 0 0 {name=Mclamp_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 220 0 1 {name=l40 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1070 280 0 1 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1030 250 0 0 {name=l42 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 1070 250 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {as Mclamp_p} 1110 285 0 0 0.2 0.2 {}
T {top plate reset} -100 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mreset L=0.18 W=60 nf=8 mult=1 ad=8.7 pd=62.32 as=10.88 ps=77.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l44 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 530 0 1 {name=l45 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 500 0 0 {name=l46 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 20 500 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {60/0.18, 8 fingers, 0.18 um cuts leakage at ff_hot} 60 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=Mreset_dummy L=0.18 W=30 nf=4 mult=1 ad=4.35 pd=31.16 as=6.525 ps=46.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l80 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 790 0 1 {name=l81 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 760 0 0 {name=l82 sig_type=std_logic lab=rst_late}
C {devices/lab_pin.sym} 20 760 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {half of Mreset, shorted, takes back its channel charge once it is off} 60 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 710 0 0 {name=Mrst_late_p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 680 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 740 0 1 {name=l85 sig_type=std_logic lab=rst_late}
C {devices/lab_pin.sym} 280 710 0 0 {name=l86 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 320 710 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 810 0 0 {name=Mrst_late_n L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 780 0 1 {name=l88 sig_type=std_logic lab=rst_late}
C {devices/lab_pin.sym} 320 840 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 810 0 0 {name=l90 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 320 810 0 1 {name=l91 sig_type=std_logic lab=vss}
T {turns the dummy on after the reset switch is off; 1.5 um holds rst_late against the dummy's gate when top falls} 360 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=Mrst_inv_p L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 480 0 1 {name=l49 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 280 450 0 0 {name=l50 sig_type=std_logic lab=rst_slow}
C {devices/lab_pin.sym} 320 450 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {2/0.15, drives the wide reset gate} 360 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=Mrst_inv_n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 520 0 1 {name=l52 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 320 580 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 550 0 0 {name=l54 sig_type=std_logic lab=rst_slow}
C {devices/lab_pin.sym} 320 550 0 1 {name=l55 sig_type=std_logic lab=vss}
T {1/0.15} 360 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=Maz_inv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 480 0 1 {name=l57 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 580 450 0 0 {name=l58 sig_type=std_logic lab=az_slow}
C {devices/lab_pin.sym} 620 450 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {minimum inverter} 660 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=Maz_inv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 1 {name=l60 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 620 580 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 550 0 0 {name=l62 sig_type=std_logic lab=az_slow}
C {devices/lab_pin.sym} 620 550 0 1 {name=l63 sig_type=std_logic lab=vss}
T {minimum inverter} 660 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=Mcal_inv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l105 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 980 750 0 0 {name=l106 sig_type=std_logic lab=cal_slow}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {minimum inverter, cal only changes at start-up} 1060 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=Mcal_inv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l108 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 850 0 0 {name=l110 sig_type=std_logic lab=cal_slow}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l111 sig_type=std_logic lab=vss}
T {The reset drain may sit up to 65 mV above vdd at ss_cold during the msb trial.} -100 620 0 0 0.2 0.2 {}
T {That forward bias passes femtoamperes and is accepted.} -100 645 0 0 0.2 0.2 {}
T {wire estimates} 900 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 550 0 0 {name=Cwire_tail m=1 value=3f}
C {devices/lab_pin.sym} 900 520 0 1 {name=l64 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 580 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1020 550 0 0 {name=Cwire_drain_p m=1 value=5f}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l66 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1140 550 0 0 {name=Cwire_drain_n m=1 value=5f}
C {devices/lab_pin.sym} 1140 520 0 1 {name=l68 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1140 580 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1260 550 0 0 {name=Cwire_outp m=1 value=3f}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l70 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1260 580 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1380 550 0 0 {name=Cwire_outn m=1 value=3f}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l72 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 580 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 550 0 0 {name=Cwire_rst_b m=1 value=5f}
C {devices/lab_pin.sym} 1500 520 0 1 {name=l74 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1500 580 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1620 550 0 0 {name=Cwire_az_b m=1 value=4f}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l76 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 1620 580 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1740 550 0 0 {name=Cwire_band_p m=1 value=5f}
C {devices/lab_pin.sym} 1740 520 0 1 {name=l112 sig_type=std_logic lab=band_p}
C {devices/lab_pin.sym} 1740 580 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1860 550 0 0 {name=Cwire_band_n m=1 value=5f}
C {devices/lab_pin.sym} 1860 520 0 1 {name=l114 sig_type=std_logic lab=band_n}
C {devices/lab_pin.sym} 1860 580 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1980 550 0 0 {name=Cwire_cal_b m=1 value=6f}
C {devices/lab_pin.sym} 1980 520 0 1 {name=l116 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 1980 580 0 1 {name=l117 sig_type=std_logic lab=vss}
T {calibration current} 2700 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -650 0 0 {name=Mfeed_hold_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -680 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -620 0 1 {name=l202 sig_type=std_logic lab=feed_p}
C {devices/lab_pin.sym} 2780 -650 0 0 {name=l203 sig_type=std_logic lab=cal_slow}
C {devices/lab_pin.sym} 2820 -650 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {1.68/0.15, keeps feed_p at vdd while cal is low; catches the kick of Mfeed_p as cal falls} 2860 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=Mfeed_p L=2 W=30 nf=15 mult=1 ad=4.64 pd=36.64 as=4.64 ps=36.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l206 sig_type=std_logic lab=feed_p}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l207 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {30/2, 15 fingers, five times Mfeed_diode, returns the extra 30 uA so the drains keep their conversion level} 2860 -365 0 0 0.2 0.2 {}
T {W/L = 15 keeps vdsat near 0.2 V in the 0.48 V left at ss_cold, and its gm near a quarter of the pair's.} 2860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=Mfeed_switch_p L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l209 sig_type=std_logic lab=feed_p}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l210 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l211 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {4/0.15, 2 fingers, under 0.1 V at 30 uA, one small drain on drain_p} 2860 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 50 0 0 {name=Mtail_cal_switch L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 20 0 1 {name=l213 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2820 80 0 1 {name=l214 sig_type=std_logic lab=tail_cal}
C {devices/lab_pin.sym} 2780 50 0 0 {name=l215 sig_type=std_logic lab=cal_slow}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l216 sig_type=std_logic lab=vss}
T {4/0.15, 2 fingers, one small drain on tail} 2860 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=Mtail_cal L=2 W=60 nf=30 mult=1 ad=8.7 pd=68.7 as=9.28 ps=73.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l217 sig_type=std_logic lab=tail_cal}
C {devices/lab_pin.sym} 2820 280 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l219 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l220 sig_type=std_logic lab=vss}
T {60/2, 30 fingers of the bias diode, 60 uA more while cal is high} 2860 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -650 0 0 {name=Mfeed_hold_n L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -680 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 -620 0 1 {name=l222 sig_type=std_logic lab=feed_n}
C {devices/lab_pin.sym} 3980 -650 0 0 {name=l223 sig_type=std_logic lab=cal_slow}
C {devices/lab_pin.sym} 4020 -650 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {as Mfeed_hold_p} 4060 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=Mfeed_n L=2 W=30 nf=15 mult=1 ad=4.64 pd=36.64 as=4.64 ps=36.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l226 sig_type=std_logic lab=feed_n}
C {devices/lab_pin.sym} 3980 -400 0 0 {name=l227 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {as Mfeed_p} 4060 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=Mfeed_switch_n L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l229 sig_type=std_logic lab=feed_n}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l230 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l231 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {as Mfeed_switch_p} 4060 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 50 0 0 {name=Mfeed_off L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 20 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 80 0 1 {name=l234 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 3980 50 0 0 {name=l235 sig_type=std_logic lab=cal_slow}
C {devices/lab_pin.sym} 4020 50 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {0.42/1, holds the feeds off while cal is low, and lifts feed_gate slowly so that Mfeed does not kick the feeds above vdd} 4060 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 250 0 0 {name=Mfeed_diode L=2 W=6 nf=3 mult=1 ad=1.16 pd=9.16 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 220 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 280 0 1 {name=l238 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 3980 250 0 0 {name=l239 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 4020 250 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {6/2, 3 fingers, one finger as in the feeds} 4060 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 450 0 0 {name=Mfeed_mirror_switch L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 420 0 1 {name=l241 sig_type=std_logic lab=feed_gate}
C {devices/lab_pin.sym} 4020 480 0 1 {name=l242 sig_type=std_logic lab=feed_mirror}
C {devices/lab_pin.sym} 3980 450 0 0 {name=l243 sig_type=std_logic lab=cal_slow}
C {devices/lab_pin.sym} 4020 450 0 1 {name=l244 sig_type=std_logic lab=vss}
T {1/0.15} 4060 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 650 0 0 {name=Mfeed_mirror L=2 W=6 nf=3 mult=1 ad=1.16 pd=9.16 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 620 0 1 {name=l245 sig_type=std_logic lab=feed_mirror}
C {devices/lab_pin.sym} 4020 680 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3980 650 0 0 {name=l247 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 4020 650 0 1 {name=l248 sig_type=std_logic lab=vss}
T {6/2, 3 fingers of the bias diode, 6 uA so feed_gate settles quickly at start-up} 4060 685 0 0 0.2 0.2 {}
T {While cal is low the extra tail, the feeds and their bias branch carry no current,} 2700 800 0 0 0.2 0.2 {}
T {and each drain sees only the junction of its feed switch.} 2700 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 -400 0 0 {name=Mlimit_p L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 -430 0 1 {name=llim0d sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 4580 -400 0 0 {name=llim0g sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 4620 -370 0 1 {name=llim0s sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 4620 -400 0 1 {name=llim0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 -400 0 0 {name=Mlimit_n L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5020 -430 0 1 {name=llim1d sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 4980 -400 0 0 {name=llim1g sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 5020 -370 0 1 {name=llim1s sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 5020 -400 0 1 {name=llim1b sig_type=std_logic lab=vss}
T {swing limit} 4500 -770 0 0 0.2 0.2 {}
T {2/0.5 lvt diodes across the drains, off near balance. They hold a saturated drain about 0.5 V from the other,} 4500 -300 0 0 0.2 0.2 {}
T {so the outputs stay well below vdd when the latch resets and kicks its high input up.} 4500 -275 0 0 0.2 0.2 {}
T {rst input filter} 5400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5400 -300 0 0 {name=Rrst_in L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 -330 0 1 {name=la26 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 5400 -270 0 1 {name=la27 sig_type=std_logic lab=rst_slow}
C {devices/lab_pin.sym} 5380 -300 0 0 {name=la28 sig_type=std_logic lab=vss}
T {about 5 kohm} 5440 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 -300 0 0 {name=Crst_in model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 -330 0 1 {name=la29 sig_type=std_logic lab=rst_slow}
C {devices/lab_pin.sym} 5600 -270 0 1 {name=la30 sig_type=std_logic lab=vss}
T {53 fF, a 0.3 ns edge into the first stage, which then neither overshoots nor passes on the kit buffer's overshoot} 5640 -265 0 0 0.2 0.2 {}
T {az input filter} 5400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5400 100 0 0 {name=Raz_in L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 70 0 1 {name=la31 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 5400 130 0 1 {name=la32 sig_type=std_logic lab=az_slow}
C {devices/lab_pin.sym} 5380 100 0 0 {name=la33 sig_type=std_logic lab=vss}
T {about 5 kohm} 5440 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 100 0 0 {name=Caz_in model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 70 0 1 {name=la34 sig_type=std_logic lab=az_slow}
C {devices/lab_pin.sym} 5600 130 0 1 {name=la35 sig_type=std_logic lab=vss}
T {53 fF, a 0.3 ns edge into the first stage, which then neither overshoots nor passes on the kit buffer's overshoot} 5640 135 0 0 0.2 0.2 {}
T {cal input filter} 5400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5400 500 0 0 {name=Rcal_in L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 470 0 1 {name=la36 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 5400 530 0 1 {name=la37 sig_type=std_logic lab=cal_slow}
C {devices/lab_pin.sym} 5380 500 0 0 {name=la38 sig_type=std_logic lab=vss}
T {about 5 kohm} 5440 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 500 0 0 {name=Ccal_in model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 470 0 1 {name=la39 sig_type=std_logic lab=cal_slow}
C {devices/lab_pin.sym} 5600 530 0 1 {name=la40 sig_type=std_logic lab=vss}
T {53 fF, a 0.3 ns edge into the first stage, which then neither overshoots nor passes on the kit buffer's overshoot} 5640 535 0 0 0.2 0.2 {}
T {held reference} 6000 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -300 0 0 {name=Mhold L=0.18 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6120 -330 0 1 {name=lh0 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 6120 -270 0 1 {name=lh1 sig_type=std_logic lab=vref_held}
C {devices/lab_pin.sym} 6080 -300 0 0 {name=lh2 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 6120 -300 0 1 {name=lh3 sig_type=std_logic lab=vdd}
T {12/0.18, 2 fingers, Mreset scaled to Chold, so both inputs take the same step as rst falls} 6160 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -50 0 0 {name=Mhold_dummy L=0.18 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6120 -80 0 1 {name=lh4 sig_type=std_logic lab=vref_held}
C {devices/lab_pin.sym} 6120 -20 0 1 {name=lh5 sig_type=std_logic lab=vref_held}
C {devices/lab_pin.sym} 6080 -50 0 0 {name=lh6 sig_type=std_logic lab=rst_late}
C {devices/lab_pin.sym} 6120 -50 0 1 {name=lh7 sig_type=std_logic lab=vdd}
T {half of Mhold, shorted, as Mreset_dummy} 6160 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 -300 0 0 {name=Chold model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6400 -330 0 1 {name=lh8 sig_type=std_logic lab=vref_held}
C {devices/lab_pin.sym} 6400 -270 0 1 {name=lh9 sig_type=std_logic lab=vss}
T {5.0 pF, a fifth of the top plate, leaves 27 to 31 uV of kT/C at 85 C} 6440 -265 0 0 0.2 0.2 {}
C {devices/capa.sym} 6400 -50 0 0 {name=Cwire_vref_held m=1 value=5f}
C {devices/lab_pin.sym} 6400 -80 0 1 {name=lh10 sig_type=std_logic lab=vref_held}
C {devices/lab_pin.sym} 6400 -20 0 1 {name=lh11 sig_type=std_logic lab=vss}
T {wire estimate} 6440 -15 0 0 0.2 0.2 {}
T {The reference gate holds vref as sampled with the top plate, so the pin's recovery after} 6000 100 0 0 0.2 0.2 {}
T {a plate switches reaches the comparison only through the share of the array at vref.} 6000 125 0 0 0.2 0.2 {}
