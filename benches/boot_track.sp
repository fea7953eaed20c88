boot tracking on the dac at 0 V, 1.2 V and a 0.377 V/us ramp

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlogic vdd_logic 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 2
Cref vref 0 100n

* input through 100 ohm, 0 V, 1.2 V, then a ramp across the third tracking window
Vin vin_source 0 PWL(0 0 3000n 0 3001n 1.2 8000n 1.2 8001n 0.3 10500n 0.3 11750n 0.77125 15500n 0.77125)
Rin vin_source vin 100

* controller edges, frames of 16 cycles of 312.5 ns starting with r0 at 500 ns
Vtrk trk_source 0 PULSE(0 {vdd} 500n 1n 1n 1249n 5000n)
Vrst rst_source 0 PULSE({vdd} 0 1750n 1n 1n 3592.75n 5000n)
Vaz az_source 0 PULSE({vdd} 0 1906.25n 1n 1n 3436.5n 5000n)
Ven en_source 0 PULSE({vdd} 0 343.75n 1n 1n 1874n 5000n)
Vcode code_source 0 PWL(0 {vdd} 2062.5n {vdd} 2063.5n 0 7062.5n 0 7063.5n {vdd} 12062.5n {vdd} 12063.5n 0)
Vhigh high_source 0 {vdd}
Xtrk trk_source vss vss vdd_logic vdd_logic trk sky130_fd_sc_hd__buf_2
Xrst rst_source vss vss vdd_logic vdd_logic rst sky130_fd_sc_hd__buf_2
Xaz az_source vss vss vdd_logic vdd_logic az sky130_fd_sc_hd__buf_2
Xen en_source vss vss vdd_logic vdd_logic en sky130_fd_sc_hd__buf_4
Xcode code_source vss vss vdd_logic vdd_logic code sky130_fd_sc_hd__buf_4
Xhigh high_source vss vss vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2

* device under test on its own supply
Vboot vdd_boot 0 {vdd}
Xboot vin trk b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vdd_boot vss boot

* drivers at the sizes core uses, every trim element enabled for the heaviest load
Xdrv_b9 code en b9 vref vdd vss dacdrv size=8
Xdrv_b8 code en b8 vref vdd vss dacdrv size=4
Xdrv_b7 code en b7 vref vdd vss dacdrv size=2
Xdrv_b6 code en b6 vref vdd vss dacdrv size=1
Xdrv_b5 code en b5 vref vdd vss dacdrv size=1
Xdrv_b4 code en b4 vref vdd vss dacdrv size=1
Xdrv_b3 code en b3 vref vdd vss dacdrv size=1
Xdrv_b2 code en b2 vref vdd vss dacdrv size=1
Xdrv_b1 code en b1 vref vdd vss dacdrv size=1
Xdrv_b0 code en b0 vref vdd vss dacdrv size=1
Xdrv_bd code en bd vref vdd vss dacdrv size=1
Xtrim9_6 b9 t9_6 high vdd vss trimsw
Xtrim9_5 b9 t9_5 high vdd vss trimsw
Xtrim9_4 b9 t9_4 high vdd vss trimsw
Xtrim9_3 b9 t9_3 high vdd vss trimsw
Xtrim9_2 b9 t9_2 high vdd vss trimsw
Xtrim9_1 b9 t9_1 high vdd vss trimsw
Xtrim9_0 b9 t9_0 high vdd vss trimsw
Xtrim8_6 b8 t8_6 high vdd vss trimsw
Xtrim8_5 b8 t8_5 high vdd vss trimsw
Xtrim8_4 b8 t8_4 high vdd vss trimsw
Xtrim8_3 b8 t8_3 high vdd vss trimsw
Xtrim8_2 b8 t8_2 high vdd vss trimsw
Xtrim8_1 b8 t8_1 high vdd vss trimsw
Xtrim8_0 b8 t8_0 high vdd vss trimsw
Xtrim7_6 b7 t7_6 high vdd vss trimsw
Xtrim7_5 b7 t7_5 high vdd vss trimsw
Xtrim7_4 b7 t7_4 high vdd vss trimsw
Xtrim7_3 b7 t7_3 high vdd vss trimsw
Xtrim7_2 b7 t7_2 high vdd vss trimsw
Xtrim7_1 b7 t7_1 high vdd vss trimsw
Xtrim7_0 b7 t7_0 high vdd vss trimsw
Xtrim6_6 b6 t6_6 high vdd vss trimsw
Xtrim6_5 b6 t6_5 high vdd vss trimsw
Xtrim6_4 b6 t6_4 high vdd vss trimsw
Xtrim6_3 b6 t6_3 high vdd vss trimsw
Xtrim6_2 b6 t6_2 high vdd vss trimsw
Xtrim6_1 b6 t6_1 high vdd vss trimsw
Xtrim6_0 b6 t6_0 high vdd vss trimsw
Xtrim5_6 b5 t5_6 high vdd vss trimsw
Xtrim5_5 b5 t5_5 high vdd vss trimsw
Xtrim5_4 b5 t5_4 high vdd vss trimsw
Xtrim5_3 b5 t5_3 high vdd vss trimsw
Xtrim5_2 b5 t5_2 high vdd vss trimsw
Xtrim5_1 b5 t5_1 high vdd vss trimsw
Xtrim5_0 b5 t5_0 high vdd vss trimsw

