MSB residual target, attempt 1: half-step element
=================================================

The plan's design target for the worst MSB residual after calibration is
0.15 LSB over 30 mismatch samples at every corner, against the
specification's limit of 0.25 LSB. The truncating search of the first release
left the residual up to a whole trim step before noise (0.217 LSB at ff_hot).

Change
------

A half-step element, two trim units in series with their middle node held at
vss while bh is low (halfdrv), moves with the lower capacitors in every
calibration comparison and stays at vss in conversion. Each search then stops
at the word nearest balance instead of the one below it. cdac_check reads the
element at 0.500 to 0.501 of a trim unit on the extracted DAC, and
halfdrv_step 0.436 to 0.452 of a trim step in circuit.

Runs
----

Trim bench in the full signoff run of CI at commit 02ea189, 30 samples a
corner, pass errors from a 20-step staircase at 0.158 LSB a step.

.. list-table::
   :header-rows: 1

   * - Corner
     - msb_error worst of 30 (LSB)
     - First release, truncating
   * - tt
     - 0.208
     - 0.150
   * - ss_cold
     - 0.161
     - 0.191
   * - ff_hot
     - 0.140
     - 0.217
   * - ss_hot
     - 0.160
     - not run

At commit 7d86bfa the worst tt sample (16, 0.207 LSB) gave 0.099 LSB with the
model's calibration noise set to zero, and 0.068 LSB with its two pass errors
(+0.118 and +0.040 LSB) set to their mean.

Outcome
-------

The element removes the truncation's bias at ff_hot and ss_cold, but tt and
ss_hot stay above 0.15 LSB. The half difference of the two pass errors is a
quarter of the staircase's grid, so the measurement of the pass errors, not
the search, sets the remaining error.
