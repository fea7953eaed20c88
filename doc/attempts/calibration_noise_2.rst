Calibration noise, attempt 2: more preamp current while calibrating
===================================================================

After attempt 1 the comparator noise that the calibration search sees was
69.5 uV at ff_hot against its budget of 60 uV rms at 85 C. The pair's thermal
noise was as large as its 1/f noise, and the band-limit switches and the clamps
added noise at the preamp output that the gain of 10.7 divided only weakly.

Change
------

While cal is high, a second tail device (60/2, 30 fingers of the bias diode) is
switched in beside the 30/2 tail, so the pair carries about 90 uA instead of
30 uA at tt. Two PMOS current feeds (30/2 each) return the extra 30 uA to each
drain through a 4/0.15 switch, so the load resistors keep their conversion
drop and the drains stay within 20 mV of their conversion level at all three
corners. The feeds mirror a 6 uA branch taken from the bias. The pair's gm rises
and the feeds add little to the load, so the calibration gain goes from 10.7
to 23.3 at ff_hot. The band-limit capacitor grows from 28 x 28 um to
30 x 30 um (1.82 pF), which gives the same settling at ss_cold as before.

While cal is low the extra tail, the feeds and their bias branch carry no
current. Each drain sees only the junction of its feed switch, and two
minimum PMOS hold the feed nodes at vdd so that none floats.

Runs
----

Trim bench, ``signoff sim signoff/cupcal.toml trim --corner CORNER``, on the
extracted DAC. noise_uv is the estimate from ``.noise`` of the noise the search
sees. cpu_s was measured with other simulations sharing the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - noise_uv
     - msb_error_lsb
     - cpu_s
   * - ff_hot, nominal (``--samples 0``)
     - 56.67
     - 0.0224
     - 22.1
   * - ff_hot, 30 samples (``--samples 30 -j 2``)
     - 56.39 to 56.87
     - worst 0.2174 (sample 17)
     - 26.2 to 50.0
   * - tt, nominal
     - 50.62
     - 0.1416
     - 26.3
   * - ss_cold, nominal
     - 47.34
     - 0.0326
     - 23.2

The calibration gain printed by the bench is 23.3, 25.1 and 26.3 at ff_hot, tt
and ss_cold. The conversion noise estimate at ff_hot is 127.4 uV (128.4 uV
before).

Noise the search sees at ff_hot, nominal, split by source from the same
``.noise`` runs. The preamp parts count once for each of the two phases.

.. list-table::
   :header-rows: 1

   * - Part
     - uV
   * - Pair, 1/f, one phase
     - 29.3
   * - Pair, thermal, one phase
     - 20.5
   * - Current feeds, one phase
     - 8.2
   * - Band-limit switches, one phase
     - 6.4
   * - Load resistors, one phase
     - 2.7
   * - Stored by the clamps
     - 13.4
   * - Top-plate kT/C
     - 15.5

Conversion with cal low, ``signoff sim signoff/cupcal.toml BENCH --corner
CORNER``. The attempt 1 figures come from the same decks with the attempt 1
preamp netlist in place of the new one.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt, attempt 1
     - tt, attempt 2
     - ss_cold, attempt 1
     - ss_cold, attempt 2
   * - preamp_gain, gain
     - 11.34
     - 11.34
     - 11.65
     - 11.65
   * - preamp_gain, tau_ns
     - 10.52
     - 10.59
     - 12.67
     - 12.72
   * - preamp_recovery, recovery_error_lsb
     - 0.0094
     - 0.0087
     - 0.0371
     - 0.0365
   * - comparator_offset, offset_lsb
     - -0.025
     - -0.025
     - -0.111
     - -0.111
   * - bias_current, preamp_ua
     - 29.54
     - 29.54
     - 24.99
     - 24.99

Calibration settling was checked in a separate ``.tran`` deck, not one of the
benches. A 2 mV step on the preamp input with cal high comes within e^-5 of
its final value 430 ns after the step at ss_cold (436 ns in attempt 1), inside
the 453 ns from the configuration change to the fire. The time constant is
82 ns at ss_cold and 54 ns at ff_hot.

Outcome
-------

The noise that the search sees is 56.9 uV or less at ff_hot in all 30 samples,
so the 60 uV budget is met with about 3 uV to spare, and conversion moves by
0.7 % or less. The number of calibration cycles is unchanged. The converter
bench was not run with this preamp.

Two figures are worse than in attempt 1. The worst MSB residual over 30
samples at ff_hot is 0.2174 LSB, which meets the 0.25 LSB limit but not the
0.18 LSB design target (attempt 1 gave 0.1595 LSB). The trim bench takes
22 to 26 CPU seconds a nominal sample instead of about 15, and 4 of the 30
samples took more than its 40 s budget. Most of the time goes into the
operating points of the bench's noise deck, which ngspice reaches only through
its transient operating point after gmin and source stepping fail. This
happens with the attempt 1 preamp as well, and the time varies from sample to
sample.

The pair's 1/f noise now dominates and does not fall with current. Counted in
both phases together with the top-plate kT/C, it leaves a floor of about 44 uV
for any change that keeps the pair and the settling time.
