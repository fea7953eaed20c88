v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
T {reference} -100 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=Rref L=560 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
T {560 um high-po, about 560 kohm, 2 uA at tt} 40 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdiode L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {2/2, one finger of the preamp tail} 60 35 0 0 0.2 0.2 {}
T {wire estimate} -100 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 250 0 0 {name=Cwire_ibias m=1 value=5f}
C {devices/lab_pin.sym} 0 220 0 1 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 280 0 1 {name=l12 sig_type=std_logic lab=vss}
