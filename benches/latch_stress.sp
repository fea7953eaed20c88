latch device voltages over repeated fires with both decisions and small and large inputs

.param small=0.5m
.param medium=5m
.param wide=50m
.param large=0.5

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vground vss 0 0
vreference vref 0 {vref}

* clk_cmp from a kit buffer, fires every 312.5 ns for 150 ns
vclk_source clk_drive 0 pulse(0 {vdd} 120n 1n 1n 150n 312.5n)
rclk_source clk_drive clk_source 50
xclk_buffer clk_source 0 0 vdd_logic vdd_logic clk_cmp sky130_fd_sc_hd__buf_2

* inputs as the preamp drives them: load, band-limit capacitor and offset-storage coupler
* The difference steps 90 ns before each fire, as a trial does, and is zero at the operating point.
vplus plus_source 0 pwl(0n {vref} 30n {vref} 31n {vref+small/2} 342.5n {vref+small/2}
+ 343.5n {vref-small/2} 655n {vref-small/2} 656n {vref+medium/2} 967.5n {vref+medium/2}
+ 968.5n {vref-medium/2} 1280n {vref-medium/2} 1281n {vref+large/2} 1592.5n {vref+large/2}
+ 1593.5n {vref-large/2} 1905n {vref-large/2} 1906n {vref+small/2} 2217.5n {vref+small/2}
+ 2218.5n {vref+large/2} 2530n {vref+large/2} 2531n {vref-small/2} 2842.5n {vref-small/2}
+ 2843.5n {vref-large/2} 3155n {vref-large/2} 3156n {vref+wide/2} 3467.5n {vref+wide/2}
+ 3468.5n {vref-wide/2})
vminus minus_source 0 pwl(0n {vref} 30n {vref} 31n {vref-small/2} 342.5n {vref-small/2}
+ 343.5n {vref+small/2} 655n {vref+small/2} 656n {vref-medium/2} 967.5n {vref-medium/2}
+ 968.5n {vref+medium/2} 1280n {vref+medium/2} 1281n {vref-large/2} 1592.5n {vref-large/2}
+ 1593.5n {vref+large/2} 1905n {vref+large/2} 1906n {vref-small/2} 2217.5n {vref-small/2}
+ 2218.5n {vref-large/2} 2530n {vref-large/2} 2531n {vref+small/2} 2842.5n {vref+small/2}
+ 2843.5n {vref+large/2} 3155n {vref+large/2} 3156n {vref-wide/2} 3467.5n {vref-wide/2}
+ 3468.5n {vref+wide/2})
rplus plus_source drive_p 40k
rminus minus_source drive_n 40k
xband_p drive_p 0 sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xband_n drive_n 0 sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xcouple_p inp drive_p sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
xcouple_n inn drive_n sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
* The clamps leave the inputs floating near vref after auto-zero, so 1 Gohm only sets their dc level.
rhold_p inp vref 1g
rhold_n inn vref 1g

xlatch inp inn clk_cmp cmp vdd vss latch
xload cmp 0 0 vdd_logic vdd_logic cmp_out sky130_fd_sc_hd__buf_2
.ic v(xlatch.q)=0 v(xlatch.q_b)={vdd}

.control
set num_threads=1

