Design notes
============

cupcal is built at transistor level. The capacitor DAC is drawn and every
whole-converter and calibration figure below is simulated on its extracted
netlist (capacitance only). The other cells are simulated from their xschem
schematics with junction areas and estimated wire loads. Each figure names the
bench that made it. Bench commands are
``signoff sim signoff/cupcal.toml BENCH --corner CORNER`` unless the table says
otherwise. Noise figures are estimates from ``.noise``, because ngspice devices
are silent in transient.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cell
     - Design
   * - cdac
     - 3.1 x 3.1 um cap_mim_m3_1 units (21.1 fF drawn) and 1.0 x 1.0 um trim
       units (2.65 fF drawn). C0 to C4 and the dummy are 1 to 16 units, C5 to
       C9 are 24, 56, 120, 248 and 504 units, each with a 7-bit trim array of
       1 to 64 trim units. The half-step element is two trim units in series
       from the top plate through bm to bh. Drawn by ``layout/cdac.tcl`` (see
       Drawn DAC below).
   * - halfdrv
     - Drives bh from vref and holds bm at vss through a minimum nfet while dh
       is low. The input inverter's output dh_b ramps into a 6 x 6 um MIM
       (76 fF), and bh's pull-down is a low-threshold 0.84/0.15 nfet, so when
       dh rises bh stays at vss until the bm switch is off, and no charge
       leaves bm. The pull-up is a 0.42/1 pfet_01v8_lvt from vref. dh arrives
       through a 5 kohm and 53 fF filter, which keeps the kit buffer's
       overshoot off the input inverter.
   * - trimsw
     - Low-threshold transmission gate (nfet_01v8_lvt 0.84/0.15, pfet_01v8_lvt
       1.26/0.35 with its n-well on vdd) to the bit plate, an nfet to vss
       when off (0.42 size/0.15, size 8, 4 and 2 for the 64, 32 and 16-unit
       elements, else 1), and a minimum inverter for the complement. The on
       input arrives through a 5 kohm and 53 fF filter, and 53 fF on the
       complement turns the park device on over about 1 ns.
   * - dacdrv
     - pfet_01v8_lvt pull-up from vref (W = 2 size, L = 0.35, n-well on vdd)
       and two nfet pull-downs, gated in logic: a weak one (W = 0.75 size,
       L = 1) whose gate charges through an always-on 0.42 size/1 PMOS in
       about 1 to 2 ns, and a strong one (W = 2 size) whose gate charges
       through a 0.42/8 PMOS into an 8 x 8 um MIM in 40 to 100 ns. Rising
       plates lead falling ones at every change. core sets size to 8, 4, 2
       and 1 for C9, C8, C7 and the rest. d and en arrive through 5 kohm and
       53 fF filters, the strong pull-down is three times size, and core puts
       a 7 x 7 um MIM (100 fF) to vss on bd and b0 to b4, so the light plates
       land later and the charge coupled into them after landing goes into
       the ballast rather than below vss.
   * - boot
     - Bootstrap with a 15 x 15 um MIM boost capacitor (0.46 pF) and one NMOS
       switch per bottom-plate net on a common boosted gate, 6, 3, 1.5, 0.75
       and 0.5 um for C9 to C5 and 0.42 um for the rest. The turn-off delay
       behind trk is two short-channel inverters each driving a 30 kohm
       res_high_po and a 53 fF MIM. A second bottom-plate pull-down, released
       about 2 ns after hold falls, holds the boost capacitor at vss while the
       boosted gate rises, and a keeper holds the cascode source at vdd while
       tracking. trk arrives through a 5 kohm and 53 fF filter, and small
       MIMs on hold, delay4 and the pass gate keep those nodes within the
       rails.
   * - preamp
     - NMOS pair 40/0.5 (8 fingers) near weak inversion with a 48/2 tail that
       mirrors the bias diode 24 times (about 47 uA at tt), res_high_po loads
       of about 30 kohm (gain 11 to 12 in conversion), 220 fF band-limit MIMs
       to vss, 700 fF coupling MIMs with minimum PMOS clamps to vref, and a
       60/0.18 PMOS reset switch on the top plate with a shorted 30/0.18 dummy
       that turns on just after the switch opens. The reference gate sits on
       a 5.0 pF MIM (vref_held) that a 12/0.18 PMOS, with its shorted 6/0.18
       dummy, samples from vref together with the top plate, so the reference
       pin's recovery after a plate switches reaches the comparison only
       through the share of the array at vref. While cal is high a switched
       60/2 tail adds 60 uA, two 30/2 PMOS feeds return about 25 uA to each
       drain, and 34.6 x 34.6 um MIMs (2.42 pF) band-limit each drain through
       low-threshold 8/0.35 switches (calibration gain 20 to 24). rst, az and
       cal arrive through 5 kohm and 53 fF filters.
   * - latch
     - StrongARM with a 32/0.5 input pair (16 um2 of gate for offset), 16/0.5
       cross-coupled NMOS, 1/0.5 cross-coupled PMOS and a weak 1/0.5 tail
       switch. Its own clock driver filters clk_cmp (10 kohm high-po into
       9 fF), releases the minimum precharge devices over about 1.5 ns and
       then brings the tail on over about 1 ns. Equalisers (1/0.15 across
       the regeneration nodes, 0.42/0.15 across the drains) and 20 fF on each
       node take the release and channel charge. Each regeneration node
       drives one inverter, and the set-reset latch is two single pull-downs
       against a weak keeper, with no stacked node.
   * - bias
     - 560 um res_high_po_0p35 (about 560 kohm) into a 2/2 diode-connected
       NMOS, 2.0 uA at tt.

Frame and calibration timing
----------------------------

A conversion takes 16 cycles of 312.5 ns (r for rising, f for falling edges).

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Edge
     - Action
   * - f15
     - rst and az rise. en stays high and every plate, dummy included, is
       driven to vref.
   * - r0
     - en falls, dout loads the finished code and valid pulses.
   * - f0
     - trk and track rise. The MSB trial is set up on d while the drivers are
       off.
   * - f3
     - az falls with the top plate held at vref.
   * - r4
     - rst and trk fall. The reset switch's opening is the sample.
   * - f4
     - track falls, so a multiplexer may change channel.
   * - f5
     - en rises, the MSB trial.
   * - r6 to r15
     - clk_cmp fires for b9 down to b0; the controller sets the next trial at
       each following falling edge.

From reset the controller holds rst and az high and drives every plate,
dummy included, to vref, as at f15, so no plate floats; it keeps this for 16
cycles after rst_n rises. Each
calibration comparison then takes five cycles: rst falls at r0, az at f1, the
DAC switches from configuration A to B at f2, clk_cmp fires at r4, and f4 ends
the comparison with rst and az high and the next configuration A. cal is high
from reset until calibration ends, which takes 366 cycles (114.4 us at
3.2 MHz). Calibration ends as a frame ends, with every plate on vref. dh
follows dd in every calibration comparison, so the half-step element moves
with the lower group, and stays low from reset, in the hold cycles and in
conversion.

Block bench results
-------------------

