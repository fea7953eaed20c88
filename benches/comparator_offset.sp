comparator offset left after auto-zero, by binary search on the trial step

.param lsb=1.12m
.param k=0.956
.param trial=0
.param cdac_side=51.8
.param cstatic_side=22.2
.option reltol=1e-6

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 2
creference vref 0 100n

* rst falls at r4, az at f4, trial at f5, fire at r6, read at f6
vrst_source rst_drive 0 pulse(0 {vdd} 0 1n 1n 1.40525u 5u)
vaz_source az_drive 0 pulse(0 {vdd} 0 1n 1n 1.56150u 5u)
vclk_source clk_drive 0 pulse(0 {vdd} 2.03075u 1n 1n 149n 5u)
rrst_source rst_drive rst_source 50
raz_source az_drive az_source 50
rclk_source clk_drive clk_source 50
xrst_buffer rst_source 0 0 vdd_logic vdd_logic rst sky130_fd_sc_hd__buf_2
xaz_buffer az_source 0 0 vdd_logic vdd_logic az sky130_fd_sc_hd__buf_2
xclk_buffer clk_source 0 0 vdd_logic vdd_logic clk_cmp sky130_fd_sc_hd__buf_2

vplate plate_source 0 pulse({vref} {vref+trial*lsb/k} 1.8745u 1n 1n 5u 10u)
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
save top cmp vdd
set low = -2
set high = 2
set low_top = -2
set high_top = 2

* ten halvings of a 4 lsb window
foreach step 1 2 3 4 5 6 7 8 9 10
  let middle = ($low + $high) / 2
  alterparam trial = $&middle
  reset
  tran 0.5n 2.34u 0 2n
  meas tran top_zero find v(top) at=1.87u
  meas tran top_trial find v(top) at=2.03u
  meas tran supply find v(vdd) at=2.3u
  meas tran decision find v(cmp) at=2.33u
  let top_lsb = (top_trial - top_zero) / 1.12e-3
  if decision lt 0.5 * supply
    set high = $&middle
    set high_top = $&top_lsb
  else
    set low = $&middle
    set low_top = $&top_lsb
  end
end

let offset_lsb = ($low_top + $high_top) / 2
echo "window $low to $high lsb of nominal trial"
print offset_lsb
.endc
.end
