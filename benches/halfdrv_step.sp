halfdrv half-step on the top plate through two calibration comparisons

.param stepped=1

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlogic vdd_logic 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 2
Cref vref 0 100n

* five-cycle comparisons from r0 at 1000, 2562.5 and 4125 ns: rst falls at r0, az at f1,
* the DAC switches at f2 and the comparator would fire 1.25 cycles later
* dh rises in the first and falls in the second, all 35 trim nets rise in the third
Vrst rst_source 0 PWL(0 {vdd} 1000n {vdd} 1001n 0 2406n 0 2407n {vdd} 2562n {vdd} 2563n 0
+ 3968n 0 3969n {vdd} 4125n {vdd} 4126n 0)
Vaz az_source 0 PWL(0 {vdd} 1156n {vdd} 1157n 0 2406n 0 2407n {vdd} 2718n {vdd} 2719n 0
+ 3968n 0 3969n {vdd} 4281n {vdd} 4282n 0)
Vdh dh_source 0 PWL(0 0 1468n 0 1469n {stepped*vdd} 3031n {stepped*vdd} 3032n 0)
Vhigh high_source 0 {vdd}
Xrst rst_source vss vss vdd_logic vdd_logic rst sky130_fd_sc_hd__buf_2
Xaz az_source vss vss vdd_logic vdd_logic az sky130_fd_sc_hd__buf_2
Xdh dh_source vss vss vdd_logic vdd_logic dh sky130_fd_sc_hd__buf_2
Xcal high_source vss vss vdd_logic vdd_logic cal sky130_fd_sc_hd__buf_2

* trim nets as one plate, driven through a driver's resistance
Vtrim trim_source 0 PWL(0 0 4593n 0 4594n {stepped*vref})
Rtrim trim_source trims 100

Xhalf dh bh bm vref vdd vss halfdrv

* dac with every bit plate on vss, and the preamp on top
Xdac top vss vss vss vss vss vss vss vss vss vss vss bh bm
+ trims trims trims trims trims trims trims trims trims trims trims trims trims trims
+ trims trims trims trims trims trims trims trims trims trims trims trims trims trims
+ trims trims trims trims trims trims trims
+ vss cdac
Xpreamp top vref rst az cal outp outn ibias vdd vss preamp
Xbias ibias vdd vss bias

.options reltol=1e-6 vntol=1e-8 abstol=1e-14
.save v(top) v(bh) v(bm) v(dh) v(trims) v(vdd) v(vref) v(vss) v(xhalf.dh_b) v(xhalf.dh_slow)

.control
tran 0.1n 5000n 0 1n

* top plate over each switching, fire against f2 less 1 ns
* meas keeps seven digits, so top is taken against vref in microvolts first
let top_uv = (v(top) - v(vref)) * 1e6
meas tran rise_before find top_uv at=1467.75n
meas tran rise_fire find top_uv at=1859.375n
meas tran fall_before find top_uv at=3030.25n
meas tran fall_fire find top_uv at=3421.875n
meas tran trim_before find top_uv at=4592.75n
meas tran trim_fire find top_uv at=4984.375n
let stepped_rise = rise_fire - rise_before
let stepped_fall = fall_fire - fall_before
let stepped_trim = trim_fire - trim_before

* bh at each fire against its level just before rst rises again
meas tran bh_rise_fire find v(bh) at=1859.375n
meas tran bh_rise_end find v(bh) at=2400n
meas tran bh_fall_fire find v(bh) at=3421.875n
meas tran bh_fall_end find v(bh) at=3960n
let bh_settle_mv = max(abs(bh_rise_fire - bh_rise_end), abs(bh_fall_fire - bh_fall_end)) * 1e3

meas tran bm_min_v min v(bm) from=100n to=5000n
meas tran bm_floating_v find v(bm) at=1859.375n

* gate of the bm switch when bh has risen by 10 mV, which must lie below the switch's threshold
meas tran gate_at_bh_rise_v find v(xhalf.dh_b) when v(bh)=0.01 rise=1 from=1468n to=1859n

* largest |Vgs|, |Vgd| and |Vds| of every halfdrv device, and |Vgb| while it is off,
* that is while neither Vgs nor Vgd turns it on by 0.5 V
* each device is six words: name, polarity (1 nmos, -1 pmos), drain, gate, source, bulk,
* taken from the netlist of halfdrv, so the list must change with the cell
define stress(d, g, s, b, k) max(max(vecmax(abs(g - s)), vecmax(abs(g - d))), max(vecmax(abs(d - s)), vecmax(abs(g - b) * ((k * (g - s)) lt 0.5) * ((k * (g - d)) lt 0.5))))
let late = time gt 100n
let device_peak_v = 0
set worst = none
let field = 0
foreach word
+ xhalf.m1 -1 xhalf.dh_b xhalf.dh_slow vdd vdd
+ xhalf.m2 1 xhalf.dh_b xhalf.dh_slow vss vss
+ xhalf.m3 1 bm xhalf.dh_b vss vss
+ xhalf.m4 -1 bh xhalf.dh_b vref vdd
+ xhalf.m5 1 bh xhalf.dh_b vss vss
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
    let peak = stress(v($drain) * late, v($gate) * late, v($source) * late, v($word) * late, polarity)
    if peak > device_peak_v
      let device_peak_v = peak
      set worst = $name
    end
    let field = 0
  end
end
echo "worst halfdrv device: $worst"
print bh_settle_mv bm_min_v bm_floating_v gate_at_bh_rise_v device_peak_v

* the same frame with neither dh nor the trims switching takes out the top plate's drift
set stepped_rise = "$&stepped_rise"
set stepped_fall = "$&stepped_fall"
set stepped_trim = "$&stepped_trim"
alterparam stepped = 0
reset
tran 0.1n 5000n 0 1n
let still_uv = (v(top) - v(vref)) * 1e6
meas tran still_rise_before find still_uv at=1467.75n
meas tran still_rise_fire find still_uv at=1859.375n
meas tran still_fall_before find still_uv at=3030.25n
meas tran still_fall_fire find still_uv at=3421.875n
meas tran still_trim_before find still_uv at=4592.75n
meas tran still_trim_fire find still_uv at=4984.375n

let rise_uv = $stepped_rise - (still_rise_fire - still_rise_before)
let fall_uv = $stepped_fall - (still_fall_fire - still_fall_before)
let trim_unit_uv = ($stepped_trim - (still_trim_fire - still_trim_before)) / 635
let drift_uv = still_rise_fire - still_rise_before
let half_step_rise_ratio = rise_uv / trim_unit_uv
let half_step_fall_ratio = -fall_uv / trim_unit_uv
print rise_uv fall_uv trim_unit_uv drift_uv
print half_step_rise_ratio half_step_fall_ratio
.endc
.end