* dac, and the preamp whose reset switch holds top at vref
Xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
+ t9_6 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 t8_6 t8_5 t8_4 t8_3 t8_2 t8_1 t8_0
+ t7_6 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 t6_6 t6_5 t6_4 t6_3 t6_2 t6_1 t6_0
+ t5_6 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0
+ vss cdac
Xpreamp top vref rst az 0 outp outn ibias vdd vss preamp
Xbias ibias vdd vss bias

.options reltol=1e-4
.save v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bd) v(t9_6) v(t5_6) v(vin_source) v(vin) v(trk) v(vdd) v(vdd_boot) i(vboot)
.save v(xboot.gate) v(xboot.boost_top) v(xboot.boost_bottom) v(xboot.pass_gate) v(xboot.off_stack) v(xboot.hold) v(xboot.track)

.control
tran 0.1n 15500n 0 1n

* time constant from the last decade of the settling error, falling to 0 V and rising to 1.2 V
let tau_step = 0
foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t9_6 t5_6
  meas tran fall_a when v($net)=0.01 fall=1 from=500n to=1750n
  meas tran fall_b when v($net)=0.001 fall=1 from=500n to=1750n
  meas tran rise_a when v($net)=1.19 rise=1 from=5500n to=6750n
  meas tran rise_b when v($net)=1.199 rise=1 from=5500n to=6750n
  let tau_fall_ns = (fall_b - fall_a) / ln(10) * 1e9
  let tau_rise_ns = (rise_b - rise_a) / ln(10) * 1e9
  let tau_step = max(tau_step, max(tau_fall_ns, tau_rise_ns))
  echo $net falls with $&tau_fall_ns ns and rises with $&tau_rise_ns ns
end

* a first-order follower lags a ramp by its time constant times the slope
let lag = 0
foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t9_6 t5_6
  let behind = v(vin_source) - v($net)
  meas tran behind_end find behind at=11740n
  let lag = max(lag, behind_end)
end
let lag_mv = lag * 1e3
let tau_max_ns = max(tau_step, lag / 0.377e6 * 1e9)
print lag_mv tau_max_ns

* turn-off, from trk at half supply to the switch gate 0.5 V above the input
let over = v(xboot.gate) - v(vin)
let half = v(vdd)[0] / 2
let off_delay_ns = 1e3
foreach start 500n 5500n 10500n
  let r4 = $start + 1250n
  let early = r4 - 5n
  let late = r4 + 100n
  meas tran trk_fall when v(trk)=$&half fall=1 from=$&early to=$&late
  meas tran gate_off when over=0.5 fall=1 from=$&early to=$&late
  let off_delay_ns = min(off_delay_ns, (gate_off - trk_fall) * 1e9)
end
print off_delay_ns

* supply current over two whole frames
meas tran iboot avg i(vboot) from=5000n to=15000n
let idd_ua = -iboot * 1e6
print idd_ua

* gate oxide, |Vgs| and |Vgd| of every device on a boosted node
* steady means inside tracking, in the hold before en rises, and in conversion, away from the edges
let steady = 0 * time
foreach start 500n 5500n 10500n
  let r0 = $start
  let steady = steady + (time gt r0 + 300n) * (time lt r0 + 1240n)
  let steady = steady + (time gt r0 + 1400n) * (time lt r0 + 1700n)
  let steady = steady + (time gt r0 + 2000n) * (time lt r0 + 4300n)
end
let vgs_max_v = 0
let vgs_peak_v = 0
let stress = abs(v(xboot.gate) - v(vdd_boot))
let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
let stress = abs(v(xboot.gate) - v(xboot.boost_top))
let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
let stress = abs(v(xboot.pass_gate) - v(xboot.boost_top))
let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
let stress = abs(v(xboot.pass_gate) - v(xboot.gate))
let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
let stress = abs(v(xboot.track) - v(xboot.pass_gate))
let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
let stress = abs(v(xboot.track) - v(xboot.boost_bottom))
let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
let stress = abs(v(xboot.gate) - v(xboot.boost_bottom))
let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
let stress = abs(v(xboot.gate) - v(vin))
let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
let stress = abs(v(vdd_boot) - v(xboot.off_stack))
let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
let stress = abs(v(xboot.hold) - v(xboot.off_stack))
let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
  let stress = abs(v(xboot.gate) - v($net))
  let vgs_max_v = max(vgs_max_v, vecmax(stress * steady))
  let vgs_peak_v = max(vgs_peak_v, vecmax(stress))
end
print vgs_max_v vgs_peak_v
.endc
.end
