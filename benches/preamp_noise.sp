preamp input noise estimate from .noise

.param clamped=0
.param calibrating=0
.param sampling=0

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 2
creference vref 0 100n
vtop top_source 0 dc {vref} ac 1
rtop top_source top 2
xcstatic top 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vrst rst 0 {sampling*vdd}
vaz az 0 {clamped*vdd}
vcal cal 0 {calibrating*vdd}
vclk clk_cmp 0 0

xbias ibias vdd 0 bias
xpreamp top vref rst az cal outp outn ibias vdd 0 preamp
xlatch outn outp clk_cmp cmp vdd 0 latch

* The held reference sits at vref as sampled and adds no noise while the preamp amplifies. The short
* gives it that operating point, and it opens while rst is high to leave the hold switch's kT/C.
rheld vref xpreamp.vref_held {1e-3 + sampling*1e12}

* a second latch as it fires: tail on, precharge off, drains and regeneration nodes held at vdd
vfire_clock fire_clock 0 {vdd}
vdifference difference 0 dc 0 ac 1
efire_p fire_p vref difference 0 0.5
efire_n fire_n vref difference 0 -0.5
xfire fire_p fire_n fire_clock fire_cmp vdd 0 latch
vhold_p vdd xfire.drain_p 0
vhold_n vdd xfire.drain_n 0
vhold_regen_p vdd xfire.regen_p 0
vhold_regen_n vdd xfire.regen_n 0
bfire fire_current 0 v = i(vhold_p) - i(vhold_n)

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

* StrongARM at the start of a fire, input-referred
* This is an estimate from .noise of a clocked circuit: the input pair at its operating point as the fire
* starts, weighted by the sinc window of an integration of 0.8 ns, the shortest seen for small inputs
* (ff_hot). Noise after the regeneration starts is left out.
noise v(fire_current) vdifference dec 20 50k 100g 1
setplot noise5
let integration = 0.8e-9
let window = (sin(pi * frequency * integration) / (pi * frequency * integration))^2
let fire_v2 = integ(inoise_spectrum^2 * window)
let fire_uv = sqrt(fire_v2[length(fire_v2) - 1]) * 1e6
set fire_uv = $&fire_uv

* clamps on: each clamp's own share is the kT/C it leaves on its coupler
alterparam clamped = 1
reset
noise v(outp,outn) vtop dec 20 50k 10g 1
setplot noise8
let clamp_p = "onoise_total.m.xpreamp.xmclamp_p.msky130_fd_pr__pfet_01v8"
let clamp_n = "onoise_total.m.xpreamp.xmclamp_n.msky130_fd_pr__pfet_01v8"
let clamp_uv = sqrt(clamp_p^2 + clamp_n^2) / $gain * 1e6
let stored_uv = onoise_total / $gain * 1e6
let latch_uv = $fire_uv / $gain
set clamp_uv = $&clamp_uv
set stored_uv = $&stored_uv
set latch_uv = $&latch_uv

* rst high: what the hold switch leaves on the held reference, at the preamp input as it stands
alterparam clamped = 0
alterparam sampling = 1
reset
noise v(xpreamp.vref_held) vtop dec 20 50k 10g 1
setplot noise10
let held_uv = onoise_total * 1e6
let clamp_uv = $clamp_uv
let stored_uv = $stored_uv
let latch_uv = $latch_uv
let preamp_uv = sqrt(2 * $amplify_uv^2 + clamp_uv^2)
let noise_uv = sqrt(preamp_uv^2 + held_uv^2 + latch_uv^2)

echo "noise_uv is an estimate from .noise: one amplifying phase doubled, the clamps' kT/C, the held reference's kT/C and the latch over the gain"
echo "gain = $gain"
echo "amplify_uv = $amplify_uv"
echo "bias_resistor_uv = $bias_resistor_uv"
echo "fire_uv = $fire_uv"
print clamp_uv stored_uv latch_uv held_uv preamp_uv noise_uv

* calibration, cal high, the same two states
* The gain is taken at 100 kHz because the band-limited preamp has already lost a few percent at 1 MHz.
* The held reference is not counted here: rst falls before az in a calibration comparison, so the
* clamps store its sample with the offset.
alterparam calibrating = 1
alterparam clamped = 0
alterparam sampling = 0
reset
ac lin 1 100k 100k
let cal_gain = mag(v(outp) - v(outn))
set cal_gain = $&cal_gain
noise v(outp,outn) vtop dec 20 50k 10g 1
setplot noise12
let cal_amplify_uv = onoise_total / $cal_gain * 1e6
set cal_amplify_uv = $&cal_amplify_uv

alterparam clamped = 1
reset
noise v(outp,outn) vtop dec 20 50k 10g 1
setplot noise14
let clamp_p = "onoise_total.m.xpreamp.xmclamp_p.msky130_fd_pr__pfet_01v8"
let clamp_n = "onoise_total.m.xpreamp.xmclamp_n.msky130_fd_pr__pfet_01v8"
let cal_clamp_uv = sqrt(clamp_p^2 + clamp_n^2) / $cal_gain * 1e6
let cal_stored_uv = onoise_total / $cal_gain * 1e6
let cal_latch_uv = $fire_uv / $cal_gain
let cal_noise_uv = sqrt(2 * $cal_amplify_uv^2 + cal_clamp_uv^2 + cal_latch_uv^2)

echo "cal_gain = $cal_gain"
echo "cal_amplify_uv = $cal_amplify_uv"
print cal_clamp_uv cal_stored_uv cal_latch_uv cal_noise_uv
.endc
.end
