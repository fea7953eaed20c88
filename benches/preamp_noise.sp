preamp input noise estimate from .noise

.param clamped=0
.param calibrating=0

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 2
creference vref 0 100n
vtop top_source 0 dc {vref} ac 1
rtop top_source top 2
xcstatic top 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vrst rst 0 0
vaz az 0 {clamped*vdd}
vcal cal 0 {calibrating*vdd}
vclk clk_cmp 0 0

xbias ibias vdd 0 bias
xpreamp top vref rst az cal outp outn ibias vdd 0 preamp
xlatch outn outp clk_cmp cmp vdd 0 latch

.control
set num_threads=1
option klu=0

* amplifying state, integrated over the band the latch sees
* Integration starts at 50 kHz because auto-zero removes slower noise (the last decision is 3.3 us after az falls).
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn))
set gain = $&gain
noise v(outp,outn) vtop dec 20 50k 10g 1
setplot noise2
let amplify_uv = onoise_total / $gain * 1e6
set amplify_uv = $&amplify_uv

* the reference resistor must show noise at ibias
noise v(ibias) vtop dec 20 50k 10g 1
setplot noise4
let bias_resistor_uv = "onoise_total_r.xbias.xrref.x0.rbody" * 1e6
set bias_resistor_uv = $&bias_resistor_uv

* clamps on: each clamp's own share is the kT/C it leaves on its coupler
alterparam clamped = 1
reset
noise v(outp,outn) vtop dec 20 50k 10g 1
setplot noise6
let clamp_p = "onoise_total.m.xpreamp.xmclamp_p.msky130_fd_pr__pfet_01v8"
let clamp_n = "onoise_total.m.xpreamp.xmclamp_n.msky130_fd_pr__pfet_01v8"
let clamp_uv = sqrt(clamp_p^2 + clamp_n^2) / $gain * 1e6
let stored_uv = onoise_total / $gain * 1e6
let noise_uv = sqrt(2 * $amplify_uv^2 + clamp_uv^2)

echo "noise_uv is an estimate from .noise: one amplifying phase doubled, plus the clamps' kT/C"
echo "gain = $gain"
echo "amplify_uv = $amplify_uv"
echo "bias_resistor_uv = $bias_resistor_uv"
print clamp_uv stored_uv noise_uv

* calibration, cal high, the same two states
* The gain is taken at 100 kHz because the band-limited preamp has already lost a few percent at 1 MHz.
alterparam calibrating = 1
alterparam clamped = 0
reset
ac lin 1 100k 100k
let cal_gain = mag(v(outp) - v(outn))
set cal_gain = $&cal_gain
noise v(outp,outn) vtop dec 20 50k 10g 1
setplot noise8
let cal_amplify_uv = onoise_total / $cal_gain * 1e6
set cal_amplify_uv = $&cal_amplify_uv

alterparam clamped = 1
reset
noise v(outp,outn) vtop dec 20 50k 10g 1
setplot noise10
let clamp_p = "onoise_total.m.xpreamp.xmclamp_p.msky130_fd_pr__pfet_01v8"
let clamp_n = "onoise_total.m.xpreamp.xmclamp_n.msky130_fd_pr__pfet_01v8"
let cal_clamp_uv = sqrt(clamp_p^2 + clamp_n^2) / $cal_gain * 1e6
let cal_stored_uv = onoise_total / $cal_gain * 1e6
let cal_noise_uv = sqrt(2 * $cal_amplify_uv^2 + cal_clamp_uv^2)

echo "cal_gain = $cal_gain"
echo "cal_amplify_uv = $cal_amplify_uv"
print cal_clamp_uv cal_stored_uv cal_noise_uv
.endc
.end
