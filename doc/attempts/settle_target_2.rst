Settle target, attempt 2: held reference input
==============================================

After attempt 1 the settle residue was 0.065 LSB at ss_hot against the design
target of 0.05 LSB. Most of it was the reference pin recovering through the
bench's 2 ohm and 100 nF after the b8 pull-up, which the preamp's reference
gate saw at full size while the top plate saw only the share of the array that
sits at vref.

Change
------

The gate of Mref moves from vref to a new internal net, vref_held. A 50 x 50 um
MIM (Chold, 5.0 pF, about a fifth of the top plate) holds it, and a 12/0.18
PMOS (Mhold) on rst_b samples vref onto it. A shorted 6/0.18 PMOS on rst_late
(Mhold_dummy) takes back the switch's channel charge. Mhold and its dummy are
Mreset and Mreset_dummy scaled by the ratio of Chold to the top plate, so that
both inputs take about the same step when rst falls. The hold therefore opens with
the top plate's reset, at r4 in conversion and at r0 in a calibration
comparison, and top and the held reference sample vref at the same instant.
During the trials the comparison sees the pin's recovery only through the
share of the array on vref, a quarter at the b8 trial when b9 clears, instead
of the other three quarters. The preamp's ports are unchanged.

In conversion az falls before rst, so the kT/C left on vref_held stays in every
decision. In a calibration comparison rst falls before az, so the clamps store
it with the offset and the calibration noise does not change. The noise
benches count it as follows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Held reference
   * - ``benches/preamp_noise.sp``
     - A state with rst high gives the noise on vref_held (held_uv), which is
       added to noise_uv. cal_noise_uv is unchanged.
   * - ``scripts/trim.py``, noise deck
     - A preamp instance of its own with rst high gives held_noise. Multiplied
       by the conversion gain it is added to conversion_stored_noise, so
       noise_conversion_uv contains it. The trim bench prints it as
       held_reference_uv.
   * - ``benches/bias_current.sp``
     - rst is tied high, so vref_held follows vref.

In the amplifying states of both noise decks vref_held is tied to vref through
1 mohm, which is its operating point. Held open it has no noise but the sample.
Every transient block bench raises rst at or just after its start, and in the
benches that instance the core rst is high from the start or from the
controller's reset.

Runs
----

Attempt 1 figures come from the same commands run on a copy of da54427.

.. list-table::
   :header-rows: 1

   * - Command (``signoff sim signoff/cupcal.toml``)
     - Figure
     - Attempt 1
     - Attempt 2
   * - ``settle --corner tt``
     - settle_residue_lsb
     - 0.0442
     - 0.0120
   * - ``settle --corner ss_cold``
     - settle_residue_lsb
     - 0.0607
     - 0.0064
   * - ``settle --corner ff_hot``
     - settle_residue_lsb
     - 0.0358
     - 0.0108
   * - ``settle --corner ss_hot``
     - settle_residue_lsb
     - 0.0652
     - 0.0022
   * - ``preamp_gain --corner ss_hot``
     - gain, tau_ns
     - 11.29, 10.31
     - 11.11, 10.20
   * - ``preamp_gain --corner ff_hot``
     - gain, tau_ns
     - 11.88, 6.59
     - 11.62, 6.49
   * - ``preamp_gain --corner ff_hot_low`` (``benches/records.toml``)
     - gain
     - 10.52
     - 10.30
   * - ``preamp_noise --corner ss_hot``
     - noise_uv, held_uv, cal_noise_uv
     - 110.0, none, 51.5
     - 113.1, 27.4, 51.3
   * - ``preamp_noise --corner ff_hot``
     - noise_uv, held_uv, cal_noise_uv
     - 118.1, none, 54.1
     - 122.4, 30.8, 54.1
   * - ``preamp_recovery --corner ss_hot``
     - recovery_error_lsb
     - 0.0121
     - 0.0077
   * - ``preamp_reset --corner ss_cold``
     - reset_tau_ns, droop_uv
     - 18.55, -17
     - 18.55, -17
   * - ``comparator_offset --corner tt``
     - offset_lsb
     - 0.033
     - 0.021
   * - ``comparator_conversion --corner tt``
     - decision_errors, idd_ua
     - not run
     - 0, 51.1
   * - ``bias_current --corner tt``
     - preamp_ua
     - not run
     - 47.2
   * - ``trim --corner ff_hot --samples 2``
     - msb_error_lsb, samples 1 and 2
     - 0.0222, 0.0999
     - 0.0813, 0.0992
   * - same
     - noise_uv (calibration)
     - 56.91, 56.90
     - 56.93, 57.01
   * - same
     - noise_conversion_uv
     - 122.7, 124.4
     - 126.5, 127.7
   * - same
     - words C9 to C5, sample 1
     - 77 72 69 67 67
     - 74 70 68 67 67
   * - same
     - words C9 to C5, sample 2
     - 82 74 70 68 67
     - 82 74 70 68 67

The waveforms at ss_hot come from a copy of the settle run's deck that also
saved vref_held. At r7 v(vref) is 67.7 uV low, as in attempt 1, and top is
8.0 uV below its settled value. vref_held is 2.8 uV above its settled value,
so the comparison sees -10.8 uV (-0.010 LSB) in place of the 58.6 uV of
attempt 1. The preamp's own lag is of the other sign and leaves 0.002 LSB at
the outputs. vref_held does move during the trials, because Mref's gate
charge is shared with Chold: it sits 1.9 mV high during the b9 trial, while top
is 281 mV above its settled value and the pair is unbalanced, and returns with
the preamp.

The bench's transition clears b9, so only a quarter of the array sits at vref.
A copy of the ss_hot deck with the input at 768.3 LSB and b9 kept, where three
quarters sit at vref, read 0.0163 LSB with the held reference and 0.0045 LSB
with attempt 1. The pin's dip is smaller there (37 uV against 103 uV).

Outcome
-------

The settle residue is 0.012 LSB or less at the four corners, against the design
target of 0.05 LSB, and 0.016 LSB on the scratch transition with b9 kept.
The calibration noise is unchanged. Sample 2 of the trim bench gives the same
words and MSB residual as before. In sample 1 the pass errors moved (from
-0.135 and -0.182 LSB to +0.024 and -0.024 LSB), the words of C9 to C7 by one
to three steps and the MSB residual from 0.022 to 0.081 LSB, well inside the
design target of 0.15 LSB. The comparator offset at tt falls from 0.033 to
0.021 LSB.

Two figures are worse. The held reference's kT/C adds 27 to 31 uV, so the
conversion noise estimate of ``preamp_noise`` rises by 3.1 uV at ss_hot
(113.1 uV) and 4.3 uV at ff_hot (122.4 uV). The preamp gain falls by 1.6 to
2.2 %. vref_held now follows part of the tail's and drain's movement through
Mref's gate capacitance, which divides against 5 pF instead of the pin's
100 nF. At the fast, hot, low-supply crossing (ff, 1.71 V, 85 C, res and cap
low) the gain is 10.30 against the budget of 10. With Chold at
70.6 x 70.6 um (10 pF) in a copy of that run's netlist it was 10.41, which was
not adopted.

Attempt 3 was not made. The converter, linearity and full sign-off were not
run with this preamp, so the device peaks of Mhold and its dummy are not
recorded.
