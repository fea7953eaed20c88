latch offset and resolving time at a small overdrive

.param difference=0
.param overdrive=0.7m
.option reltol=1e-6

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 2
creference vref 0 100n

vplus plus_source 0 {vref+difference/2}
vminus minus_source 0 {vref-difference/2}
rplus plus_source inp 1k
rminus minus_source inn 1k
cplus inp vref 500f
cminus inn vref 500f

vclk_source clk_drive 0 pulse(0 {vdd} 20n 1n 1n 140n 312.5n)
rclk_source clk_drive clk_source 50
xclk_buffer clk_source 0 0 vdd_logic vdd_logic clk_cmp sky130_fd_sc_hd__buf_2
xlatch inp inn clk_cmp cmp vdd 0 latch
xload cmp 0 0 vdd_logic vdd_logic cmp_out sky130_fd_sc_hd__buf_2
.ic v(xlatch.q)=0 v(xlatch.q_b)={vdd}

.control
set num_threads=1
save cmp clk_cmp vdd
set low = -20e-3
set high = 20e-3

* offset: twelve halvings of a 40 mV window
foreach step 1 2 3 4 5 6 7 8 9 10 11 12
  let middle = ($low + $high) / 2
  alterparam difference = $&middle
  reset
  tran 0.1n 60n 0 0.5n
  meas tran supply find v(vdd) at=50n
  meas tran decision find v(cmp) at=59n
  if decision gt 0.5 * supply
    set high = $&middle
  else
    set low = $&middle
  end
end
let offset_mv = ($low + $high) / 2 * 1e3
set offset = $&offset_mv

* resolving time with the overdrive beyond the offset, from the clk_cmp edge to cmp
let difference = $offset * 1e-3 + 0.7e-3
alterparam difference = $&difference
reset
tran 0.1n 170n 0 0.5n
meas tran supply find v(vdd) at=50n
let half = 0.5 * supply
meas tran clock_edge when v(clk_cmp)=$&half rise=1
meas tran cmp_edge when v(cmp)=$&half rise=1
let resolve_ns = (cmp_edge - clock_edge) * 1e9
echo "offset_mv = $offset"
print resolve_ns
.endc
.end
