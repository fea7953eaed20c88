bias reference current after a supply ramp

vsupply supply 0 pwl(0 0 10u {vdd})
vmeter_bias supply vdd_bias 0
vmeter_preamp supply vdd_preamp 0
vreference vref_source 0 {vref}
rreference vref_source vref 2
creference vref 0 100n

xbias ibias vdd_bias 0 bias
* rst high keeps the held reference on vref
xpreamp vref vref vdd_preamp 0 0 outp outn ibias vdd_preamp 0 preamp

.control
set num_threads=1
save ibias vmeter_bias#branch vmeter_preamp#branch
tran 10n 30u
meas tran bias_amp avg i(vmeter_bias) from=25u to=30u
meas tran preamp_amp avg i(vmeter_preamp) from=25u to=30u
meas tran ibias_v find v(ibias) at=29u
let ibias_ua = bias_amp * 1e6
let preamp_ua = preamp_amp * 1e6
print ibias_ua preamp_ua
.endc
.end
