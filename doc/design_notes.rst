Design notes
============

cupcal is built at transistor level on the schematic. Every figure below comes
from the schematic (xschem netlists with junction areas and estimated wire
loads), never from an extracted layout, and names the bench that made it. Bench
commands are ``signoff sim signoff/cupcal.toml BENCH --corner CORNER`` unless
the table says otherwise. Noise figures are estimates from ``.noise``, because
ngspice devices are silent in transient.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cell
     - Design
   * - cdac
     - 3.1 x 3.1 um cap_mim_m3_1 units (21.1 fF) and 1.0 x 1.0 um trim units
       (2.65 fF). C0 to C4 and the dummy are 1 to 16 units, C5 to C9 are 24,
       56, 120, 248 and 504 units, each with a 7-bit trim array of 1 to 64
       trim units. Every unit is its own instance. Wire loads assumed: 3 % of
       each driven net's capacitance plus 20 fF of routing on a bit net, 3 %
       plus 10 fF on a trim net, and 50 fF on the top plate.
   * - trimsw
     - Low-threshold transmission gate (nfet_01v8_lvt 0.84/0.15, pfet_01v8_lvt
       1.26/0.35 with its n-well on vdd) to the bit plate, nfet 0.42/0.15 to
       vss when off, and a minimum inverter for the complement.
   * - dacdrv
     - pfet_01v8_lvt pull-up from vref (W = 2 size, L = 0.35, n-well on vdd, so
       a plate kicked above vref stays reverse-biased) and nfet pull-down
       (W = size), gated by a NAND and a NOR of d and en that turn one device
       off before the other turns on. core sets size to 8, 4, 2 and 1 for C9,
       C8, C7 and the rest.
   * - boot
     - Bootstrap with a 15 x 15 um MIM boost capacitor (0.46 pF) and one NMOS
       switch per bottom-plate net on a common boosted gate, 6, 3, 1.5, 0.75 and
       0.5 um for C9 to C5 and 0.42 um for the rest. Four long-channel
       inverters delay the turn-off behind trk by about 4 ns.
   * - preamp
     - NMOS pair 40/0.5 (8 fingers) near weak inversion with a 30/2 tail that
       mirrors the bias diode fifteen times (29.6 uA at tt), res_high_po loads
       of about 40 kohm (gain 11), 220 fF band-limit MIMs to vss, 700 fF
       coupling MIMs with minimum PMOS clamps to vref, and a 60/0.18 PMOS reset
       switch on the top plate with a shorted 30/0.18 dummy that turns on
       just after the switch opens and takes back its channel charge.
   * - latch
     - StrongARM with a 16/1 input pair, 8/1 cross-coupled NMOS and 1/0.5
       cross-coupled PMOS, two small inverters on each regeneration node, then
       a NAND set-reset latch.
   * - bias
     - 560 um res_high_po_0p35 (about 560 kohm) into a 2/2 diode-connected
       NMOS, 2.0 uA at tt.

Block bench results
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 26 10 10 10 22

   * - Bench
     - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - preamp_gain
     - gain, tau_ns
     - 11.3, 10.4
     - 11.7, 12.6
     - 10.7, 8.5
     - 10 or more, 16 ns or less at ss_cold
   * - preamp_recovery
     - recovery_error_lsb, worst of 156 and 141 ns
     - 0.0065
     - 0.028
     - 0.0006
     - 0.05
   * - preamp_noise
     - noise_uv, two-phase, estimate from .noise
     - 103.7 (117.0 at 85 C)
     - 88.9
     - 122.1
     - 60, **missed**
   * - comparator_conversion
     - decision_errors, idd_ua
     - 0, 32.4
     - 0, 27.5
     - 0, 39.0
     - 0, 33
   * - comparator_offset
     - offset_lsb, 20 samples at tt: mean, sd, worst
     - 0.150, 0.095, 0.351
     -
     -
     - 0.5 at 3 sigma (0.434 met)
   * - latch_resolve
     - resolve_ns at 0.7 mV past the offset
     - 4.1
     - 7.8
     - 3.0
     - well under 140
   * - bias_current
     - ibias_ua
     - 2.00
     - 1.65
     - 2.43
     - about 2
   * - preamp_reset
     - reset_tau_ns on the top plate
     - 7.6
     - 18.5
     - 4.3
     - 20
   * - trimsw_track
     - tau_max_ns, lag_mv at 0.377 V/us
     - 1.22, 0.46
     - 3.34, 1.26
     - 0.57, 0.22
     - 20
   * - dacdrv_settle
     - settle_error_mv at 156 ns, C8 and C9
     - 0.034
     - 0.042
     - 0.028
     - 0.25
   * - boot_track
     - tau_max_ns, off_delay_ns
     - 8.68, 4.09
     - 14.65, 4.97
     - 6.19, 3.57
     - 20, 2 or more at ff_hot
   * - cdac_check
     - trim_step_lsb, count_errors
     - 0.1252, 0
     - 0.1380, 0
     - 0.1123, 0
     - 0.25

The comparator_offset and cdac_check mismatch runs used ``--samples 20`` and
``--samples 300`` at tt. The dacdrv_settle residual is the 2 ohm and 100 nF
reference recovering, not the driver. The crossing corners of the
specification have not been run yet.

Whole converter
---------------

The converter bench runs reset, calibration and four DC conversions at code
centres on transistors, with the controller's RTL in d_cosim and kit buffers
between it and the core. Each corner was run once with ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 18 18

   * - Corner
     - Codes (ideal 51, 358, 665, 972)
     - code_error_lsb
     - idd_analog_ua
     - Trim words C9 to C5
   * - tt
     - 51, 358, 665, 972
     - 0
     - 32.55
     - 56 60 62 63 63
   * - ss_cold
     - 51, 358, 665, 972
     - 0
     - 27.55
     - 51 54 56 57 57
   * - ff_hot
     - 51, 358, 665, 972
     - 0
     - 39.80
     - 65 68 70 71 71

