Settle target, attempt 1: faster preamp
=======================================

The settle residue is read at the StrongARM input at the b8 fire, on the b9 to
b8 transition at 55 % clock duty, and referred to the input (``settle`` bench,
``benches/settle.sp``). Its row is 0.1 LSB and the design target is 0.05 LSB
at every corner. The first release read 0.096 LSB at ss_hot.

Change
------

The preamp tail is 48/2 with 24 fingers of the bias diode, about 48 uA instead
of 34 uA, and the loads are 30 um of res_high_po_0p35 (about 30 kohm) instead
of 40 um. The gain and the drain level hold and the preamp's time constant is
about a quarter shorter. The calibration band-limit capacitors grow from
30 x 30 um to 34.6 x 34.6 um (2.42 pF) to keep their time constant with the
lower loads. For the device rule, rst, az and cal each pass a 5 kohm and 53 fF
filter into the cell, the rst_late pull-down is 1.5/0.15 and Mfeed_off is
0.42/1. The change was made on a trial branch and is merged into ``integ``.

Runs
----

The trial branch reported 0.065 LSB at ss_hot. The figures below were run
again on branch ``settle`` at da54427, one run each. The ss_cold and ff_hot
runs were made from a copy of the same commit, as the comparison for
attempt 2.

.. list-table::
   :header-rows: 1

   * - Command
     - settle_residue_lsb
     - gain printed by the deck
   * - ``signoff sim signoff/cupcal.toml settle --corner ss_hot --out DIR``
     - 0.0652
     - 11.28
   * - ``signoff sim signoff/cupcal.toml settle --corner tt --out DIR``
     - 0.0442
     - 12.69
   * - ``signoff sim signoff/cupcal.toml settle --corner ss_cold --out DIR``
     - 0.0607
     - 13.12
   * - ``signoff sim signoff/cupcal.toml settle --corner ff_hot --out DIR``
     - 0.0358
     - 11.87

The waveforms come from a copy of each run's deck that also saved the preamp
drains and tail and wrote the waveforms to a text file. Times are those of the
deck (f6 at 2446.9 ns, r7 at 2587.5 ns, settled value read at 3440 ns).

.. list-table::
   :header-rows: 1

   * - Node, against its value at 3440 ns
     - ss_hot, at r7
     - tt, at r7
   * - v(vref)
     - -67.8 uV
     - -56.8 uV
   * - v(top)
     - -8.2 uV
     - -10.3 uV
   * - v(top) - v(vref)
     - +58.6 uV (0.053 LSB)
     - +45.7 uV (0.041 LSB)
   * - v(outp) - v(outn), input-referred
     - 0.065 LSB
     - 0.044 LSB

At f6 the b8 pull-up draws its charge from the pin. At ss_hot v(vref) falls
to 103 uV below 1.2 V about 40 ns after f6 and recovers with the pin's 200 ns
time constant, so it is still 68 uV low at the fire. The top plate sees that
dip only through the quarter of the array that sits at vref and is within
8 uV of its settled value at r7, but the preamp's reference gate sees the
whole dip. The difference of the preamp outputs therefore tracks
v(top) - v(vref), and its own lag adds about 0.012 LSB at ss_hot. The drains
reach 0.81 V apart at 2455 ns, where the swing limit holds them, and the
outputs are within 3 LSB of their settled value 73 ns after f6.

Outcome
-------

The row is met at every corner, but the design target is missed at ss_hot by
0.015 LSB and at ss_cold by 0.011 LSB. About 0.053 LSB of the 0.065 LSB is the
reference pin's recovery seen at full size by the preamp's reference input,
and the rest is the preamp's own settling.