Every bench below was run once at each corner with the cells of the preamp
swing limit and the driver's shorter weak-gate limiter (``signoff sim
signoff/cupcal.toml BENCH --corner CORNER``). All are schematic figures
except cdac_check and settle, which use the extracted DAC. The same benches on
the cells of commit 87bd67c, at the four CI corners, are under Recorded runs
(``make blocks``).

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
     - gain, tau_ns (cal low)
     - 12.5, 10.6
     - 12.9, 12.7
     - 11.7, 8.6
     - 10 or more, 16 ns or less at ss_cold
   * - preamp_recovery
     - recovery_error_lsb, worst of 156 and 141 ns
     - 0.0059
     - 0.031
     - 0.0013
     - 0.05
   * - preamp_noise
     - noise_uv, cal_noise_uv (estimates from .noise, this bench's formula)
     - 97.9, 47.8
     - 84.9, 45.9
     - 116.0, 52.9
     - calibration 60 at 85 C
   * - comparator_conversion
     - decision_errors, idd_ua
     - 0, 36.4
     - 0, 30.8
     - 0, 43.7
     - 0
   * - comparator_offset
     - offset_lsb
     - -0.025
     - -0.106
     - -0.005
     - 0.5 at 3 sigma
   * - latch_resolve
     - resolve_ns at 0.7 mV past the offset
     - 4.1
     - 7.8
     - 3.0
     - well under 140
   * - bias_current
     - ibias_ua, preamp_ua
     - 2.00, 33.5
     - 1.65, 28.3
     - 2.43, 40.1
     - about 2, 30
   * - preamp_reset
     - reset_tau_ns, droop_uv
     - 7.6, -12
     - 18.5, -11
     - 4.4, -9
     - 20
   * - trimsw_track
     - tau_max_ns, lag_mv at 0.377 V/us
     - 1.40, 0.53
     - 3.73, 1.41
     - 0.69, 0.26
     - 20
   * - cdac_check (extracted)
     - trim_step_lsb, top_pf, count_errors
     - 0.132, 24.3, 0
     - 0.143, 28.6, 0
     - 0.122, 20.5, 1
     - 0.25
   * - core_ramp
     - preamp_input_mv at the az fall
     - 1.8
     - 3.5
     - 1.1
     - 16
   * - boot_track
     - tau_max_ns, off_delay_ns, device_peak_v
     - 9.30, 3.44, 1.862
     - 15.58, 4.98, 1.902
     - 6.70, 2.59, 1.936
     - 20, 2 or more, 1.95
   * - dacdrv_settle
     - settle_error_mv, exchange_mv (0.25 at 140.6 ns)
     - 0.040, 0.077
     - 0.047, 0.093
     - 0.034, 0.064
     - 0.25
   * - dacdrv_settle
     - plate_min_v, trimmed_plate_min_v
     - -0.024, -0.026
     - -0.029, -0.027
     - -0.038, -0.025
     - -0.3, -0.06
   * - dacdrv_settle
     - driver_peak_v, top_max_v
     - 1.841, 1.769
     - 1.760, 1.714
     - 1.937, 1.811
     - 1.95
   * - settle
     - settle_residue_lsb, b9 to b8 at 55 % duty
     - 0.045
     - 0.054
     - 0.036
     - 0.1

The latch and half-step figures below come from the revision that repaired
the latch and added the half-step element, each bench run once a corner on
its own branch before the merge (``signoff sim signoff/cupcal.toml BENCH
--corner CORNER``, schematic, DAC extracted where the bench has one). The table
above is from the first release and was not rerun for the other cells.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 16

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - latch_device_peak_v, trap / gear (latch_stress)
     - 1.821 / 1.817
     - 1.729 / 1.734
     - 1.906 / 1.906
     - 1.733 / 1.732
   * - resolve_ns (latch_resolve)
     - 7.75
     - 10.35
     - 6.12
     - 11.34
   * - decision_errors (comparator_conversion)
     - 0
     - 0
     - 0
     - 0
   * - offset_lsb (comparator_offset)
     - 0.014
     - -0.083
     - 0.053
     - -0.053
   * - latch_uv, latch noise over the preamp gain (preamp_noise, estimate)
     - 14.4
     - 12.3
     - 17.9
     - 21.3
   * - noise_uv with the latch (preamp_noise, estimate)
     - 98.6
     - 85.7
     - 116.5
     - 108.8
   * - half_step_ratio, extracted (cdac_check)
     - 0.5005
     - 0.5000
     - 0.5014
     - 0.5000
   * - trim_step_lsb, largest word step (cdac_check)
     - 0.1397
     - 0.1496
     - 0.1304
     - 0.1496
   * - half-step in circuit, rise and fall (halfdrv_step)
     - 0.444
     - 0.451
     - 0.436
     - 0.452
   * - halfdrv device peak, bm lowest (halfdrv_step)
     - 1.840, -0.039
     - 1.810, -0.036
     - 1.917, -0.042
     - 1.756, -0.035

At ff, 1.89 V, -20 C latch_stress reads 1.918 V with trapezoidal and 1.908 V
with gear integration. With the kit's time-dependent channel charge
(trnqsmod = 1) the latch's worst device at ff_hot is 1.908 V in a scratch
deck. The comparator offset at 10 mismatch seeds at tt has a mean of
0.029 LSB and a sigma of 0.089 LSB, 0.27 LSB at 3 sigma against the plan's 0.5,
about as before the change (0.265). The latch draws about 1 uA more, from its
node capacitors and the overlap of its slow internal edges. Its noise at the
start of a fire is taken from .noise of the input pair with the tail on and the
drains held, weighted by a 0.8 ns integration window and divided by the preamp
gain (an estimate, since the latch is a clocked circuit); it adds 1 to 2 % to
the conversion noise in quadrature. halfdrv's 1.917 V at ff_hot is the kit
buffer's output on dh overshooting vdd, which gear gives too.

The preamp benches were run after the feed hold change, the others before it;
that change touches only calibration-mode devices. droop_uv is the top plate's
change over the bench's hold; a negative figure is a rise of a few microvolts.

At ff_hot the count check of cdac_check finds t5_6 more than half a trim unit
away from 64 trim units of the array's mean, because the routing of the trim
arrays adds a larger share at the low-capacitance corner. Calibration takes it
in, and no row depends on the count.

Whole converter
---------------

The converter bench runs reset, calibration and four DC conversions at code
centres on transistors, on the extracted DAC, with the controller's RTL in
d_cosim and kit buffers between it and the core. Figures from the full
``signoff run signoff/cupcal.toml`` that CI made in a fresh clone at commit
87bd67c, with the preamp's 48 uA tail and held reference, the drivers' input
filters and the plate ballast.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - codes (ideal 51, 358, 665, 972)
     - 51, 358, 665, 972
     - 51, 358, 665, 972
     - 51, 358, 665, 972
     - 51, 358, 665, 972
   * - trim words C9 to C5
     - 59, 60, 60, 60, 60
     - 60, 58, 57, 56, 56
     - 66, 66, 66, 66, 66
     - 61, 59, 57, 56, 56
   * - model's words C9 to C5
     - 74, 67, 64, 62, 61
     - 54, 55, 55, 55, 55
     - 74, 70, 68, 67, 67
     - 54, 55, 55, 55, 55
   * - idd_analog_ua
     - 52.87
     - 45.32
     - 63.97
     - 45.78
   * - device_peak_v (limit 1.95)
     - 1.820, xlatch.xmpre_drive_n (ds)
     - 1.739, xboot.xm11 (ds)
     - 1.914, xlatch.xmset_inv_n (gs)
     - 1.748, xpre.xmreset_dummy (gs)
   * - worst in boot, dacdrv, trimsw, preamp, halfdrv
     - 1.816, 1.816, 1.815, 1.812, 1.806
     - 1.739, 1.726, 1.730, 1.737, 1.717
     - 1.905, 1.904, 1.907, 1.901, 1.895
     - 1.734, 1.723, 1.723, 1.748, 1.716
   * - plate_min_v (limit -0.3)
     - -0.011
     - -0.011
     - -0.014
     - -0.011
   * - trimmed_plate_min_v (limit -0.06)
     - -0.012
     - -0.016
     - -0.013
     - -0.010
   * - cpu_s
     - 1171 (559 in the controller's netlist)
     - 769
     - 747
     - 747

At commit 02ea189, before the preamp and driver changes, device_peak_v read
1.856, 1.837, 1.949 and 1.805 V and idd_analog_ua 38.4 uA at tt. The words at
ff_hot are 66 for all five capacitors, where the truncating search of the
first release gave 58, 62, 64, 65 and 66.

idd_analog_ua is the analog core alone, from vdd, averaged over the four
conversions. The kit buffers run from a supply of their own, and the
controller's current comes from its netlist at tt (idd_ctrl_ua). The CPU times were taken with the
whole of CI sharing the 8 cores; the run at tt alone took 286 s on this
machine before the preamp's swing limit (commit baed4a8) and 417 s after it,
with every preamp and latch node saved.

Device voltages and plates are taken from two clock cycles after the start,
when the controller's reset has driven every plate and the top plate to vref.
The waveforms of the converter runs at commits 02ea189 and efa257e were read
with every plate, the top plate and every node of boot, the drivers, the trim
switches and the reset switch saved. What they show:

- No plate floats at any time. The lowest plates come from the fast edges of
  conversion trials and calibration exchanges, -0.09 V untrimmed and
  -0.027 V trimmed at ss_cold.
- When tracking starts, the plates fall from vref to vin in about 1.5 ns and
  the top plate dips to 0.36 V at tt for about 2 ns while the reset switch
  holds it; it is back at vref well before az falls. This dip kicked the
  disabled 64-unit trim elements to -0.21 V until their park device was
  scaled (design failures below).
- The top plate stays within 0.23 to 1.78 V in conversion at ss_cold and 0.54
  to 1.81 V at ff_hot. In calibration it reaches 1.82 V at ss_cold, 0.11 V
  above vdd, for a few nanoseconds at the exchanges where the rising plates
  lead, and 1.93 V at ff_hot, 0.04 V above vdd. The reset switch's drain
  junction is then forward-biased by at most 0.11 V.
- The boosted gate reaches 2.85 V at ff_hot and 2.71 V at ss_cold, with the
  boost capacitor's bottom plate held between -0.02 and 1.15 V.
- The devices nearest the row are fast inverter outputs that overshoot vdd by
  40 to 58 mV at ff_hot (boot's track and late_fast inverters, the drivers'
  enable inverters, the small trim elements' park devices), 1.93 to 1.948 V.
- Every plate settles to its input by the sampling instant at every corner,
  and the top plate stays within 1.19 to 1.21 V when the input steps by full
  scale as track falls (frame bench).

On this revision the waveforms read were those of the settle deck at tt,
ss_cold, ff_hot and ss_hot (reference pin, vref_held, top plate, preamp drains
and tail, boot's boosted gate, plates), and of the converter at ff_hot and at
ff, 1.89 V, -20 C with the plates, the drivers and halfdrv saved. The
converter's waveforms at ss_cold and ss_hot were not read again.

- After the b8 pull-up the reference pin dips 103 uV at ss_hot and is still
  68 uV low at r7. The top plate, which sees it through the quarter of the
  array at vref, is 8 uV from its settled value there. With the reference
  gate on vref the comparison saw 58.6 uV (0.053 LSB); with the held
  reference it sees -10.8 uV. vref_held sits 1.9 mV high during the b9
  trial, through the reference device's gate charge while the pair is
  unbalanced, and returns as the pair balances.
- vref_held rises 2.5 mV (ss_cold), 3.2 mV (ff_hot) and 1.9 mV (ss_hot)
  above vref in the saturating b9 trial and is back within 9 to 13 uV of its
  sample at r7, 12 to 16 uV below vref once settled (the hold switch's
  pedestal, a fixed offset of about 0.01 LSB in every decision).
- In that trial the conducting drain falls to 0.56 V at ss_cold and ss_hot
  and 0.62 V at ff_hot, with the tail at 0.43 to 0.52 V, so the input device
  leaves saturation for a few nanoseconds under the swing limit; the outputs
  are within 0.012 LSB of their settled value at r7 at every corner.
- The boosted gate of the sampling switches holds 1.83 V at ss_cold and
  ss_hot and 1.98 V at ff_hot while tracking 0.3 V, and the plates land with
  b5 no lower than -8 mV and b0 no lower than -5 mV.
- At ff_hot, on the enable edge of the code-972 conversion, every plate falls
  from 1.14 V while C9 rises, and the one-unit plates land about 0.9 ns after
  the edge. The top plate and the DAC's wiring kept pulling them down while
  only the weak pull-down held them, to -0.028 V on bd, with its pull-up's
  gate at vdd (1.919 V gate to drain). The 100 fF ballast on bd and b0 to b4
  takes that charge: -0.014 V and 1.904 V.
- The kit buffer's output on dh rises 26 mV above vdd for about 0.1 ns at
  the start of each falling edge; halfdrv now takes dh through a filter.

Frame and settling
------------------

Figures from the full signoff run of CI at commit 23736ed (extracted DAC).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - track_step_error_lsb (frame), 2.5 and 1021.5 LSB stepped as track falls
     - 0
     - 0
     - 0
   * - settle_residue_lsb (settle), b9 to b8 at 55 % duty
     - 0.045
     - 0.054
     - 0.036

Calibration on the drawn DAC
----------------------------

The trim bench measures every net's coupling to the top plate on the extracted
DAC, the comparator's residual error in each pass by a coarse and a fine
staircase through the five-cycle sequence with cal high, and its noise from
.noise (an estimate), then runs the controller's own search in Icarus on those
numbers with seeded noise. Figures from the full signoff run of CI at commit
87bd67c, 30 mismatch samples a corner, with the half-step element.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - Limit
   * - msb_error_lsb, worst
     - 0.146
     - 0.137
     - 0.134
     - 0.136
     - 0.25 (design target 0.15)
   * - msb_error_raw_lsb, range
     - 1.26 to 1.43
     - 3.47 to 3.64
     - 0.71 to 0.88
     - 3.47 to 3.64
     - reported
   * - range_lsb, least
     - 7.16
     - 7.57
     - 5.51
     - 7.00
     - 3
   * - step_lsb, worst
     - 0.143
     - 0.153
     - 0.133
     - 0.153
     - 0.25
   * - noise_uv, the noise the search sees
     - 50.3 to 50.7
     - 46.3 to 46.7
     - 56.7 to 57.0
     - 52.3 to 52.7
     - 60 at 85 C
   * - cpu_s a sample
     - 37 to 54
     - 35 to 48
     - 35 to 54
     - 35 to 49
     - budget 15

The three attempts on the design target are recorded in doc/attempts
(msb_residual_target_1 to 3): the half-step element, the fine staircase, and
low-threshold band-limit switches that stopped the calibration noise spreading
with mismatch at ss_cold. At commit 02ea189, with the element alone, the worst
residual was 0.208, 0.161, 0.140 and 0.160 LSB.

The first release read 0.150, 0.191 and 0.217 LSB at tt, ss_cold and ff_hot
with the truncating search (CI at 23736ed).

A successive approximation on the trim word stops at the largest word whose
capacitor is still below its sum, so on its own it truncates, and the residual
of the first release reached a whole step (0.12 to 0.15 LSB) before noise,
0.217 LSB worst at ff_hot. The half-step element makes the search round. It is
switched with the lower group in every calibration comparison, so each pass
stops at the largest word whose capacitor is below its sum plus half a step,
the word nearest balance. Its coupling with bm floating is 0.500 to 0.501 of
the mean trim unit on the extracted DAC at the four corners (cdac_check). In
circuit it delivers 0.436 to 0.452 of a trim step (halfdrv_step), because the
bm switch adds its junction and its channel charge to bm, so the threshold
sits about 0.06 step below the middle, about 0.008 LSB.

With a pass error the two passes can stop on either side of a word, and their
mean then sits up to half a step plus that error from balance. A truncating and
a rounding mean differ only in how such a tie breaks, so with the element they
are equally good (controller bench sweep, worst -0.55 and -0.80 steps against
+0.55 and +0.80 at 1.5 LSB of error) and the planted truncating mean is no
longer caught (a listed miss in signoff/pending). Without a pass error the
stored word is within half a step of balance over the whole sweep.

The worst sample at tt, sample 16 (0.207 LSB, trim bench at commit 7d86bfa with the
element wired), has pass errors of +0.118 and +0.040 LSB from the C5
staircase. The search in Icarus on that sample's own parameters gives
0.099 LSB with noise off, and 0.068 LSB with noise on or off when both pass
errors are set to their mean. The half difference of the two, 0.039 LSB, is a
quarter of the staircase's 0.158 LSB grid, so this figure is bounded by how
finely the pass errors are measured, which the bisection of the model's
parameters refines. The fine staircase then took the worst tt residual to
0.188 LSB, set by the calibration noise, and the low-threshold band-limit
switches to 0.146 LSB (msb_residual_target attempts 2 and 3).

The element costs two 1 x 1 um trim units and an empty row beside them in the
DAC's trim block (48,187 um2 for the whole DAC), and halfdrv's five devices,
its 76 fF MIM and its input filter. It takes no calibration cycle, so start-up
stays 366 cycles (114 us). The converter bench with it took 1171 CPU s at tt
and 747 to 769 CPU s at the other corners in CI at 87bd67c.

The ways to average the comparator noise in calibration differ in cost:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Option
     - Start-up
     - Current in calibration
     - Transistor run
   * - majority of 7 comparisons a decision (estimate)
     - about 1,500 cycles
     - unchanged
     - 21 to 29 CPU minutes for either
   * - 8 alternating passes (estimate)
     - 856 cycles with three-cycle comparisons
     - unchanged
     - 21 to 29 CPU minutes for either
   * - band-limited preamp, 5 cycles a comparison (attempt 1, run)
     - 366 cycles, 114 us
     - unchanged, 69.5 uV at ff_hot
     - 12.3 CPU minutes at tt
   * - band-limited preamp at three times the current (attempt 2, kept)
     - 366 cycles, 114 us
     - about 60 uA more, 56.7 uV at ff_hot
     - same as attempt 1

Attempts 1 and 2 are recorded in doc/attempts. The first two rows are the
plan's estimates and were not run. The noise option changes no conversion
figure, so the supply current while converting is unchanged.

Drawn DAC
---------

``layout/cdac.tcl`` draws the unit and the trim unit once with the kit's
generator and places them as arrays: a 26 x 43 array at a pitch of 6.2 x
4.7 um (main units and a ring of dummies with both plates on vss), C0 to C4
and the dummy in an 8 x 4 common-centroid block at the bus end of rows 19 to
22, C5 to C9 filling rows outwards from it, and five trim blocks to the right.
Each unit's bottom plate reaches a metal2 track of its net through a via2, and
metal3 buses run left of the ring. The top plate is metal4 down each column and
metal5 above the ring. The layout covers 48,187 um^2 (doc/cdac_layout.png, made
by scripts/plot_layout.py). ``signoff run signoff/cdac.toml`` holds DRC, LVS,
the capacitance extraction and the trim step on the DAC alone, with a planted
missing via that LVS catches.

The extracted top plate carries 24.47 pF at tt against 22.62 pF on the
schematic without wire loads. The extracted trim unit is about 12 % heavier
than drawn against about 7 % for a main unit, so the trim step is about
0.14 LSB and the mid-scale word overshoots by about 1.3 LSB. The stored words
moved down by about 4 against the schematic (trim bench at tt, 30 samples:
C9 43 to 67 extracted against 46 to 77 on the schematic).

Real-number model
-----------------

``model/cupcal_model.sv`` stands for the analog core in every bench that runs
the controller in Icarus: the trim search, the controller testbench and the
linearity bench. Charge is counted in LSB capacitors times vref. While trk is
high every plate follows the input, lagged by the sampling switch's time
constant times the input's slope. The reset switch's opening takes the sample,
the preamp stores the top plate at the az fall, and at each fire the comparator
decides on

.. math::

   \Delta = Q_{top} + \rho\,(Q_{last} - Q_{top}) - Q_{az} + e + n,\qquad
   Q_{top} = \sum_k w_k v_k - Q_{sample}

where w_k are the weights of the bits, the dummy and every enabled trim
element, v_k the plates as fractions of vref, rho the share of the last step
still unsettled at the fire, e the offset (one for each calibration pass and one
for conversion) and n seeded Gaussian noise of the mode's rms.

``scripts/model_params.py`` makes the parameters at the bench's own corner and
seed, through the corner's header and netlist, and nothing is kept between
benches:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block simulation
   * - w_k
     - AC coupling of every driven net to the top plate on the extracted DAC
   * - e, first and exchanged pass
     - the trim bench's staircase of comparisons with cal high (20 steps over
       1.5 LSB either way) around C5's nominal balance, run again centred on
       the balance that the couplings give where the trip falls outside it
   * - e, conversion
     - the same staircase with cal low and az falling before rst
   * - n, calibration and conversion
     - .noise of the preamp in both modes and kT/C of the top plate (an
       estimate)
   * - rho
     - the settle deck's residue on the b9 to b8 transition over its 256 LSB
   * - tracking time constant
     - not measured yet; the model samples the input without lag

The model's calibration was checked against the transistor run at tt (commit
of this section, ``signoff sim signoff/cupcal.toml converter --corner tt``):
both read 51, 358, 665 and 972, but the model stored the words 51, 56, 58, 59
and 60 for C9 to C5 where the transistors stored 58, 59, 60, 60 and 60. On the
extracted couplings the transistor words leave C9 0.05 LSB from its sum and the
model's 0.14 LSB, one step lower at C6, C7 and C8 each. A finer staircase
(24 steps over 0.45 LSB either way) moved the model's words only to 52, 57, 58,
59 and 60, so the difference is in the larger capacitors' comparisons, which
the C5 staircase does not see. The model's calibration is the more pessimistic
of the two, and its linearity figures are taken as they are.

The model over temperature (``make model-temperature``, tt at -20, 27 and
85 C, calibrated with the parameters at 27 C and converting with those at each
temperature): the words from 27 C equal the words of a calibration at each
temperature, and DNL 0.219, 0.219 and 0.234 LSB, INL 0.185, 0.197 and 0.213 LSB,
SNDR 61.44, 61.38 and 61.28 dB. The capacitor ratios the model sees do not move
over temperature, so background tracking would follow the comparator's offset
alone.

Controller layout
-----------------

The controller is placed and routed by the stock OpenROAD-flow-scripts on
sky130hd from flow/config.mk and flow/constraint.sdc (``python3
scripts/flow.py``). It synthesises to 769 cells with 98 flip-flops on a
125.7 um square die, at 50 % utilisation after port buffering. Detailed routing
ends with no violations, and the worst setup or hold slack with a 5 % derate is
0.665 ns at ss_100C_1v60 with maximum RC and 0.143 ns at ff_n40C_1v95 with
minimum RC, one corner loaded at a time. The run takes about 3.5 minutes and
310 CPU s on two cores. clk_cmp leaves the block as a generated clock and the
comparator decision is timed from it. When clk_cmp was an ordinary output, its
hold check against the registers' mean clock arrival failed by 39 ps at the
fast corner. rst_n has a 5 ns bound to every reset pin and no removal check.
No check covers the gate that makes clk_cmp (clk and fire): OpenSTA infers no
gating check where the gate drives only an output port, and
set_clock_gating_check with the generated clock stopped OpenROAD with a
segmentation fault. Read from the first run's paths, fire settles about
0.4 ns before clk rises at the fast corner.

Supply current
--------------

At tt the converter bench adds three currents into idd_ua: the analog core
from vdd, the kit buffers between controller and core from their own supply,
and the controller's synthesised netlist on the kit's cell transistors
(``scripts/controller_current.py``). Yosys maps rtl/cupcal_ctrl.sv to
sky130_fd_sc_hd with the tt Liberty, flattened and with FSM recoding off, so
that every flop keeps the RTL's register encoding, and every net carries the
Liberty's default wire load. The netlist starts at a frame boundary in the
state the RTL reached after calibrating to the run's own trim words, set by
.ic on one node of each latch, and converts the last frame with the run's own
decisions (a SAR frame's decisions are its code's bits). Its outputs must
equal the RTL's at every half cycle. A clkbuf_4 on the controller's supply
drives the clock pins, as the netlist has no clock tree.

Run by itself on the trim words 58, 59, 60, 60 and 60 and the codes 51, 358,
665 and 972 (``python3 scripts/controller_current.py``), the controller draws
5.39 uA over the frames of 665 and 972 and 5.34 uA over the frame of 972
alone, at 516 and 250 CPU s. The bench runs the one frame. In CI at df3d938 the
converter bench at tt read idd_ua 42.97 uA (analog core 37.46, buffers 0.17,
controller 5.34) in 627 CPU s, 247 of them for the controller's netlist. The figure leaves
out the clock tree and the routed wiring of the placed controller, which will
draw more.

Recorded runs
-------------

The first rows were run on commit 87bd67c, the cells of this revision. The
rows after them come from the earlier commits they name.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Result
   * - ``make converter-fast-cold`` (ff, 1.89 V, -20 C, res and cap low,
       nominal, trapezoidal and gear integration)
     - codes 51, 358, 665 and 972 and trim words 66 for all five capacitors
       with either method. device_peak_v 1.909 V with trap (the latch's
       cross-coupled NMOS, gate to bulk while off) and 1.912 V with gear (the
       latch's precharge driver, drain to source); boot 1.907, trim switches
       1.908, drivers 1.905, preamp 1.903 and halfdrv 1.896 V with both.
       plate_min_v -0.011 V, trimmed_plate_min_v -0.013 V. idd_analog_ua
       62.1 uA. 896 CPU s with trap, 1095 with gear.
   * - ``make crossings`` (ff, 85 C, 1.71 V, low; ss, -20 C, 1.71 V, low;
       ff, 85 C, 1.89 V, high; ss, 85 C, 1.71 V, high)
     - All 32 runs finished. preamp_gain 10.30, 12.12, 12.27 and 11.11, the
       first 3 % above the preamp's budget of 10; settle_residue_lsb 0.0097,
       0.0079, 0.0138 and 0.0022; boot_track tau_max_ns 6.8 to 11.9 and
       device_peak_v 1.902 V at most; latch_resolve 7.0 to 11.3 ns;
       trimsw_track tau_max_ns 2.7 at most; dacdrv_settle settle_error_mv
       0.049 at most, plates no lower than -0.016 V and trimmed plates
       -0.019 V; cdac_check half_step_ratio 0.500 to 0.501, its count check
       one element off at the low-capacitance crossings as at ff_hot;
       bias_current 1.65 to 2.17 uA with 40.3 to 52.2 uA in the preamp.
   * - ``make blocks`` (every block bench and preamp_noise at tt, ss_cold,
       ff_hot and ss_hot)
     - All 56 runs finished. preamp_gain 12.45, 12.90, 11.62 and 11.11 (tau
       7.9, 9.6, 6.5 and 10.2 ns); comparator_offset 0.021, -0.049, 0.056 and
       -0.033 LSB; latch_resolve 7.7, 10.3, 6.1 and 11.3 ns;
       comparator_conversion with no decision error and idd_ua 51.1, 43.5,
       61.0 and 43.9; preamp_recovery 0.005 to 0.008 LSB; preamp_noise
       (estimates from .noise) 103.3, 89.3, 122.4 and 113.1 uV in conversion
       with the latch's 12 to 21 uV and the held reference's 22.7 to 30.8 uV,
       48.0, 44.0, 53.9 and 50.1 uV in calibration; preamp_reset tau 7.6,
       18.5, 4.3 and 7.3 ns; bias_current 2.00, 1.65, 2.43 and 1.65 uA with
       47.2, 39.9, 56.5 and 40.3 uA in the preamp; boot_track tau_max_ns
       9.4, 15.7, 6.8 and 11.9, device_peak_v 1.816, 1.757, 1.905 and 1.724;
       trimsw_track tau_max_ns 1.4, 3.7, 0.7 and 2.7; dacdrv_settle
       settle_error_mv 0.041, 0.048, 0.035 and 0.049, exchange_mv 0.086,
       0.103, 0.072 and 0.106, plates no lower than -0.015 V and trimmed
       plates -0.019 V; halfdrv_step 0.445, 0.452, 0.437 and 0.453 of a trim
       step, device_peak_v 1.806, 1.719, 1.895 and 1.716; cdac_check
       half_step_ratio 0.500 to 0.501 and trim_step_lsb 0.140, 0.150, 0.130
       and 0.150, its count check one element off at ff_hot as before;
       core_ramp 1.8, 3.5, 1.1 and 2.0 mV at the preamp input at az.
   * - ``make converter-mismatch`` (tt, nominal and mismatch samples 1 to 3,
       inputs 0.5, 100.5 and 1023.5 LSB)
     - codes 0, 100 and 1023 on transistors and in the model in all four
       runs. device_peak_v 1.821 V. Trim words C9 to C5 59, 60, 60, 60, 60
       (nominal) and 70, 65, 63, 61, 61 (sample 1). In samples 2 and 3 the
       supply-current check stopped the bench before the transistor words
       were printed: the controller's netlist, run with the sample's
       mismatch, drove d6 (sample 2) and d3 (sample 3) high for 6 and 8 of
       its output samples where the RTL holds them low. The cause was not
       examined (signoff/pending, ctrl_netlist_mismatch). 1194 and 1233 CPU s
       for the nominal run and sample 1.
   * - ``make crossings``
     - Run for boot_track, cdac_check, trimsw_track, preamp_gain,
       latch_resolve and bias_current at the four crossings. preamp_gain gave
       a gain of 9.37 at ff, 85 C, 1.71 V with res and cap low, against its
       budget of 10 (listed in signoff/pending). boot_track's vgs_peak_v reached
       1.97 V at ff, 85 C, 1.89 V with res and cap high, in the frame where the
       bench still releases the plates at 0 V. cdac_check's count check found
       t5_6 off at the low-capacitance crossings, as at ff_hot. Every other
       figure stayed within its budget.
   * - dacdrv_settle, settle and boot_track at the four crossings (commit
       5b5c2f0, ``signoff sim benches/records.toml BENCH --corner CROSSING``)
     - dacdrv_settle: exchange_mv 0.065 to 0.099, plate_min_v -0.050 V or
       above, trimmed_plate_min_v -0.028 V or above, driver_peak_v 1.932 V at
       most. settle_residue_lsb 0.037, 0.040, 0.076 and 0.099 (ss, 85 C,
       1.71 V: at its 0.1 LSB row with no margin). boot_track: tau_max_ns
       11.6 at most, off_delay_ns 2.7 or more, device_peak_v 1.936 at most.
   * - converter at ff, 85 C, 1.71 V, res and cap low, nominal and three
       mismatch samples (commit 5b5c2f0, ``signoff sim benches/records.toml
       converter --corner ff_hot_low``)
     - codes 51, 358, 665 and 972 in all four runs, so the preamp gain of 9.37
       there costs no code. device_peak_v 1.981 to 1.988 V on the reset
       switch's dummy (gate to source): the top plate rises about 0.27 V above
       the 1.71 V supply where rising plates lead. Listed in signoff/pending.
       1154 to 1181 CPU s.
   * - the same crossing, nominal, with the preamp's 34 uA tail and swing
       limit and the driver's 0.5 um weak-gate limiter (``signoff sim
       benches/records.toml converter --corner ff_hot_low --samples 0``, every
       preamp and latch node saved)
     - codes 51, 358, 665 and 972 (971 for 972.5 LSB with the tail alone,
       before the swing limit). Over the row's cells the worst device is the
       reset switch's dummy at 1.906 V; boot 1.832, drivers 1.860, trim
       switches 1.842 V. preamp_gain there 10.32, settle_residue_lsb 0.094
       at ss, 85 C, 1.71 V. 394 CPU s.
   * - ``make converter-mismatch`` (commit efa257e)
     - tt, nominal and mismatch samples 1 to 3, inputs 0.5, 100.5 and
       1023.5 LSB: codes 0, 100 and 1023 in all four runs. Trim words C9 to
       C5: 58, 59, 60, 60, 60 (nominal), 57, 59, 59, 60, 60, then 59, 60,
       60, 60, 60, then 58, 59, 60, 60, 60. 1308 to 1335 CPU s each.
   * - ``make converter-saturation`` (commit 5b5c2f0)
     - ss_cold, inputs 256.5 and 767.5 LSB, where the MSB trial saturates the
       preamp: codes 256 and 767. device_peak_v 1.823, trimmed plates
       -0.027 V. 1120 CPU s.
   * - ``make converter-duty`` (commit 5b5c2f0)
     - ss_cold at 55 % clock duty: codes 51, 358, 665 and 972, trim words 53,
       54, 55, 55, 55 as at 50 % duty. device_peak_v 1.837. 1249 CPU s.
   * - ``make power-up`` (commit 5b5c2f0)
     - tt, vdd ramping over 20 us, vref following through its 2 ohm source,
       rst_n released at 1.71 V: trim words 58, 59, 60, 60, 60, equal to the
       DC run's, and codes 51, 358, 665 and 972. 1265 CPU s.
   * - ``make power-up-early`` (commit efa257e)
     - rst_n released at 1.5 V, outside the datasheet's conditions and kept
       as a known miss: at tt it did not miss. Trim words 58, 59, 60, 60, 60
       and codes 51, 358, 665 and 972, because the release at 16.7 us is
       followed by 16 hold cycles (5 us), by whose end vdd is at 1.8 V. Other
       corners were not run.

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
     - ngspice's d_cosim with Icarus runs the simulation in a second thread
       and can deadlock while handing over to it; both threads were found
       waiting on a futex with the Verilog thread at zero CPU time.
     - The converter bench watches the CPU time of its ngspice run, kills a
       run that has used none for 60 s and starts it again, three starts at
       most. It prints the number of restarts.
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
   * - The first code after calibration read 53 for 51 at ff_hot once the
       drivers delayed their pull-downs.
     - At f5 en rose on the same edge as d changed from the precharge level
       to the MSB trial. A driver that saw en high before its d fell pulled
       its plate up for a few nanoseconds, which lifted the top plate to
       2.28 V. That forward-biased the reset switch's drain at 1.89 V and
       took about 2 LSB of charge off the top plate.
     - The controller sets up the MSB trial at f0, while the drivers are
       off, so only en changes at f5.
   * - The whole-converter run with the five-cycle calibration timed out after
       25 minutes at tt.
     - 140 more calibration cycles, with a 2 ns print step that capped the
       time step.
     - Print step 10 ns and KLU, 12.3 CPU minutes at tt. The bench's limit
       is 45 minutes.
   * - boot put up to 2.37 V across its own devices at ff_hot: the first delay
       inverters' outputs swung from -0.48 to 2.37 V, and the boost
       capacitor's bottom plate dipped to -0.42 V at turn-on (M17 at 2.31 V).
     - The long-channel delay inverters were too weak for the fast trk edge,
       so their outputs followed it through their own gate-drain
       capacitance. At turn-on the boosted gate drew its charge from the
       boost capacitor while the bottom plate was already released.
     - Short-channel inverters drive two rc stages. A second pull-down,
       released about 2 ns late, holds the bottom plate at vss while the gate
       rises, M15 is 0.5 um long so the gate rises in about 0.5 ns, and a
       keeper holds the cascode source at vdd while tracking, with the
       cascode at 6 um against a 1 um pull-down. boot's worst device voltage
       in its own bench is 1.94 V at ff_hot and 1.93 V at ss_cold.
   * - In calibration C9's plate was kicked to -0.65 V at tt (2.46 V on its
       enabled trim switches).
     - The lower group's NMOS pull-downs were much faster than C9's PMOS
       pull-up, so the floating top plate dipped whenever C9 rose and the
       rest fell.
     - The driver turns its pull-down on through a delay, first weak and
       then strong, so that rising plates lead falling ones.
   * - The first delayed driver put up to 2.61 V across its own delay devices
       at ff_hot (xdrv9.xm18, gate to drain).
     - Its delay chain used 1.5 um long NAND and inverter stages, whose
       outputs followed the fast controller edges through their own
       gate-drain capacitance and overshot the rails by up to 0.7 V, as boot's
       first chain did.
     - The delay comes from always-on PMOS resistors with their gates on vss
       (0.42 size/1 for the weak gate, 0.42/8 into an 8 x 8 um MIM for the
       strong one) fed by a short-channel nor, so no long-channel gate sees a
       fast edge. The driver's worst device in dacdrv_settle is 1.85 V at tt,
       1.80 V at ss_cold and 1.93 V at ff_hot.
   * - In the converter run the trimmed plates reached -0.30 V at ff_hot and
       the trim switches' PMOS 2.3 V.
     - From reset to the first calibration comparison en was low, so every
       plate floated; when the controller's reset reached rst the reset
       switch took the top plate from its start value to vref and kicked the
       floating plates to -0.48 V, from where they leaked back over
       microseconds.
     - In reset and for the 16 hold cycles the controller drives every plate
       to vref, as at f15. The converter bench gives rst_n a falling edge at
       1 ns, so the controller's reset reaches its outputs at once rather
       than at the first clock edge.
   * - With the plates and drivers mended the trim switches still reached
       2.01 V at tt and 2.03 V at ff_hot (xm4 and xm5, gate to t).
     - When tracking starts the plates fall from vref to vin in about 1.5 ns
       and the reset switch lets the top plate dip to 0.36 V. A disabled
       64-unit trim element, 170 fF to the top plate and parked at vss by a
       0.42 um nfet, followed it down to -0.21 V.
     - The park nfet scales with the element (size 8, 4 and 2 for 64, 32 and
       16 units).
   * - boot's track inverter reached 1.971 V (xboot.xm11, drain to source)
       at ff_hot in the converter run.
     - At turn-off M17's gate node fell 1.45 V in about 40 ps while M17's
       own coupling pulled it further, and the minimum inverter (0.84/0.42)
       let it undershoot to -0.08 V. The undershoot alternates in sign from
       one time step to the next, as the trapezoidal rule rings after a sharp
       corner, so part of it is numerical; with Gear integration the worst
       device was another boot inverter at 1.952 V and the run took a fifth
       more CPU.
     - The inverter is twice as wide (1.68/0.84): 1.948 V at ff_hot. The
       other fast inverter outputs overshoot vdd by 40 to 55 mV at ff_hot
       (1.93 to 1.945 V), which leaves the row little margin there.
   * - Comparator noise 104 to 122 uV against the 60 uV budget.
     - With 30 uA the pair gives about 9 nV/rtHz a device, and the recovery
       requirement holds the time constant near 12.5 ns in conversion.
     - In calibration only, the preamp runs at about 90 uA and is band-limited
       about five times (records in doc/attempts), 56.7 uV at ff_hot.
   * - The planted trim fault (C7's trim array in reverse bit order) was not
       caught in the fresh-clone CI run once the benches used the extracted
       DAC.
     - The patch changed only the schematic, and the trim bench simulates the
       layout's extraction.
     - The patch also labels C7's trim buses in reverse order in the layout
       script, and the fault's build remakes the layout.
   * - preamp_gain gave 9.37 at ff, 85 C, 1.71 V with res and cap low,
       against the preamp's budget of 10 (make crossings).
     - Low-value load resistors and the pair's lower gm at 85 C.
     - Tail 34/2 (17 fingers of the bias diode, 34 uA): 10.3 there, 12.5 at
       tt, and about 4 uA more supply current.
   * - With that tail the converter read 971 for 972.5 LSB at the same
       crossing.
     - After the MSB trial near full scale the off side's drain sat at vdd and
       its output, coupled from vref, at 1.81 V. When the StrongARM reset, its
       input device, on and bootstrapped by its own channel, kicked that
       output to 2.12 V, which forward-biased the output clamp's drain
       junction by 0.41 V at 85 C and took charge off the coupling capacitor:
       about 0.6 LSB of offset for the rest of the frame. With the 30 uA tail
       the output reached 2.05 V and the offset about 0.3 LSB, and the latch's
       input device saw the same voltage from gate to source.
     - Two 2/0.5 lvt diodes across the drains hold a saturated drain within
       about 0.5 V of the other. The outputs stay at 1.78 V or below, code 972
       is read, and the gain is unchanged (tau 2 % longer).
   * - The reset switch's dummy reached 1.98 V from gate to source at ff,
       85 C, 1.71 V with res and cap low, in every C9 calibration comparison.
     - In phase B C9 falls while the lower group rises. C9's driver had its
       pull-up off and its weak pull-down not yet on for about 1.5 ns, so C9's
       plate floated and followed the top plate up to 1.92 V, and the top
       plate reached 1.98 V with the dummy's gate at 0 V.
     - The weak-gate limiter (M13) is 0.5 um long instead of 1 um, so the weak
       pull-down comes on in about half the time: 1.906 V there.
   * - With every preamp and latch node saved (converter at ff_hot), the
       preamp's feed hold device saw 1.98 V from gate to drain once, as cal
       fell at the end of calibration.
     - feed_gate rose as cal fell and coupled through Mfeed's 60 um2 gate onto
       feed_p, which the minimum hold device let rise 0.09 V above vdd.
     - Hold devices 1.68/0.15: the preamp's worst device is then 1.928 V
       (its az inverter) at ff_hot.
   * - In the same run the StrongARM's internal nodes rose up to 0.7 V above
       vdd at each fire and reset, 2.12 to 2.35 V across its input pair and
       reset devices at every corner; Gear integration gives the same.
     - Two effects, read in a latch-only deck at ff_hot. At the fire the
       input device that is on gets a larger channel as the tail falls within
       40 ps, and the kit's model gives 40 % of that channel charge to the
       drain (xpart = 0), which lifts the drain to 2.69 V; with the model
       edited to xpart = 1 for that deck only the drain stays at 1.92 V, so
       this part is the quasi-static partition, not silicon. At reset the
       1 um cross-coupled NMOS turns on with drain and source both near vdd
       and takes half its channel charge from the regeneration node, which
       the 0.5 um precharge device lets rise to 2.30 V with either partition;
       a precharge device 4 um wide lowers that only to 2.08 V.
     - Mended in the next revision of the latch (rows below); the latch is
       part of the device_peak row.
   * - The StrongARM's regeneration nodes rose to 2.32 V at every reset and
       its drain nodes to 2.60 V at every fire at ff_hot (latch_stress on the
       first-release latch: 2.19 V at tt, 2.32 V at ff_hot, 2.35 V at ff, 1.89 V,
       -20 C).
     - At reset the conducting cross-coupled NMOS lifted its own gate through
       the small precharge devices. At the fire the 16/1 pair's long channel
       filled from the drains as a kit buffer pulled the tail down in 40 ps;
       a slow tail alone still left the drains at 2.25 to 2.4 V.
     - The latch's own clock driver releases the precharge over about 1.5 ns
       and brings the tail on over about 1 ns through a weak 1/0.5 switch. The
       pair is 32/0.5 and the cross NMOS 16/0.5 at the same gate areas, with
       equalisers and 20 fF on each node: 1.906 V at ff_hot and 1.918 V at
       ff, 1.89 V, -20 C (latch_stress, trap).
   * - Holding the precharge on while the tail turned on kept the drains at
       1.91 V, but the latch offset rose to 2.0 to 3.5 mV.
     - The slowly released precharge devices acted as mismatched loads.
     - The precharge is released first and the tail follows.
   * - Long-channel inverters in the first clock driver pushed their outputs
       0.1 to 0.57 V past the rails, and the kit buffer's output rang to
       2.00 V with trapezoidal integration.
     - A fast edge into a long-channel gate couples through its gate-drain
       capacitance, as in boot and the drivers before.
     - Minimum inverters with kit resistors and MIM capacitors set the slow
       edges, and clk_cmp reaches only a 10 kohm, 9 fF filter.
   * - The NAND set-reset latch's stack nodes undershot to -0.22 V at every
       fire (2.10 V on their upper devices).
     - The kit buffers' 40 ps edges drove the stacked nodes below vss.
     - Single pull-downs against a weak keeper, with no stacked node, and
       0.3 um buffer inverters with small loads.
   * - A 48/0.33 input pair took the settle residue at ss_hot to 0.102 LSB.
     - Its larger gate loaded the preamp's outputs.
     - The pair is 32/0.5: settle 0.096 LSB at ss_hot.
   * - The half-step element first read 0.530 to 0.550 of a trim unit.
     - Its two units sat in adjacent rows, and the top and bh plates coupled
       0.2 fF directly.
     - The row between them is left empty: 0.500 to 0.501.
   * - The first halfdrv delivered 0.417 of a trim step at tt and kicked bh
       to -0.27 V and bm to -0.14 V.
     - A fast dh_b edge and a standard-threshold pull-down. With dh_b slowed
       alone, the pull-up started raising bh while the bm switch still held
       bm, losing about 0.1 V of swing.
     - dh_b ramps into a 76 fF MIM, bh's pull-down is low-threshold so it
       holds bh until the bm switch is off, and the pull-up is 1 um long:
       0.436 to 0.452 at the four corners, bm no lower than -0.042 V.
   * - The reversed C7 trim array, moved to cdac_check, could not fail
       trim_step.
     - trim_step_lsb was the mean of all 635 trim units, which reversing one
       array's bits leaves unchanged.
     - trim_step_lsb is the largest change between adjacent trim words, as in
       the trim bench, and the mean unit is printed as trim_unit_lsb. Under
       the fault it reads 15.2 to 17.9 LSB.
   * - The converter at tt stopped in the controller's netlist with an Icarus
       error once the controller had dh.
     - The netlist's testbench declares the controller's signals by name and
       lacked dh.
     - dh is declared there.
   * - In the fresh-clone CI run at 02ea189 the planted C3 short was not
       judged: its linearity run at ss_cold sample 3 stopped.
     - Under the fault the conversion staircase read one decision against
       its neighbour at the trip ([1 x 8, 0, 1, 0 x 10], 0.158 LSB a step).
       The same deck run again with the preamp outputs and the latch nodes
       saved gave the same decisions: the preamp outputs at the fire were
       monotonic in 2.1 mV steps, and the latch decided -3.2 mV as positive
       and -1.1 mV as negative. The deck ran at ngspice's default reltol of
       1e-3, about 1 mV on nodes near 1 V, so the latch's regeneration from a
       few millivolts was decided by the solver's tolerance.
     - The staircase decks run at reltol 1e-4: a single trip between the same
       two steps, the same at 1e-5; 24 against 18 CPU s for that deck.
   * - The settle residue at ss_hot stayed at 0.065 LSB with a 48 uA preamp
       tail, against the design target of 0.05 LSB.
     - After the b8 pull-up the reference pin recovers through its 2 ohm and
       100 nF with a 200 ns time constant and was still 68 uV low at r7. The
       preamp's reference gate on vref saw all of it, while the top plate
       saw only the quarter of the array at vref.
     - The reference gate holds vref on a 5.0 pF MIM sampled with the top
       plate: 0.012 LSB or less at the four corners (settle_target attempt 2
       in doc/attempts).
   * - In the spec run at 5307b98 the calibration noise of ss_cold sample 11
       read 63.1 uV against the row's 60 uV, the others 50.6 to 58.7 uV.
     - The preamp's 8/0.15 band-limit switches, standard PMOS between drains
       near 1 V and their capacitors, had about 1.05 V of threshold at
       ss_cold against 0.99 V of drive. In weak inversion their resistance
       followed the threshold's mismatch and widened the noise bandwidth.
     - Low-threshold 8/0.35 switches: 46.3 to 46.7 uV at ss_cold over 30
       samples (msb_residual_target attempt 3 in doc/attempts).
   * - With the preamp and driver trial merged, the converter at ff_hot read
       1.919 V in a C0-sized driver (pull-up, gate to drain) and 1.916 V in
       halfdrv's input inverter.
     - The one-unit plates landed first, and the falling top plate and the
       DAC's wiring then pulled bd to -0.028 V through the weak pull-down
       alone. The kit buffer's output on dh rose 26 mV above vdd at each
       falling edge.
     - A 100 fF MIM to vss on bd and b0 to b4 in core, and a 5 kohm, 53 fF
       filter on dh: 1.904 and 1.895 V (device_target attempt 2). Ballast on
       bd to b2 alone took b3 to -0.048 V at -20 C, and a smaller ramp
       capacitor at size 1 took C5 to -0.185 V; both were dropped.
   * - ngspice took over 9 minutes to read the controller's netlist, and
       290 CPU s for the operating point with both nodes of every latch set.
     - Without ngbehavior=hsa ngspice parses the kit's cell netlists slowly.
       Why the operating point was slow with both nodes set was not examined.
     - hsa is passed with -D, and one node of each latch is set.
   * - The planted C3 fault (one unit short) stopped the linearity bench with
       an error instead of failing dnl.
     - The C5 staircase ran around the nominal balance of C5 and the lower
       group. With C3 a unit short the balance moved by 1 LSB and the
       staircase no longer crossed the comparator's trip.
     - Where the trip falls outside the staircase, it runs again centred on
       the balance that the couplings give. Centring it in every run was
       tried first (CI at 1a55cd6): the errors then come out as whole
       multiples of the 0.16 LSB grid, and msb_error reached 0.264 LSB at
       ss_cold sample 17 against 0.191 before, so the staircase keeps its
       nominal place otherwise.
   * - A reset asserted while vdd is up takes the preamp's feed PMOS pair
       (Mfeed_n and Mfeed_hold_n, feed_n to vdd) beyond 1.95 V for a few
       nanoseconds. Seen at tt and ff_hot in a whole-converter run outside
       the project's benches, with rst_n pulled low for 2 us after three
       conversions.
     - The controller's reset raises cal, rst and az together. The falling
       cal_b couples through Mfeed_switch_n into feed_n while the drains sit
       low, pulled down by the calibration tail just switched in and by the
       band-limit capacitors, so feed_n falls below vss before the feed
       mirror turns on.
     - None in the circuit. In that run the second calibration stored the
       same words as the first and the codes were unchanged. The datasheet
       and README give the device row from power-up through calibration and
       conversion, since the converter bench holds rst_n low only through
       the supply ramp.
