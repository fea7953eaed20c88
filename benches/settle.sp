cupcal b9 to b8 trial settling at 55 % clock duty, residue at the strongarm input
.include $ROOT/spice/core.spice

* supplies and reference
vdd vdd 0 {vdd}
vrefsource vref_source 0 {vref}
rref vref_source vref 2
cref vref 0 100n

* input at 256.3 lsb, so b9 clears and b8 is kept by 0.3 lsb
vinsource vin_source 0 {256.3*1.2/1024}
rin vin_source vin 100

* frame at 55 % duty: r0 at 400 ns, period 312.5 ns, high 171.875 ns
* the msb trial is set up at f0 while the drivers are off, and en alone rises at f5
* f0 571.875, f3 1509.375, r4 1650, f5 2134.375, r6 2275, f6 2446.875, r7 2587.5
vtrk trk_source 0 pwl(0 0 571.375n 0 572.375n {vdd} 1649.5n {vdd} 1650.5n 0)
vrst rst_source 0 pwl(0 {vdd} 1649.5n {vdd} 1650.5n 0)
vaz az_source 0 pwl(0 {vdd} 1508.875n {vdd} 1509.875n 0)
ven en_source 0 pwl(0 {vdd} 399.5n {vdd} 400.5n 0 2133.875n 0 2134.875n {vdd})
vd9 d9_source 0 pwl(0 {vdd} 2446.375n {vdd} 2447.375n 0)
vd8 d8_source 0 pwl(0 {vdd} 571.375n {vdd} 572.375n 0 2446.375n 0 2447.375n {vdd})
vlower lower_source 0 pwl(0 {vdd} 571.375n {vdd} 572.375n 0)

* after the settled value is read, d0 steps by one lsb to measure the preamp gain at top
vd0 d0_source 0 pwl(0 {vdd} 571.375n {vdd} 572.375n 0 3446.375n 0 3447.375n {vdd})

* the strongarm fires for b9 at r6 only. The b8 trial is then held without a fire, so
* the value that the latch would sample at r7 can be compared with the settled value
* free of its kickback.
vclk clk_source 0 pwl(0 0 2274.5n 0 2275.5n {vdd} 2446.375n {vdd} 2447.375n 0)

xbuf_trk trk_source 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
xbuf_rst rst_source 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_az az_source 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xbuf_en en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_d9 d9_source 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xbuf_d8 d8_source 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xbuf_d7 lower_source 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbuf_d6 lower_source 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuf_d5 lower_source 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf_d4 lower_source 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf_d3 lower_source 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_d2 lower_source 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_d1 lower_source 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_source 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_dd lower_source 0 0 vdd vdd dd sky130_fd_sc_hd__buf_2
xbuf_clk clk_source 0 0 vdd vdd clk_cmp sky130_fd_sc_hd__buf_2

* cal low, trims at mid-scale word 64
xcore vin vref trk rst az 0 en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dd 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0
+ 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 clk_cmp cmp vdd 0 core
.ic v(xcore.xlatch.q)=0 v(xcore.xlatch.q_b)={vdd}

.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
set num_threads=1
save v(xcore.outp) v(xcore.outn) v(xcore.top) v(xcore.b8) v(xcore.b9) v(vref) v(cmp)
tran 0.5n 4150n 0 0.5n
let diff = v(xcore.outp) - v(xcore.outn)

* b9 decision at r6
meas tran cmp_b9 find v(cmp) at=2440n

* value at the b8 fire and after full settling
meas tran diff_fire find diff at=2587.5n
meas tran diff_settled find diff at=3440n
meas tran diff_drift find diff at=3240n
meas tran top_settled find v(xcore.top) at=3440n

* one lsb on d0 gives the gain and the lsb at top
meas tran diff_lsb find diff at=4140n
meas tran top_lsb find v(xcore.top) at=4140n
let lsb_top_uv = (top_lsb - top_settled) * 1e6
let gain = (diff_lsb - diff_settled) / (top_lsb - top_settled)
let k = 1024 * (top_lsb - top_settled) / 1.2
let settle_residue_lsb = abs(diff_fire - diff_settled) / abs(diff_lsb - diff_settled)
let settled_drift_lsb = abs(diff_settled - diff_drift) / abs(diff_lsb - diff_settled)
print gain k lsb_top_uv settle_residue_lsb settled_drift_lsb
.endc
.end
