Calibration noise, attempt 1: band-limited preamp
=================================================

The comparator noise that the calibration search sees has a design budget of
60 uV rms at 85 C. The first cut's preamp gave about 122 uV, which left a worst
MSB residual of 0.2504 LSB at ff_hot against the specification's limit of
0.25 LSB.

Change
------

While cal is high, each preamp drain gets a 28 x 28 um MIM capacitor (1.58 pF)
to vss through an 8/0.15 PMOS switch, so the preamp is band-limited about five
times. Each calibration comparison takes five clock cycles instead of three, so
the slower preamp settles before the fire. With cal low the capacitors float
and conversion does not move (preamp_gain, preamp_recovery and
comparator_offset at tt and ss_cold agree with the earlier preamp within 1 %).

Runs
----

Trim bench, ``signoff sim signoff/cupcal.toml trim --corner CORNER``, on the
extracted DAC. noise_uv is the estimate from ``.noise`` of the noise the search
sees.

.. list-table::
   :header-rows: 1

   * - Run
     - noise_uv
     - msb_error_lsb
   * - tt, nominal (``--samples 0``)
     - 60.4
     - 0.0034
   * - ss_cold, nominal
     - 55.5
     - 0.0102
   * - ff_hot, nominal
     - 69.5
     - 0.0214
   * - ff_hot, 30 samples
     - 68.8 to 70.1
     - worst 0.1595

A sweep of the capacitor's side at ff_hot (20, 24, 28, 36 and 44 um) gave 81,
75.5, 71.3, 65.3 and 61.3 uV, with time constants of 33, 44, 57, 88 and 127 ns.
At ff_hot the pair's 1/f noise (30.1 uV a phase) and thermal noise (29.6 uV)
dominate, with 14.2 uV from the switches, 22.9 uV stored by the clamps and
16.2 uV of kT/C on the top plate.

Outcome
-------

The MSB residual meets its 0.18 LSB design target and the specification's
0.25 LSB limit, but the noise misses its 60 uV budget at 85 C by 9.5 uV.
Band-limiting alone cannot close it, because the 1/f part does not fall with
the bandwidth.
