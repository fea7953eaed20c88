preamp reset switch on the top plate: settling while rst is high, leakage while it is low

.param k=0.956
.param step=-0.3
.param cdac_side=51.8
.param cstatic_side=22.2
.param hold=1
.option reltol=1e-6

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 2
creference vref 0 100n

* rst stays high (hold=1) or falls at 100 ns (hold=0)
vrst_source rst_drive 0 pulse({vdd} {vdd*hold} 100n 1n 1n 10u 20u)
rrst_source rst_drive rst_source 50
xrst_buffer rst_source 0 0 vdd_logic vdd_logic rst sky130_fd_sc_hd__buf_2
vaz az 0 0

vplate plate_source 0 pulse({vref} {vref+step/k} 200n 1n 1n 10u 20u)
rplate plate_source plate 10
xcdac1 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcdac2 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcdac3 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcdac4 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcstatic top 0 sky130_fd_pr__cap_mim_m3_1 w={cstatic_side} l={cstatic_side}

xbias ibias vdd 0 bias
xpreamp top vref rst az 0 outp outn ibias vdd 0 preamp
xlatch outn outp 0 cmp vdd 0 latch
.ic v(xlatch.q)=0 v(xlatch.q_b)={vdd}

.control
set num_threads=1
save top
set worst = 0

* settling with rst high, both directions
foreach step -0.3 0.3
  alterparam step = $step
  alterparam hold = 1
  reset
  tran 0.1n 400n 0 1n
  meas tran top_start find v(top) at=199n
  meas tran top_peak find v(top) at=201.5n
  let target = top_start + (top_peak - top_start) / exp(1)
  if $step < 0
    meas tran settle_time when v(top)=$&target rise=1 from=202n
  else
    meas tran settle_time when v(top)=$&target fall=1 from=202n
  end
  let tau_ns = (settle_time - 201n) * 1e9
  echo "step $step V: reset time constant $&tau_ns ns"
  if tau_ns > $worst
    let worst = tau_ns
    set worst = $&worst
  end
end
echo "reset_tau_ns = $worst"

* rst low, top lifted to 1.78 V and held through a conversion
alterparam step = 0.58
alterparam hold = 0
reset
tran 1n 3.7u 0 5n
meas tran top_high find v(top) at=300n
meas tran top_end find v(top) at=3.69u
let top_high_v = top_high
let droop_uv = (top_high - top_end) * 1e6
print top_high_v droop_uv
.endc
.end
