.subckt core vin vref trk rst az cal en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dd dh trim34 trim33
+ trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21
+ trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk_cmp cmp vdd vss

* sampling
xboot vin trk b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vdd vss boot

* capacitor array
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd bh bm t9_6 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 t8_6 t8_5
+ t8_4 t8_3 t8_2 t8_1 t8_0 t7_6 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 t6_6 t6_5 t6_4 t6_3 t6_2
+ t6_1 t6_0 t5_6 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0 vss cdac

* half-step element, driven with the lower group in calibration only
xhalf dh bh bm vref vdd vss halfdrv

* trim switches
xtrim9_6 b9 t9_6 trim34 vdd vss trimsw size=8
xtrim9_5 b9 t9_5 trim33 vdd vss trimsw size=4
xtrim9_4 b9 t9_4 trim32 vdd vss trimsw size=2
xtrim9_3 b9 t9_3 trim31 vdd vss trimsw
xtrim9_2 b9 t9_2 trim30 vdd vss trimsw
xtrim9_1 b9 t9_1 trim29 vdd vss trimsw
xtrim9_0 b9 t9_0 trim28 vdd vss trimsw
xtrim8_6 b8 t8_6 trim27 vdd vss trimsw size=8
xtrim8_5 b8 t8_5 trim26 vdd vss trimsw size=4
xtrim8_4 b8 t8_4 trim25 vdd vss trimsw size=2
xtrim8_3 b8 t8_3 trim24 vdd vss trimsw
xtrim8_2 b8 t8_2 trim23 vdd vss trimsw
xtrim8_1 b8 t8_1 trim22 vdd vss trimsw
xtrim8_0 b8 t8_0 trim21 vdd vss trimsw
xtrim7_6 b7 t7_6 trim20 vdd vss trimsw size=8
xtrim7_5 b7 t7_5 trim19 vdd vss trimsw size=4
xtrim7_4 b7 t7_4 trim18 vdd vss trimsw size=2
xtrim7_3 b7 t7_3 trim17 vdd vss trimsw
xtrim7_2 b7 t7_2 trim16 vdd vss trimsw
xtrim7_1 b7 t7_1 trim15 vdd vss trimsw
xtrim7_0 b7 t7_0 trim14 vdd vss trimsw
xtrim6_6 b6 t6_6 trim13 vdd vss trimsw size=8
xtrim6_5 b6 t6_5 trim12 vdd vss trimsw size=4
xtrim6_4 b6 t6_4 trim11 vdd vss trimsw size=2
xtrim6_3 b6 t6_3 trim10 vdd vss trimsw
xtrim6_2 b6 t6_2 trim9 vdd vss trimsw
xtrim6_1 b6 t6_1 trim8 vdd vss trimsw
xtrim6_0 b6 t6_0 trim7 vdd vss trimsw
xtrim5_6 b5 t5_6 trim6 vdd vss trimsw size=8
xtrim5_5 b5 t5_5 trim5 vdd vss trimsw size=4
xtrim5_4 b5 t5_4 trim4 vdd vss trimsw size=2
xtrim5_3 b5 t5_3 trim3 vdd vss trimsw
xtrim5_2 b5 t5_2 trim2 vdd vss trimsw
xtrim5_1 b5 t5_1 trim1 vdd vss trimsw
xtrim5_0 b5 t5_0 trim0 vdd vss trimsw

* plate drivers
xdrv9 d9 en b9 vref vdd vss dacdrv size=8
xdrv8 d8 en b8 vref vdd vss dacdrv size=4
xdrv7 d7 en b7 vref vdd vss dacdrv size=2
xdrv6 d6 en b6 vref vdd vss dacdrv size=1
xdrv5 d5 en b5 vref vdd vss dacdrv size=1
xdrv4 d4 en b4 vref vdd vss dacdrv size=1
xdrv3 d3 en b3 vref vdd vss dacdrv size=1
xdrv2 d2 en b2 vref vdd vss dacdrv size=1
xdrv1 d1 en b1 vref vdd vss dacdrv size=1
xdrv0 d0 en b0 vref vdd vss dacdrv size=1
xdrvd dd en bd vref vdd vss dacdrv size=1

* plate ballast, 7 x 7 (100 fF) on C0 to C4 and the dummy
* these light plates landed first, and the falling top plate and their neighbours'
* wiring then dragged them up to 57 mV below vss at ff_cold
xballast_d bd vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
xballast_0 b0 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
xballast_1 b1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
xballast_2 b2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
xballast_3 b3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
xballast_4 b4 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1

* comparator
xbias ibias vdd vss bias
xpre top vref rst az cal outp outn ibias vdd vss preamp
xlatch outn outp clk_cmp cmp vdd vss latch

.ends core
