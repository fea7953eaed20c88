preamp recovery from a saturating msb trial

.param lsb=1.12m
.param k=0.956
.param cdac_side=51.8
.param cstatic_side=22.2
.param first=0.287
.param final=0.3
.param fire=156.25n
.option reltol=1e-6

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 2
creference vref 0 100n

* frame from f15: rst falls at r4, az at f4
vrst_source rst_drive 0 pulse(0 {vdd} 0 1n 1n 1.40525u 5u)
vaz_source az_drive 0 pulse(0 {vdd} 0 1n 1n 1.56150u 5u)
vclk_source clk_drive 0 pulse(0 {vdd} {2.1875u+fire-0.5n} 1n 1n 100n 5u)
rrst_source rst_drive rst_source 50
raz_source az_drive az_source 50
rclk_source clk_drive clk_source 50
xrst_buffer rst_source 0 0 vdd_logic vdd_logic rst sky130_fd_sc_hd__buf_2
xaz_buffer az_source 0 0 vdd_logic vdd_logic az sky130_fd_sc_hd__buf_2
xclk_buffer clk_source 0 0 vdd_logic vdd_logic clk_cmp sky130_fd_sc_hd__buf_2

* msb trial at f5, next trial at f6, both through a 12 ns pole on top
vtrial_msb plate_source trial_final pulse(0 {first/k} 1.875u 1n 1n 311.5n 5u)
vtrial_final trial_final 0 pulse({vref} {vref+final*lsb/k} 2.1875u 1n 1n 5u 10u)
rsource plate_source plate 9.25k
xcdac1 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcdac2 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcdac3 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcdac4 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcstatic top 0 sky130_fd_pr__cap_mim_m3_1 w={cstatic_side} l={cstatic_side}

xbias ibias vdd 0 bias
xpreamp top vref rst az 0 outp outn ibias vdd 0 preamp
xlatch outn outp clk_cmp cmp vdd 0 latch
.ic v(xlatch.q)=0 v(xlatch.q_b)={vdd}

.control
set num_threads=1
save top outp outn cmp vdd
set worst = 0
set errors = 0

foreach fire 156.25e-9 140.6e-9
  alterparam fire = $fire
  let fire_time = 2.1875e-6 + $fire
  set fire_time = $&fire_time

  * the final trials alone give the reference and the gain
  alterparam first = 0
  alterparam final = 0.3
  reset
  tran 0.2n 2.6u 0 2n
  let diff = v(outp) - v(outn)
  meas tran top_zero find v(top) at=1.87u
  meas tran top_plus find v(top) at=$fire_time
  meas tran reference_plus find diff at=$fire_time
  meas tran supply find v(vdd) at=2.5u
  set top_zero = $&top_zero
  set top_plus = $&top_plus
  set reference_plus = $&reference_plus
  set threshold = $&supply
  alterparam final = -0.3
  reset
  tran 0.2n 2.6u 0 2n
  let diff = v(outp) - v(outn)
  meas tran top_minus find v(top) at=$fire_time
  meas tran reference_minus find diff at=$fire_time
  let gain = (reference_minus - $reference_plus) / (top_minus - $top_plus)
  set gain = $&gain
  set reference_minus = $&reference_minus

  * the same trials after the msb trial
  alterparam first = 0.287
  foreach final 0.3 -0.3
    alterparam final = $final
    reset
    tran 0.2n 2.6u 0 2n
    let diff = v(outp) - v(outn)
    meas tran top_peak find v(top) at=2.18u
    meas tran top_early find v(top) at=2.2275u
    meas tran top_late find v(top) at=2.2475u
    meas tran top_settled find v(top) at=2.55u
    let input_tau_ns = 20 / ln((top_early - top_settled) / (top_late - top_settled))
    meas tran before_fire find diff at=$fire_time
    meas tran decision find v(cmp) at=2.55u
    if $final > 0
      let error_lsb = (before_fire - $reference_plus) / $gain / 1.12e-3
      let wrong = decision gt 0.5 * $threshold
    else
      let error_lsb = (before_fire - $reference_minus) / $gain / 1.12e-3
      let wrong = decision lt 0.5 * $threshold
    end
    let errors = $errors + wrong
    set errors = $&errors
    let top_peak_mv = (top_peak - $top_zero) * 1e3
    echo "fire $fire s, final $final lsb: error $&error_lsb lsb, cmp $&decision V, gain $gain, top peak $&top_peak_mv mV, input pole $&input_tau_ns ns"
    if abs(error_lsb) > $worst
      let worst = abs(error_lsb)
      set worst = $&worst
    end
  end
end

echo "recovery_error_lsb = $worst"
echo "decision_errors = $errors"
.endc
.end