* terminals of every latch MOS, as drawn in xschem/latch.sch
set devices = ( mclk_in_p mclk_in_n mpre_drive_p mpre_drive_n mdelay_p mdelay_n mtail_drive_p
+ mtail_drive_n mclock minp minn mcross_np mcross_nn mcross_pp mcross_pn mpre_regen_p mpre_regen_n
+ mpre_drain_p mpre_drain_n meq_regen meq_drain mset_inv_p mset_inv_n mreset_inv_p mreset_inv_n
+ mset_pull mreset_pull mkeep_q_p mkeep_q_n mkeep_q_b_p mkeep_q_b_n mout_p mout_n )
set signs = ( -1 1 -1 1 -1 1 -1 1 1 1 1 1 1 -1 -1 -1 -1 -1 -1 -1 -1 -1 1 -1 1 1 1 -1 1 -1 1 -1 1 )
set drains = ( xlatch.clk_b xlatch.clk_b xlatch.pre_drive xlatch.pre_drive xlatch.clk_delay
+ xlatch.clk_delay xlatch.tail_drive xlatch.tail_drive xlatch.tail xlatch.drain_p xlatch.drain_n
+ xlatch.regen_p xlatch.regen_n xlatch.regen_p xlatch.regen_n xlatch.regen_p xlatch.regen_n
+ xlatch.drain_p xlatch.drain_n xlatch.regen_p xlatch.drain_p xlatch.set xlatch.set xlatch.reset
+ xlatch.reset xlatch.q_b xlatch.q xlatch.q xlatch.q xlatch.q_b xlatch.q_b cmp cmp )
set gates = ( xlatch.clk_in xlatch.clk_in xlatch.clk_b xlatch.clk_b xlatch.clk_pre xlatch.clk_pre
+ xlatch.clk_delay xlatch.clk_delay xlatch.clk_tail inp inn xlatch.regen_n xlatch.regen_p
+ xlatch.regen_n xlatch.regen_p xlatch.clk_pre xlatch.clk_pre xlatch.clk_pre xlatch.clk_pre
+ xlatch.clk_pre xlatch.clk_pre xlatch.regen_p xlatch.regen_p xlatch.regen_n xlatch.regen_n
+ xlatch.set xlatch.reset xlatch.q_b xlatch.q_b xlatch.q xlatch.q xlatch.q_b xlatch.q_b )
set sources = ( vdd vss vdd vss vdd vss vdd vss vss xlatch.tail xlatch.tail xlatch.drain_p
+ xlatch.drain_n vdd vdd vdd vdd vdd vdd xlatch.regen_n xlatch.drain_n vdd vss vdd vss vss vss vdd
+ vss vdd vss vdd vss )
set bulks = ( vdd vss vdd vss vdd vss vdd vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vss vdd vss vss vss vdd vss vdd vss vdd vss )
set nets = ( xlatch.clk_b xlatch.clk_in vdd vss xlatch.pre_drive xlatch.clk_delay xlatch.clk_pre
+ xlatch.tail_drive xlatch.tail xlatch.clk_tail xlatch.drain_p inp xlatch.drain_n inn xlatch.regen_p
+ xlatch.regen_n xlatch.set xlatch.reset xlatch.q_b xlatch.q cmp )
save $nets
if ($#signs ne $#devices) | ($#drains ne $#devices) | ($#gates ne $#devices) | ($#sources ne $#devices) | ($#bulks ne $#devices)
  echo "error: device lists of unequal length"
  quit 1
end

* decision expected at each fire, read 10 ns before reset
set expected = ( 1 0 1 0 1 0 1 1 0 0 1 0 )
set peak_worst = 0
set peak_device = none
set peak_pair = none
set peak_method = none

foreach method trap gear
  option method=$method
  tran 0.1n 3.9u 0 0.1n

  let errors = 0
  let fire = 1
  while fire le $#expected
    let read_time = 120e-9 + (fire - 1) * 312.5e-9 + 140e-9
    let decision = 1e30
    meas tran decision find v(cmp) at=$&read_time
    let supply = 1e30
    meas tran supply find v(vdd) at=$&read_time
    if (decision gt 1e29) | (supply gt 1e29)
      echo "error: no decision at fire $&fire"
      quit 1
    end
    let high = decision gt 0.5 * supply
    set want = $expected[$&fire]
    let errors = errors + (high ne $want)
    let fire = fire + 1
  end

  * largest |vgs|, |vgd|, |vds| of every device, and |vgb| while it is off
  let worst = 0
  set worst_device = none
  set worst_pair = none
  let index = 1
  while index le $#devices
    set device = $devices[$&index]
    set drain = $drains[$&index]
    set gate = $gates[$&index]
    set source = $sources[$&index]
    set bulk = $bulks[$&index]
    let sign = $signs[$&index]
    let vgs = v($gate) - v($source)
    let vgd = v($gate) - v($drain)
    let vds = v($drain) - v($source)
    let conducting = (sign * vgs gt 0.5) | (sign * vgd gt 0.5)
    let vgb = (1 - conducting) * (v($gate) - v($bulk))
    foreach pair vgs vgd vds vgb
      let pair_max = 1e30
      let pair_min = 1e30
      meas tran pair_max max $pair from=100n
      meas tran pair_min min $pair from=100n
      if (pair_max gt 1e29) | (pair_min gt 1e29)
        echo "error: $pair of $device not measured"
        quit 1
      end
      let pair_peak = pair_max
      if -pair_min gt pair_peak
        let pair_peak = -pair_min
      end
      if pair_peak gt worst
        let worst = pair_peak
        set worst_device = $device
        set worst_pair = $pair
      end
    end
    let index = index + 1
  end

  set peak_$method = $&worst
  set errors_$method = $&errors
  echo "worst device with $method: $worst_device $worst_pair at $&worst V"
  if worst gt $peak_worst
    set peak_worst = $&worst
    set peak_device = $worst_device
    set peak_pair = $worst_pair
    set peak_method = $method
  end
end

echo "latch_device_peak_trap_v = $peak_trap"
echo "latch_device_peak_gear_v = $peak_gear"
echo "latch_decision_errors = $errors_trap"
echo "latch_decision_errors_gear = $errors_gear"
echo "latch_device_peak_v = $peak_worst"
echo "worst device: $peak_device $peak_pair with $peak_method"
.endc
.end
