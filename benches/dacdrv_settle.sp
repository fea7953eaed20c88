dacdrv settling and plate minima on the c9 and c8 plates

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlogic vdd_logic 0 {vdd}
Vbank vdd_bank 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 2
Cref vref 0 100n

* controller edges through kit buffers
* single steps: C9 up at 1 us and down at 2 us, C8 up at 3 us and down at 4 us, top floating
* calibration: C9 rises while every lower plate falls at 5 us, the reverse at 6.5 us
* conversion: b9 falls while b8 rises at 8 us
* the top plate is reset before each of the last three, in the configuration it leaves
Ven en_source 0 PWL(0 0 10n 0 11n {vdd})
Vrst rst_source 0 PWL(0 {vdd} 90n {vdd} 91n 0 4500n 0 4501n {vdd} 4900n {vdd} 4901n 0
+ 6000n 0 6001n {vdd} 6400n {vdd} 6401n 0 7500n 0 7501n {vdd} 7900n {vdd} 7901n 0)
Vaz az_source 0 PWL(0 {vdd} 240n {vdd} 241n 0 4500n 0 4501n {vdd} 4950n {vdd} 4951n 0
+ 6000n 0 6001n {vdd} 6450n {vdd} 6451n 0 7500n 0 7501n {vdd} 7950n {vdd} 7951n 0)
Vd9 d9_source 0 PWL(0 0 1000n 0 1001n {vdd} 2000n {vdd} 2001n 0 5000n 0 5001n {vdd}
+ 6500n {vdd} 6501n 0 7600n 0 7601n {vdd} 8000n {vdd} 8001n 0)
Vd8 d8_source 0 PWL(0 0 3000n 0 3001n {vdd} 4000n {vdd} 4001n 0 4600n 0 4601n {vdd}
+ 5000n {vdd} 5001n 0 6500n 0 6501n {vdd} 7600n {vdd} 7601n 0 8000n 0 8001n {vdd})
Vlower lower_source 0 PWL(0 0 4600n 0 4601n {vdd} 5000n {vdd} 5001n 0 6500n 0 6501n {vdd}
+ 7600n {vdd} 7601n 0)
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
Xen en_source vss vss vdd_logic vdd_logic en sky130_fd_sc_hd__buf_4
Xrst rst_source vss vss vdd_logic vdd_logic rst sky130_fd_sc_hd__buf_2
Xaz az_source vss vss vdd_logic vdd_logic az sky130_fd_sc_hd__buf_2
Xd9 d9_source vss vss vdd_logic vdd_logic d9 sky130_fd_sc_hd__buf_2
Xd8 d8_source vss vss vdd_logic vdd_logic d8 sky130_fd_sc_hd__buf_2
Xlower lower_source vss vss vdd_logic vdd_logic lower sky130_fd_sc_hd__buf_4
Xlow low_source vss vss vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2
Xhigh high_source vss vss vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2

* driver bank at the sizes core uses, on its own supply
Xdrv_b9 d9 en b9 vref vdd_bank vss dacdrv size=8
Xdrv_b8 d8 en b8 vref vdd_bank vss dacdrv size=4
Xdrv_b7 lower en b7 vref vdd_bank vss dacdrv size=2
Xdrv_b6 lower en b6 vref vdd_bank vss dacdrv size=1
Xdrv_b5 lower en b5 vref vdd_bank vss dacdrv size=1
Xdrv_b4 lower en b4 vref vdd_bank vss dacdrv size=1
Xdrv_b3 lower en b3 vref vdd_bank vss dacdrv size=1
Xdrv_b2 lower en b2 vref vdd_bank vss dacdrv size=1
Xdrv_b1 lower en b1 vref vdd_bank vss dacdrv size=1
Xdrv_b0 lower en b0 vref vdd_bank vss dacdrv size=1
Xdrv_bd lower en bd vref vdd_bank vss dacdrv size=1

* plate ballast as in core
Xballast_d bd vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
Xballast_0 b0 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
Xballast_1 b1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
Xballast_2 b2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
Xballast_3 b3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
Xballast_4 b4 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1

