MSB residual target, attempt 3: calibration noise spread
========================================================

After attempt 2 the residual was set by the comparator noise in calibration,
and one ss_cold sample read 63.1 uV of it where the others read about 51 uV.

Cause
-----

The preamp's band-limit switches (Mcal_p and Mcal_n) were standard 8/0.15 PMOS
between the drains, near 1 V, and the 2.42 pF capacitors. At ss_cold their
threshold with body effect is about 1.05 V against 0.99 V of gate drive, so
they ran in weak inversion with 14 to 20 kohm that followed the threshold's
mismatch. The higher resistance kept the drains' noise bandwidth wider. In a
noise deck of ss_cold sample 11 the preamp's output noise in calibration was
0.976 mV and the stored noise 0.637 mV, against 0.848 and 0.431 mV in sample 2.

Change
------

The switches are low-threshold PMOS, 8/0.35 in two fingers. The same deck gives
0.750 and 0.318 mV for sample 11. Three times the width of the standard device
gave 0.834 and 0.498 mV.

Runs
----

``signoff sim signoff/cupcal.toml trim --corner CORNER --samples 30`` on commit
85152c0, which also holds the preamp's held reference input (settle target,
attempt 2).

.. list-table::
   :header-rows: 1

   * - Corner
     - msb_error worst of 30 (LSB)
     - Attempt 2
     - calibration_noise (uV)
   * - tt
     - 0.146
     - 0.188
     - 50.3 to 50.7
   * - ss_cold
     - 0.137
     - 0.172
     - 46.3 to 46.7
   * - ff_hot
     - 0.134
     - 0.142
     - 56.7 to 57.0
   * - ss_hot
     - 0.136
     - 0.119
     - 52.3 to 52.7

Outcome
-------

The worst residual is 0.146 LSB or less at every corner, within the design
target of 0.15 LSB, and the calibration noise no longer spreads with mismatch.
The margin at tt is 3 %, and it depends on the model's seeded noise.
