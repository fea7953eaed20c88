cupcal core sampling ramp, preamp input at the az fall
.include $ROOT/spice/core.spice

* supplies and reference
vdd vdd 0 {vdd}
vrefsource vref_source 0 {vref}
rref vref_source vref 2
cref vref 0 100n

* input ramp at the full-scale nyquist slope, 0.377 V/us
vinsource vin_source 0 pwl(0 0.05 2.918u 1.15)
rin vin_source vin 100

* frame controls: r0 at 100 ns, f0 at 256 ns, f3 at 1194 ns, r4 at 1350 ns
ven en_source 0 pwl(0 {vdd} 99.5n {vdd} 100.5n 0)
vtrk trk_source 0 pwl(0 0 255.75n 0 256.75n {vdd} 1349.5n {vdd} 1350.5n 0)
vrst rst_source 0 pwl(0 {vdd} 1349.5n {vdd} 1350.5n 0)
vaz az_source 0 pwl(0 {vdd} 1193.25n {vdd} 1194.25n 0)
xbuf_trk trk_source 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
xbuf_rst rst_source 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_az az_source 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xbuf_en en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* plates on vref until r0, trims at mid-scale
xcore vin vref trk rst az 0 en vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd 0 0 0 0 0 0
+ vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 cmp vdd 0 core

.control
set num_threads=1
save v(xcore.top) v(vref)
tran 0.5n 1.6u
meas tran top_at_az find v(xcore.top) at=1193n
meas tran vref_at_az find v(vref) at=1193n
let preamp_input_mv = 1000 * abs(top_at_az - vref_at_az)
echo "preamp_input_mv = $&preamp_input_mv"
.endc
.end