idd_analog_ua is the analog core alone, from vdd, averaged over the four
conversions; the kit buffers run from a supply of their own, and the
controller's current is not simulated yet. A run takes about 12 CPU minutes.
The block bench results above were taken before the reset dummy was added to
the preamp and have not been run again since.

Calibration on the DAC
----------------------

The trim bench measures every net's coupling to the top plate on cdac, the
comparator's residual error in each pass by a staircase through the two-phase
sequence, and its noise from .noise (an estimate), then runs the controller's
own search in Icarus on those numbers with seeded noise. Figures from the
signoff run, 30 mismatch samples a corner, about 14 CPU seconds a sample:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - msb_error_lsb, worst
     - 0.158
     - 0.226
     - 0.2504
     - 0.25, missed at ff_hot
   * - msb_error_raw_lsb, worst
     - 0.110
     - 2.65
     - 2.62
     - reported
   * - range_lsb, least
     - 6.40
     - 4.98
     - 5.06
     - 3
   * - step_lsb, worst
     - 0.138
     - 0.151
     - 0.124
     - 0.25

The raw error reaches 2.6 LSB at the capacitor corners because the 1 um trim
units move against the 3.1 um units there. The miss at ff_hot follows from the
comparator noise, about twice its budget at 85 C, which the search sees
directly.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The controller drove the wrong plates in every C8 and C9 calibration
       comparison (C9 came out as ``0000000001``).
     - The plate select ``capacitor + 3'd5`` overflowed three bits.
     - The sum is taken four bits wide. The controller testbench's edge
       monitor compares every output after every edge, and caught it.
   * - The whole-converter run stalled at the first clock edge after reset and
       never finished.
     - ngspice d_cosim with Icarus hangs on an output vector port wider than
       32 bits (a 33-bit counter reproduces it, a 32-bit one runs).
     - The d_cosim wrapper passes the 35 trim bits as five 7-bit ports.
   * - Every code of the first whole-converter run read 8 or 9 LSB low
       (43, 349, 656 and 963 for 51, 358, 665 and 972) and every trim word
       came out at 64.
     - az fell at f4, after the sampling switches had opened. Their turn-off
       charge moves the floating island of top plate and bottom plates, which
       has only about 1.4 pF to ground, by about 9 mV, and the stored zero
       took that in. The same 9 mV offset saturated both passes of every
       search in opposite directions.
     - az falls at f3 with the top plate still held, so the sample is the
       opening of the reset switch (design review R13). A shorted half-size
       dummy on the reset switch takes back its charge, which had left a
       0.87 LSB offset. A one-frame deck then showed 0.02 LSB of error at the
       last trials.
   * - In the first full signoff run two of the three converter corners hung
       at the start and used no CPU until killed.
     - ngspice lowercases the d_cosim model line, so the absolute path of the
       compiled controller in a folder with capitals was not found. Icarus
       printed "Unable to open input file" and the run either hung with both
       threads asleep or went on with no controller.
     - The bench names the compiled controller relative to the run folder,
       fails on that message, and fails a run whose CPU time stops growing
       for 120 s rather than waiting for its time-out.
   * - The controller stayed unknown in the transistor run.
     - rst_n held low from time zero gives no falling edge, so the
       asynchronous reset only acts on clock edges.
     - The benches run the clock for three cycles before releasing rst_n.
   * - The trim bench took minutes a sample.
     - ngspice limits the time step to the print step, and the deck asked for
       0.2 ns.
     - Print step 5 ns, so the step control sets the step, about 12 s a
       sample.
   * - The trim bench lost a measured coupling in some mismatch samples.
     - ngspice's gmin-stepping notes on stderr were interleaved with the
       echoed results on stdout.
     - The two streams are written to separate files.
   * - The NAND latch kept its old state up to about 7 mV of input.
     - The set-reset latch loaded the StrongARM regeneration nodes unequally.
     - Two small inverters buffer each regeneration node.
   * - Latch kickback pushed the preamp pair into triode, moved the top plate
       by 3 mV and gave a 0.13 LSB offset.
     - The large latch input pair coupled through band-limit capacitors that
       were across the drains.
     - The band-limit capacitors go single-ended to vss. About 0.1 LSB of
       systematic offset remains.
   * - The top plate drooped 0.26 mV/us at ff_hot with top at 1.78 V.
     - Leakage of the 0.15 um reset switch.
     - Reset switch length 0.18 um.
   * - Tracking time constant 26.2 ns at ss_cold in boot_track.
     - The first reset switch (W = 20 um) dominated the charging of the top
       plate.
     - Reset switch 60/0.18, 8 fingers: 14.65 ns.
   * - "Timestep too small" in block benches at ff_hot.
     - A PWL source with no rounding and sharp clock edges.
     - A 2 ns maximum step.
   * - Comparator noise 104 to 122 uV against the 60 uV budget (open).
     - With 30 uA the pair gives about 9 nV/rtHz a device, and the recovery
       requirement holds the time constant near 12.5 ns, so the bandwidth
       cannot shrink. By scaling, 60 uV needs about four times the tail
       current.
     - Not fixed. The trim bench uses its own .noise estimate, so the
       calibration residual includes it.
   * - The boost capacitor's bottom plate dips to about -0.4 V for a few ns at
       turn-on, putting 2.31 V across one device at ff_hot (open).
     - Turn-on transient of the bootstrap.
     - Not fixed; reported as vgs_peak_v by boot_track. Steady-state
       voltages stay within the rating.
