preamp gain and time constant from a one lsb step on the top plate

.param lsb=1.12m
.param k=0.956
.param cdac_side=51.8
.param cstatic_side=22.2
.option reltol=1e-6

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 2
creference vref 0 100n

* control edges, 1 ns, through kit buffers
vrst_source rst_drive 0 pulse(0 {vdd} -1n 1n 1n 1.40625u 10u)
vaz_source az_drive 0 pulse(0 {vdd} -1n 1n 1n 1.5625u 10u)
rrst_source rst_drive rst_source 50
raz_source az_drive az_source 50
xrst_buffer rst_source 0 0 vdd_logic vdd_logic rst sky130_fd_sc_hd__buf_2
xaz_buffer az_source 0 0 vdd_logic vdd_logic az sky130_fd_sc_hd__buf_2

* dac plate, stepped at f5 by one lsb at top
vplate plate_source 0 pulse({vref} {vref+lsb/k} 1.875u 1n 1n 10u 20u)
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
save top outp outn
tran 0.2n 2.6u 0 2n
let diff = v(outp) - v(outn)
meas tran top_before find v(top) at=1.87u
meas tran top_after find v(top) at=2.5u
meas tran diff_before find diff at=1.87u
meas tran diff_after find diff at=2.5u
let step_top = top_after - top_before
let step_out = diff_after - diff_before
let gain = step_out / step_top
let target = diff_before + 0.632 * step_out
meas tran time_63 when diff=target rise=1 from=1.875u
let tau_ns = (time_63 - 1.8755u) * 1e9
let top_step_lsb = step_top / 1.12m
print gain tau_ns top_step_lsb
.endc
.end
