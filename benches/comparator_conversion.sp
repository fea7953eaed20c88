comparator chain through two conversion frames

.param lsb=1.12m
.param k=0.956
.param trial=0.5
.param cdac_side=51.8
.param cstatic_side=22.2
.option reltol=1e-6

vsupply vdd 0 {vdd}
vmeter_bias vdd vdd_bias 0
vmeter_preamp vdd vdd_preamp 0
vmeter_latch vdd vdd_latch 0
vlogic vdd_logic 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 2
creference vref 0 100n

* frame of 16 cycles from f15: rst falls at r4, az at f4, clk_cmp fires at r6 to r15
vrst_source rst_drive 0 pulse(0 {vdd} 0 1n 1n 1.40525u 5u)
vaz_source az_drive 0 pulse(0 {vdd} 0 1n 1n 1.56150u 5u)
vclk_source clk_drive 0 pwl(0n 0 2030.75n 0 2031.75n {vdd} 2180.75n {vdd} 2181.75n 0 2343.25n 0
+ 2344.25n {vdd} 2493.25n {vdd} 2494.25n 0 2655.75n 0 2656.75n {vdd} 2805.75n {vdd}
+ 2806.75n 0 2968.25n 0 2969.25n {vdd} 3118.25n {vdd} 3119.25n 0 3280.75n 0
+ 3281.75n {vdd} 3430.75n {vdd} 3431.75n 0 3593.25n 0 3594.25n {vdd} 3743.25n {vdd}
+ 3744.25n 0 3905.75n 0 3906.75n {vdd} 4055.75n {vdd} 4056.75n 0 4218.25n 0
+ 4219.25n {vdd} 4368.25n {vdd} 4369.25n 0 4530.75n 0 4531.75n {vdd} 4680.75n {vdd}
+ 4681.75n 0 4843.25n 0 4844.25n {vdd} 4993.25n {vdd} 4994.25n 0 7030.75n 0
+ 7031.75n {vdd} 7180.75n {vdd} 7181.75n 0 7343.25n 0 7344.25n {vdd} 7493.25n {vdd}
+ 7494.25n 0 7655.75n 0 7656.75n {vdd} 7805.75n {vdd} 7806.75n 0 7968.25n 0
+ 7969.25n {vdd} 8118.25n {vdd} 8119.25n 0 8280.75n 0 8281.75n {vdd} 8430.75n {vdd}
+ 8431.75n 0 8593.25n 0 8594.25n {vdd} 8743.25n {vdd} 8744.25n 0 8905.75n 0
+ 8906.75n {vdd} 9055.75n {vdd} 9056.75n 0 9218.25n 0 9219.25n {vdd} 9368.25n {vdd}
+ 9369.25n 0 9530.75n 0 9531.75n {vdd} 9680.75n {vdd} 9681.75n 0 9843.25n 0
+ 9844.25n {vdd} 9993.25n {vdd} 9994.25n 0)
rrst_source rst_drive rst_source 50
raz_source az_drive az_source 50
rclk_source clk_drive clk_source 50
xrst_buffer rst_source 0 0 vdd_logic vdd_logic rst sky130_fd_sc_hd__buf_2
xaz_buffer az_source 0 0 vdd_logic vdd_logic az sky130_fd_sc_hd__buf_2
xclk_buffer clk_source 0 0 vdd_logic vdd_logic clk_cmp sky130_fd_sc_hd__buf_2

* trials from f5 to f14 alternate between plus and minus trial lsb at top
.param above={vref+trial*lsb/k}
.param below={vref-trial*lsb/k}
vplate plate_source 0 pwl(0n {vref} 1874.5n {vref} 1875.5n {above} 2187n {above} 2188n {below} 2499.5n {below}
+ 2500.5n {above} 2812n {above} 2813n {below} 3124.5n {below} 3125.5n {above} 3437n {above}
+ 3438n {below} 3749.5n {below} 3750.5n {above} 4062n {above} 4063n {below} 4374.5n {below}
+ 4375.5n {above} 4687n {above} 4688n {below} 4999n {below} 5000n {vref} 6874.5n {vref}
+ 6875.5n {above} 7187n {above} 7188n {below} 7499.5n {below} 7500.5n {above} 7812n {above}
+ 7813n {below} 8124.5n {below} 8125.5n {above} 8437n {above} 8438n {below} 8749.5n {below}
+ 8750.5n {above} 9062n {above} 9063n {below} 9374.5n {below} 9375.5n {above} 9687n {above}
+ 9688n {below} 9999n {below} 10000n {vref})
rsource plate_source plate 9.25k
xcdac1 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcdac2 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcdac3 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcdac4 top plate sky130_fd_pr__cap_mim_m3_1 w={cdac_side} l={cdac_side}
xcstatic top 0 sky130_fd_pr__cap_mim_m3_1 w={cstatic_side} l={cstatic_side}

xbias ibias vdd_bias 0 bias
xpreamp top vref rst az 0 outp outn ibias vdd_preamp 0 preamp
xlatch outn outp clk_cmp cmp vdd_latch 0 latch
.ic v(xlatch.q)=0 v(xlatch.q_b)={vdd}

.control
set num_threads=1
save top cmp vdd vmeter_bias#branch vmeter_preamp#branch vmeter_latch#branch
tran 0.5n 10u 0 2n
meas tran supply find v(vdd) at=9u
set threshold = $&supply
set errors = 0

* second frame: the controller reads cmp at f6 to f15
foreach trial 5 6 7 8 9 10 11 12 13 14
  let read_time = 5e-6 + ($trial + 2) * 312.5e-9 - 2e-9
  meas tran decision find v(cmp) at=$&read_time
  let expected = ($trial % 2) eq 0
  let wrong = (decision gt 0.5 * $threshold) ne expected
  let errors = $errors + wrong
  set errors = $&errors
end

meas tran bias_amp avg i(vmeter_bias) from=5u to=10u
meas tran preamp_amp avg i(vmeter_preamp) from=5u to=10u
meas tran latch_amp avg i(vmeter_latch) from=5u to=10u
let bias_ua = bias_amp * 1e6
let preamp_ua = preamp_amp * 1e6
let latch_ua = latch_amp * 1e6
let idd_ua = bias_ua + preamp_ua + latch_ua
echo "decision_errors = $errors"
print bias_ua preamp_ua latch_ua idd_ua
.endc
.end
