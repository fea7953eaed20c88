MSB residual target, attempt 2: finer pass errors
=================================================

After attempt 1 the worst MSB residual was 0.208 LSB at tt and 0.160 LSB at
ss_hot, with the pass errors measured on a 20-step staircase at 0.158 LSB a
step.

Change
------

The comparator's error in each pass comes from two decks. A coarse staircase of
10 steps over 1.5 LSB either way (0.33 LSB a step) finds each pass's trip, and
a fine staircase of 10 steps over one coarse step either way around that trip
(0.074 LSB a step) measures it. The number of comparisons is the same as
before. The staircase decks also run at reltol 1e-4, at which the latch no
longer decides a few millivolts by the solver's tolerance (design review R34).

The cells are those of the preamp and driver trial (48 uA tail, 30 kohm loads,
input filters), with the reference input still on vref.

Runs
----

Trim bench in ``signoff run signoff/cupcal.toml --only spec`` on commit
5307b98, 30 samples a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - msb_error worst of 30 (LSB)
     - Attempt 1
     - calibration_noise (uV)
   * - tt
     - 0.188
     - 0.208
     - 51.6 to 53.6
   * - ss_cold
     - 0.172
     - 0.161
     - 50.6 to 63.1
   * - ff_hot
     - 0.142
     - 0.140
     - 56.8 to 57.3
   * - ss_hot
     - 0.119
     - 0.160
     - 53.7 to 56.3

The worst tt sample (4, 0.1875 LSB) gives 0.048 LSB in the search on its own
parameters with the calibration noise set to zero, and 0.0004 to 0.049 LSB
with five other noise seeds. Its pass errors differ by 0.066 LSB, less than one
fine step.

Outcome
-------

The measurement no longer sets the residual. What remains is the comparator
noise, which turns the last decision of a search near balance by one step.
ss_cold sample 11 read 63.1 uV of calibration noise against the row's 60 uV,
which attempt 3 takes up.