* trim switches at mid-scale, only the 64-unit element enabled
Xtrim9_6 b9 t9_6 high vdd_bank vss trimsw
Xtrim9_5 b9 t9_5 low vdd_bank vss trimsw
Xtrim9_4 b9 t9_4 low vdd_bank vss trimsw
Xtrim9_3 b9 t9_3 low vdd_bank vss trimsw
Xtrim9_2 b9 t9_2 low vdd_bank vss trimsw
Xtrim9_1 b9 t9_1 low vdd_bank vss trimsw
Xtrim9_0 b9 t9_0 low vdd_bank vss trimsw
Xtrim8_6 b8 t8_6 high vdd_bank vss trimsw
Xtrim8_5 b8 t8_5 low vdd_bank vss trimsw
Xtrim8_4 b8 t8_4 low vdd_bank vss trimsw
Xtrim8_3 b8 t8_3 low vdd_bank vss trimsw
Xtrim8_2 b8 t8_2 low vdd_bank vss trimsw
Xtrim8_1 b8 t8_1 low vdd_bank vss trimsw
Xtrim8_0 b8 t8_0 low vdd_bank vss trimsw
Xtrim7_6 b7 t7_6 high vdd_bank vss trimsw
Xtrim7_5 b7 t7_5 low vdd_bank vss trimsw
Xtrim7_4 b7 t7_4 low vdd_bank vss trimsw
Xtrim7_3 b7 t7_3 low vdd_bank vss trimsw
Xtrim7_2 b7 t7_2 low vdd_bank vss trimsw
Xtrim7_1 b7 t7_1 low vdd_bank vss trimsw
Xtrim7_0 b7 t7_0 low vdd_bank vss trimsw
Xtrim6_6 b6 t6_6 high vdd_bank vss trimsw
Xtrim6_5 b6 t6_5 low vdd_bank vss trimsw
Xtrim6_4 b6 t6_4 low vdd_bank vss trimsw
Xtrim6_3 b6 t6_3 low vdd_bank vss trimsw
Xtrim6_2 b6 t6_2 low vdd_bank vss trimsw
Xtrim6_1 b6 t6_1 low vdd_bank vss trimsw
Xtrim6_0 b6 t6_0 low vdd_bank vss trimsw
Xtrim5_6 b5 t5_6 high vdd_bank vss trimsw
Xtrim5_5 b5 t5_5 low vdd_bank vss trimsw
Xtrim5_4 b5 t5_4 low vdd_bank vss trimsw
Xtrim5_3 b5 t5_3 low vdd_bank vss trimsw
Xtrim5_2 b5 t5_2 low vdd_bank vss trimsw
Xtrim5_1 b5 t5_1 low vdd_bank vss trimsw
Xtrim5_0 b5 t5_0 low vdd_bank vss trimsw

* dac, and the preamp on top
Xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 0 t9_6 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 t8_6 t8_5 t8_4
+ t8_3 t8_2 t8_1 t8_0 t7_6 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 t6_6 t6_5 t6_4 t6_3 t6_2 t6_1 t6_0
+ t5_6 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0 vss cdac
Xpreamp top vref rst az 0 outp outn ibias vdd vss preamp
Xbias ibias vdd vss bias

.options reltol=1e-5 vntol=1e-7 abstol=1e-13
.save v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bd) v(top) i(vbank) i(vref)
.save v(d9) v(d8) v(lower) v(en) v(vref) v(vdd_bank) v(vss)
.save v(xdrv_b9.en_slow) v(xdrv_b9.d_slow) v(xdrv_b9.enb) v(xdrv_b9.gp) v(xdrv_b9.stack_p) v(xdrv_b9.weak_stack) v(xdrv_b9.gn) v(xdrv_b9.gw) v(xdrv_b9.gs)
.save v(xdrv_b8.en_slow) v(xdrv_b8.d_slow) v(xdrv_b8.enb) v(xdrv_b8.gp) v(xdrv_b8.stack_p) v(xdrv_b8.weak_stack) v(xdrv_b8.gn) v(xdrv_b8.gw) v(xdrv_b8.gs)
.save v(xdrv_b5.en_slow) v(xdrv_b5.d_slow) v(xdrv_b5.enb) v(xdrv_b5.gp) v(xdrv_b5.stack_p) v(xdrv_b5.weak_stack) v(xdrv_b5.gn) v(xdrv_b5.gw) v(xdrv_b5.gs)
.save v(xdrv_b0.en_slow) v(xdrv_b0.d_slow) v(xdrv_b0.enb) v(xdrv_b0.gp) v(xdrv_b0.stack_p) v(xdrv_b0.weak_stack) v(xdrv_b0.gn) v(xdrv_b0.gw) v(xdrv_b0.gs)
.save v(xdrv_bd.en_slow) v(xdrv_bd.d_slow) v(xdrv_bd.enb) v(xdrv_bd.gp) v(xdrv_bd.stack_p) v(xdrv_bd.weak_stack) v(xdrv_bd.gn) v(xdrv_bd.gw) v(xdrv_bd.gs)

