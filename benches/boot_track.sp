boot tracking on the dac at 0 V, 1.2 V and a 0.377 V/us ramp, with the largest device voltages

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlogic vdd_logic 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 2
Cref vref 0 100n

* input through 100 ohm: 0 V, then 1.2 V with a step to 1.0 V and back, then a ramp across the third tracking window
Vin vin_source 0 PWL(0 0 3000n 0 3001n 1.2 6000n 1.2 6001n 1.0 6300n 1.0 6301n 1.2 8000n 1.2 8001n 0.3
+ 10500n 0.3 11750n 0.77125 15500n 0.77125)
Rin vin_source vin 100

* controller edges, frames of 16 cycles of 312.5 ns with r0 at 500 ns
* every plate is driven to vref until r0, tracking runs from f0 to r4, the msb trial is set up at f0
* and en rises at f5
Vtrk trk_source 0 PULSE(0 {vdd} 655.75n 1n 1n 1092.75n 5000n)
Vrst rst_source 0 PULSE({vdd} 0 1749.5n 1n 1n 3592.75n 5000n)
Vaz az_source 0 PULSE({vdd} 0 1593.25n 1n 1n 3749n 5000n)
Ven en_source 0 PULSE({vdd} 0 499.5n 1n 1n 1717.75n 5000n)
Vcode code_source 0 PULSE({vdd} 0 655.75n 1n 1n 4686.5n 5000n)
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
Xdrv_b9 high en b9 vref vdd vss dacdrv size=8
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
Xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 0 t9_6 t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 t8_6 t8_5 t8_4
+ t8_3 t8_2 t8_1 t8_0 t7_6 t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 t6_6 t6_5 t6_4 t6_3 t6_2 t6_1 t6_0
+ t5_6 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0 vss cdac
Xpreamp top vref rst az 0 outp outn ibias vdd vss preamp
Xbias ibias vdd vss bias

.options reltol=1e-4
.save v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bd) v(t9_6) v(t5_6)
.save v(vin_source) v(vin) v(trk) v(vdd) v(vss) v(vdd_boot) i(vboot)
.save v(xboot.fast1) v(xboot.fast2) v(xboot.delay1) v(xboot.delay2) v(xboot.delay3) v(xboot.delay4)
.save v(xboot.hold) v(xboot.track) v(xboot.late_fast) v(xboot.late_slow) v(xboot.hold_late)
.save v(xboot.trk_slow) v(xboot.gate) v(xboot.boost_top) v(xboot.boost_bottom) v(xboot.pass_gate) v(xboot.off_stack)

.control
tran 0.1n 15500n 0 1n

* time constant from the last decade of the settling error, falling from vref to 0 V and rising to 1.2 V
let tau_step = 0
foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t9_6 t5_6
  meas tran fall_a when v($net)=0.01 fall=1 from=600n to=1750n
  meas tran fall_b when v($net)=0.001 fall=1 from=600n to=1750n
  meas tran rise_a when v($net)=1.19 rise=1 from=6300n to=6700n
  meas tran rise_b when v($net)=1.199 rise=1 from=6300n to=6700n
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

* largest |Vgs|, |Vgd| and |Vds| of every device in boot over the whole run, and |Vgb| while it is off,
* that is while neither Vgs nor Vgd turns it on by 0.5 V
* each device is six words: name, polarity (1 nmos, -1 pmos), drain, gate, source, bulk,
* taken from the netlist of boot, so the list must change with the cell
* a net that was not saved leaves 1000 V for its device, so the figure fails rather than skipping it
define stress(d, g, s, b, k) max(max(vecmax(abs(g - s)), vecmax(abs(g - d))), max(vecmax(abs(d - s)), vecmax(abs(g - b) * ((k * (g - s)) lt 0.5) * ((k * (g - d)) lt 0.5))))
let device_peak_v = 0
set worst = none
let field = 0
foreach word
+ m1 -1 xboot.fast1 xboot.trk_slow vdd_boot vdd_boot
+ m2 1 xboot.fast1 xboot.trk_slow vss vss
+ m3 -1 xboot.fast2 xboot.delay1 vdd_boot vdd_boot
+ m4 1 xboot.fast2 xboot.delay1 vss vss
+ m5 -1 xboot.delay3 xboot.delay2 vdd_boot vdd_boot
+ m6 1 xboot.delay3 xboot.delay2 vss vss
+ m7 -1 xboot.delay4 xboot.delay3 vdd_boot vdd_boot
+ m8 1 xboot.delay4 xboot.delay3 vss vss
+ m9 -1 xboot.hold xboot.delay4 vdd_boot vdd_boot
+ m10 1 xboot.hold xboot.delay4 vss vss
+ m11 -1 xboot.track xboot.hold vdd_boot vdd_boot
+ m12 1 xboot.track xboot.hold vss vss
+ m13 -1 xboot.boost_top xboot.gate vdd_boot xboot.boost_top
+ m14 1 xboot.boost_bottom xboot.hold vss vss
+ m15 -1 xboot.gate xboot.pass_gate xboot.boost_top xboot.boost_top
+ m16 -1 xboot.pass_gate xboot.gate xboot.boost_top xboot.boost_top
+ m17 1 xboot.pass_gate xboot.track xboot.boost_bottom vss
+ m18 1 xboot.pass_gate xboot.gate xboot.boost_bottom vss
+ m19 1 vin xboot.gate xboot.boost_bottom vss
+ m20 1 xboot.gate vdd_boot xboot.off_stack vss
+ m21 1 xboot.off_stack xboot.hold vss vss
+ m22 1 vin xboot.gate b9 vss
+ m23 1 vin xboot.gate b8 vss
+ m24 1 vin xboot.gate b7 vss
+ m25 1 vin xboot.gate b6 vss
+ m26 1 vin xboot.gate b5 vss
+ m27 1 vin xboot.gate b4 vss
+ m28 1 vin xboot.gate b3 vss
+ m29 1 vin xboot.gate b2 vss
+ m30 1 vin xboot.gate b1 vss
+ m31 1 vin xboot.gate b0 vss
+ m32 1 vin xboot.gate bd vss
+ m33 -1 xboot.late_fast xboot.hold vdd_boot vdd_boot
+ m34 1 xboot.late_fast xboot.hold vss vss
+ m35 -1 xboot.hold_late xboot.late_slow vdd_boot vdd_boot
+ m36 1 xboot.hold_late xboot.late_slow vss vss
+ m37 1 xboot.boost_bottom xboot.hold_late vss vss
+ m38 -1 xboot.off_stack xboot.hold vdd_boot vdd_boot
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
    if peak > device_peak_v
      let device_peak_v = peak
      set worst = $name
    end
    let field = 0
  end
end
print device_peak_v
echo "worst device: xboot.$worst"
.endc
.end
