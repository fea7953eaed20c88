trimsw tracking on the 64-unit trim element

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref_source 0 {vref}
Rref vref_source vref 2
Cref vref 0 100n

* input through its source resistance, full-scale ramps at 0.377 V/us
Vin vin_source 0 PWL(0 0 100n 0 3283n 1.2 3500n 1.2 6683n 0 6800n 0)
Rin vin_source b9 100

* trim enable and the preamp's reset, both held high through kit buffers
Vhigh high_source 0 {vdd}
Xon high_source vss vss vdd vdd on sky130_fd_sc_hd__buf_2
Xrst high_source vss vss vdd vdd rst sky130_fd_sc_hd__buf_2

* enabled element on t9_6, two parked ones beside it
Xdut b9 t9_6 on vdd vss trimsw
Xpark5 b9 t9_5 vss vdd vss trimsw
Xpark0 b9 t9_0 vss vdd vss trimsw

* dac with its top held at vref by the preamp's reset switch
Xdac top b9 vss vss vss vss vss vss vss vss vss vss 0 0 t9_6 t9_5 vss vss vss vss t9_0 vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss cdac
Xpreamp top vref rst rst 0 outp outn ibias vdd vss preamp
Xbias ibias vdd vss bias

* on-resistance fixture, a second element held 1 mV across
Xron bit_dc t_dc on vdd vss trimsw
Vbit bit_dc 0 0
Vacross t_dc bit_dc -1m

.options reltol=1e-4
.save v(b9) v(t9_6) i(vacross)

.control
dc Vbit 0 1.2 0.02
let ron_kohm = 1e-6 / abs(i(vacross))
meas dc ron_max_kohm max ron_kohm
meas dc ron_min_kohm min ron_kohm
print ron_max_kohm ron_min_kohm

tran 0.2n 6800n
let lag = v(b9) - v(t9_6)
meas tran lag_rise max lag from=150n to=3250n
meas tran lag_fall min lag from=3550n to=6650n
let lag_mv = max(lag_rise, -lag_fall) * 1e3
* a first-order follower lags a ramp by its time constant times the slope
let tau_max_ns = lag_mv / 0.377
print lag_mv tau_max_ns
.endc
.end