.control
tran 0.1n 9000n 0 0.5n

* error 140.625 ns after each controller edge, the low phase at 55 % duty, against the level at the end of the step
meas tran c9_up_at find v(b9) at=1141.125n
meas tran c9_up_end find v(b9) at=1880.5n
let c9_up_mv = abs(c9_up_at - c9_up_end) * 1e3
meas tran c9_down_at find v(b9) at=2141.125n
meas tran c9_down_end find v(b9) at=2880.5n
let c9_down_mv = abs(c9_down_at - c9_down_end) * 1e3
meas tran c8_up_at find v(b8) at=3141.125n
meas tran c8_up_end find v(b8) at=3880.5n
let c8_up_mv = abs(c8_up_at - c8_up_end) * 1e3
meas tran c8_down_at find v(b8) at=4141.125n
meas tran c8_down_end find v(b8) at=4480.5n
let c8_down_mv = abs(c8_down_at - c8_down_end) * 1e3
let settle_error_mv = max(max(c9_up_mv, c9_down_mv), max(c8_up_mv, c8_down_mv))
print c9_up_mv c9_down_mv c8_up_mv c8_down_mv settle_error_mv

* the rising plate of each exchange
meas tran cal_c9_at find v(b9) at=5141.125n
meas tran cal_c9_end find v(b9) at=5880.5n
let cal_c9_up_mv = abs(cal_c9_at - cal_c9_end) * 1e3
meas tran cal_c8_at find v(b8) at=6641.125n
meas tran cal_c8_end find v(b8) at=7380.5n
let cal_c8_up_mv = abs(cal_c8_at - cal_c8_end) * 1e3
meas tran trial_b8_at find v(b8) at=8141.125n
meas tran trial_b8_end find v(b8) at=8880.5n
let trial_b8_up_mv = abs(trial_b8_at - trial_b8_end) * 1e3
let exchange_mv = max(max(cal_c9_up_mv, cal_c8_up_mv), trial_b8_up_mv)
print cal_c9_up_mv cal_c8_up_mv trial_b8_up_mv exchange_mv

* lowest plates from 100 ns on, untrimmed b0 to b4 and dummy, trimmed b5 to b9
let late = time gt 100n
let lowest = 10 + 0 * time
foreach net b4 b3 b2 b1 b0 bd
  let lowest = lowest * (lowest le v($net)) + v($net) * (lowest gt v($net))
end
let untrimmed = lowest + 10 * (1 - late)
let lowest = 10 + 0 * time
foreach net b9 b8 b7 b6 b5
  let lowest = lowest * (lowest le v($net)) + v($net) * (lowest gt v($net))
end
let trimmed = lowest + 10 * (1 - late)
let plate_min_v = vecmin(untrimmed)
let trimmed_plate_min_v = vecmin(trimmed)
print plate_min_v trimmed_plate_min_v

* the same in each exchange
meas tran cal_up_untrimmed_v min untrimmed from=5000n to=6000n
meas tran cal_up_trimmed_v min trimmed from=5000n to=6000n
meas tran cal_down_untrimmed_v min untrimmed from=6500n to=7500n
meas tran cal_down_trimmed_v min trimmed from=6500n to=7500n
meas tran trial_untrimmed_v min untrimmed from=8000n to=9000n
meas tran trial_trimmed_v min trimmed from=8000n to=9000n
meas tran top_max_v max v(top) from=100n to=9000n

* largest |Vgs|, |Vgd| and |Vds| of every device in the b9, b8, b5, b0 and dummy drivers, and |Vgb| while it is off,
* that is while neither Vgs nor Vgd turns it on by 0.5 V
* each device is six words: name, polarity (1 nmos, -1 pmos), drain, gate, source, bulk,
* taken from the netlist of dacdrv, so the list must change with the cell
* a net that was not saved leaves 1000 V for its device, so the figure fails rather than skipping it
define stress(d, g, s, b, k) max(max(vecmax(abs(g - s)), vecmax(abs(g - d))), max(vecmax(abs(d - s)), vecmax(abs(g - b) * ((k * (g - s)) lt 0.5) * ((k * (g - d)) lt 0.5))))
let driver_peak_v = 0
set worst = none
let field = 0
foreach word
+ xdrv_b9.m1 -1 xdrv_b9.enb xdrv_b9.en_slow vdd_bank vdd_bank
+ xdrv_b9.m2 1 xdrv_b9.enb xdrv_b9.en_slow vss vss
+ xdrv_b9.m3 -1 xdrv_b9.gp xdrv_b9.d_slow vdd_bank vdd_bank
+ xdrv_b9.m4 -1 xdrv_b9.gp xdrv_b9.en_slow vdd_bank vdd_bank
+ xdrv_b9.m5 1 xdrv_b9.gp xdrv_b9.d_slow xdrv_b9.stack_p vss
+ xdrv_b9.m6 1 xdrv_b9.stack_p xdrv_b9.en_slow vss vss
+ xdrv_b9.m7 -1 xdrv_b9.weak_stack xdrv_b9.d_slow vdd_bank vdd_bank
+ xdrv_b9.m8 -1 xdrv_b9.gn xdrv_b9.enb xdrv_b9.weak_stack vdd_bank
+ xdrv_b9.m9 1 xdrv_b9.gn xdrv_b9.d_slow vss vss
+ xdrv_b9.m10 1 xdrv_b9.gn xdrv_b9.enb vss vss
+ xdrv_b9.m13 -1 xdrv_b9.gw vss xdrv_b9.gn vdd_bank
+ xdrv_b9.m14 1 xdrv_b9.gw xdrv_b9.d_slow vss vss
+ xdrv_b9.m16 1 xdrv_b9.gw xdrv_b9.enb vss vss
+ xdrv_b9.m15 -1 xdrv_b9.gs vss xdrv_b9.gn vdd_bank
+ xdrv_b9.m17 1 xdrv_b9.gs xdrv_b9.d_slow vss vss
+ xdrv_b9.m18 1 xdrv_b9.gs xdrv_b9.enb vss vss
+ xdrv_b9.m11 -1 b9 xdrv_b9.gp vref vdd_bank
+ xdrv_b9.m12 1 b9 xdrv_b9.gw vss vss
+ xdrv_b9.m19 1 b9 xdrv_b9.gs vss vss
+ xdrv_b8.m1 -1 xdrv_b8.enb xdrv_b8.en_slow vdd_bank vdd_bank
+ xdrv_b8.m2 1 xdrv_b8.enb xdrv_b8.en_slow vss vss
+ xdrv_b8.m3 -1 xdrv_b8.gp xdrv_b8.d_slow vdd_bank vdd_bank
+ xdrv_b8.m4 -1 xdrv_b8.gp xdrv_b8.en_slow vdd_bank vdd_bank
+ xdrv_b8.m5 1 xdrv_b8.gp xdrv_b8.d_slow xdrv_b8.stack_p vss
+ xdrv_b8.m6 1 xdrv_b8.stack_p xdrv_b8.en_slow vss vss
+ xdrv_b8.m7 -1 xdrv_b8.weak_stack xdrv_b8.d_slow vdd_bank vdd_bank
+ xdrv_b8.m8 -1 xdrv_b8.gn xdrv_b8.enb xdrv_b8.weak_stack vdd_bank
+ xdrv_b8.m9 1 xdrv_b8.gn xdrv_b8.d_slow vss vss
+ xdrv_b8.m10 1 xdrv_b8.gn xdrv_b8.enb vss vss
+ xdrv_b8.m13 -1 xdrv_b8.gw vss xdrv_b8.gn vdd_bank
+ xdrv_b8.m14 1 xdrv_b8.gw xdrv_b8.d_slow vss vss
+ xdrv_b8.m16 1 xdrv_b8.gw xdrv_b8.enb vss vss
+ xdrv_b8.m15 -1 xdrv_b8.gs vss xdrv_b8.gn vdd_bank
+ xdrv_b8.m17 1 xdrv_b8.gs xdrv_b8.d_slow vss vss
+ xdrv_b8.m18 1 xdrv_b8.gs xdrv_b8.enb vss vss
+ xdrv_b8.m11 -1 b8 xdrv_b8.gp vref vdd_bank
+ xdrv_b8.m12 1 b8 xdrv_b8.gw vss vss
+ xdrv_b8.m19 1 b8 xdrv_b8.gs vss vss
+ xdrv_b5.m1 -1 xdrv_b5.enb xdrv_b5.en_slow vdd_bank vdd_bank
+ xdrv_b5.m2 1 xdrv_b5.enb xdrv_b5.en_slow vss vss
+ xdrv_b5.m3 -1 xdrv_b5.gp xdrv_b5.d_slow vdd_bank vdd_bank
+ xdrv_b5.m4 -1 xdrv_b5.gp xdrv_b5.en_slow vdd_bank vdd_bank
+ xdrv_b5.m5 1 xdrv_b5.gp xdrv_b5.d_slow xdrv_b5.stack_p vss
+ xdrv_b5.m6 1 xdrv_b5.stack_p xdrv_b5.en_slow vss vss
+ xdrv_b5.m7 -1 xdrv_b5.weak_stack xdrv_b5.d_slow vdd_bank vdd_bank
+ xdrv_b5.m8 -1 xdrv_b5.gn xdrv_b5.enb xdrv_b5.weak_stack vdd_bank
+ xdrv_b5.m9 1 xdrv_b5.gn xdrv_b5.d_slow vss vss
+ xdrv_b5.m10 1 xdrv_b5.gn xdrv_b5.enb vss vss
+ xdrv_b5.m13 -1 xdrv_b5.gw vss xdrv_b5.gn vdd_bank
+ xdrv_b5.m14 1 xdrv_b5.gw xdrv_b5.d_slow vss vss
+ xdrv_b5.m16 1 xdrv_b5.gw xdrv_b5.enb vss vss
+ xdrv_b5.m15 -1 xdrv_b5.gs vss xdrv_b5.gn vdd_bank
+ xdrv_b5.m17 1 xdrv_b5.gs xdrv_b5.d_slow vss vss
+ xdrv_b5.m18 1 xdrv_b5.gs xdrv_b5.enb vss vss
+ xdrv_b5.m11 -1 b5 xdrv_b5.gp vref vdd_bank
+ xdrv_b5.m12 1 b5 xdrv_b5.gw vss vss
+ xdrv_b5.m19 1 b5 xdrv_b5.gs vss vss
+ xdrv_b0.m1 -1 xdrv_b0.enb xdrv_b0.en_slow vdd_bank vdd_bank
+ xdrv_b0.m2 1 xdrv_b0.enb xdrv_b0.en_slow vss vss
+ xdrv_b0.m3 -1 xdrv_b0.gp xdrv_b0.d_slow vdd_bank vdd_bank
+ xdrv_b0.m4 -1 xdrv_b0.gp xdrv_b0.en_slow vdd_bank vdd_bank
+ xdrv_b0.m5 1 xdrv_b0.gp xdrv_b0.d_slow xdrv_b0.stack_p vss
+ xdrv_b0.m6 1 xdrv_b0.stack_p xdrv_b0.en_slow vss vss
+ xdrv_b0.m7 -1 xdrv_b0.weak_stack xdrv_b0.d_slow vdd_bank vdd_bank
+ xdrv_b0.m8 -1 xdrv_b0.gn xdrv_b0.enb xdrv_b0.weak_stack vdd_bank
+ xdrv_b0.m9 1 xdrv_b0.gn xdrv_b0.d_slow vss vss
+ xdrv_b0.m10 1 xdrv_b0.gn xdrv_b0.enb vss vss
+ xdrv_b0.m13 -1 xdrv_b0.gw vss xdrv_b0.gn vdd_bank
+ xdrv_b0.m14 1 xdrv_b0.gw xdrv_b0.d_slow vss vss
+ xdrv_b0.m16 1 xdrv_b0.gw xdrv_b0.enb vss vss
+ xdrv_b0.m15 -1 xdrv_b0.gs vss xdrv_b0.gn vdd_bank
+ xdrv_b0.m17 1 xdrv_b0.gs xdrv_b0.d_slow vss vss
+ xdrv_b0.m18 1 xdrv_b0.gs xdrv_b0.enb vss vss
+ xdrv_b0.m11 -1 b0 xdrv_b0.gp vref vdd_bank
+ xdrv_b0.m12 1 b0 xdrv_b0.gw vss vss
+ xdrv_b0.m19 1 b0 xdrv_b0.gs vss vss
+ xdrv_bd.m1 -1 xdrv_bd.enb xdrv_bd.en_slow vdd_bank vdd_bank
+ xdrv_bd.m2 1 xdrv_bd.enb xdrv_bd.en_slow vss vss
+ xdrv_bd.m3 -1 xdrv_bd.gp xdrv_bd.d_slow vdd_bank vdd_bank
+ xdrv_bd.m4 -1 xdrv_bd.gp xdrv_bd.en_slow vdd_bank vdd_bank
+ xdrv_bd.m5 1 xdrv_bd.gp xdrv_bd.d_slow xdrv_bd.stack_p vss
+ xdrv_bd.m6 1 xdrv_bd.stack_p xdrv_bd.en_slow vss vss
+ xdrv_bd.m7 -1 xdrv_bd.weak_stack xdrv_bd.d_slow vdd_bank vdd_bank
+ xdrv_bd.m8 -1 xdrv_bd.gn xdrv_bd.enb xdrv_bd.weak_stack vdd_bank
+ xdrv_bd.m9 1 xdrv_bd.gn xdrv_bd.d_slow vss vss
+ xdrv_bd.m10 1 xdrv_bd.gn xdrv_bd.enb vss vss
+ xdrv_bd.m13 -1 xdrv_bd.gw vss xdrv_bd.gn vdd_bank
+ xdrv_bd.m14 1 xdrv_bd.gw xdrv_bd.d_slow vss vss
+ xdrv_bd.m16 1 xdrv_bd.gw xdrv_bd.enb vss vss
+ xdrv_bd.m15 -1 xdrv_bd.gs vss xdrv_bd.gn vdd_bank
+ xdrv_bd.m17 1 xdrv_bd.gs xdrv_bd.d_slow vss vss
+ xdrv_bd.m18 1 xdrv_bd.gs xdrv_bd.enb vss vss
+ xdrv_bd.m11 -1 bd xdrv_bd.gp vref vdd_bank
+ xdrv_bd.m12 1 bd xdrv_bd.gw vss vss
+ xdrv_bd.m19 1 bd xdrv_bd.gs vss vss
  let field = field + 1
  if field = 1
    set name = $word
  end
  if field = 2
    let polarity = $word
  end
  if field = 3
    set drain = $word
  end
  if field = 4
    set gate = $word
  end
  if field = 5
    set source = $word
  end
  if field = 6
    let peak = 1e3
    let peak = stress(v($drain), v($gate), v($source), v($word), polarity)
    if peak > driver_peak_v
      let driver_peak_v = peak
      set worst = $name
    end
    let field = 0
  end
end
print driver_peak_v
echo "worst driver device: $worst"

* charge drawn from the reference by the C9 step, recovery of the 100 nF included
meas tran ref_c9 integ i(vref) from=1000n to=2000n
let ref_charge_c9_pc = -ref_c9 * 1e12
print ref_charge_c9_pc

* driver bank and trim switch supply
meas tran idd avg i(vbank) from=0 to=9000n
let idd_ua = -idd * 1e6
print idd_ua
.endc
.end
