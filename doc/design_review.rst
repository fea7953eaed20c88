Design review
=============

The plan of cupcal was checked before design work by working concrete cases
through it: headroom, range, stability and start-up at the worst corner with
real loads, the controller's sequences, and the CPU time of the longest run.
Each fault found is listed below with the change made to the plan and the test
or run that covers it. R13 was found later, in the first transistor run, and
changed the frame timing. R14 to R16 came from a second check of the plan, and
R17 to R20 from reading the first cut's waveforms at every corner with the
boot, plate and top nodes saved. R21 to R33 came from reading the first release
as a release review: netlists and waveforms at every corner, a latch-only deck
with the kit's time-dependent channel charge, the model's benches rerun from
CI's parameters and transistor runs at inputs and temperatures other than the
benches' own. R34 came from a fault run that stopped in CI. They were worked
through in the same way. Numbers are estimates from that check, to be confirmed
by the runs named. Where the covering test is not built yet, the table names
the part of the work that brings it, and signoff/pending holds the item.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With az falling at f4 and the bottom plates tracking until r5, the
       sample is really taken at f4 and the preamp auto-zeroes with 56 to
       70 mV across its input at a full-scale 100 kHz slope. Its gain there
       drops to a third, so the StrongARM offset referred to the input moves
       with the slope, and SNDR falls to 52 to 58 dB at ss_cold.
     - serious
     - rst falls at r4 and trk falls at least 2 ns later through an inverter
       chain in boot, so the sample is the trk fall and the preamp sees
       16 mV or less when az falls at f4. The reference input of the preamp
       sits on vref, with no hold node.
     - core ramp bench at ss_cold, vin at 0.377 V/us, preamp input at the az
       fall (make target core-ramp); a recorded transistor run with a
       full-scale 99.9 kHz sine against the model (make converter-sine).
   * - R2
     - At vin = 0.3 V + 0.3 LSB the MSB trial drives the preamp 287 mV into
       saturation, and a 25 ns pole leaves 1.0 to 1.5 LSB of memory at the
       latch at ss_cold. Code 256 reads 255 and DNL reaches 0.7 to 0.9 LSB.
     - serious
     - Preamp time constant 16 ns or less at ss_cold (about 30 uA). Clock
       duty 45 to 55 % on the datasheet. The model takes a recovery term from
       the preamp bench.
     - preamp_recovery bench at tt and ss_cold, fired 156 and 141 ns after the
       step; converter at ss_cold with 0.3 V + 0.5 LSB and 0.9 V - 0.5 LSB
       (corner work).
   * - R3
     - Calibration ended in phase B with en high and rst and az low, with no
       f15 before the first frame, so the first tracking met driven plates and
       an unreset top, and valid strobed a code never converted. A valid tied
       to a change of dout gave one strobe in four conversions at a DC input.
     - serious
     - Calibration ends with en low and rst and az high at least half a cycle
       before the first r0. valid is high for one cycle at each r0 that loads
       a finished conversion, whatever the code, and never before the first.
     - controller test in Icarus: code 0 gives exactly four valid pulses with
       dout checked at each; the converter bench's first code after
       calibration is within 1 LSB.
   * - R4
     - Each pass ends one step low, so a truncating mean of the two words can
       land 1.5 steps from balance, 0.21 LSB at the high-capacitance corner
       without noise and 0.28 LSB with noise in about 0.1 % of seeds.
     - moderate
     - The stored word is the rounded mean (w1 + w2 + 1) >> 1, which keeps it
       within one step.
     - controller test: a sweep of the balance point in 0.05-step increments
       with a positive and a negative constant error; trim bench worst of 30
       seeds at each corner.
   * - R5
     - A two-phase comparison with 45 uV of noise needs a 45 uA preamp tail.
       The 20 uA first budgeted gives 55 to 59 uV with the drivers' kT/C.
     - moderate
     - The budget is 60 uV, which the rounded mean tolerates, and the preamp
       grows to about 30 uA for R2 anyway.
     - preamp_noise bench (.noise at 85 C, integrated and doubled, plus kT/C);
       the trim bench feeds its own .noise estimate into the search at every
       corner.
   * - R6
     - The StrongARM offset over the preamp gain, first budgeted at 1.5 LSB
       at 3 sigma, is cancelled in calibration but not in conversion. At
       +1.5 LSB a 0.6 V sine clips and SNDR drops about 2 dB. CI runs the
       converter without mismatch, so it would not see this.
     - moderate
     - The offset left after auto-zero is budgeted at 0.5 LSB or less at
       3 sigma, through a larger StrongARM input pair or more preamp gain.
     - comparator bench offset at a few mismatch samples; a recorded converter
       run at three mismatch seeds with 0.5, 100.5 and 1023.5 LSB, and the
       linearity bench's SNDR with each sample's offset (row sndr, 10 samples).
   * - R7
     - An enabled trim transmission gate tracking 0.9 V at ss_cold has both
       devices below threshold. Its time constant becomes 0.2 to 0.4 us and
       the 64-unit trims lag 60 to 120 mV at the Nyquist slope.
     - moderate
     - trimsw uses low-threshold devices sized for a time constant of 20 ns or
       less from 0 to 1.2 V at ss_cold.
     - trimsw_track bench at ss_cold: on-resistance against vin with the
       64-unit load, and tracking at 0.377 V/us.
   * - R8
     - A driver pull-up sized for a 12 ns linear time constant has 0.22 V of
       overdrive at ss_cold, so it slews for about 107 ns of the 156 ns, and
       C8 ends 3.6 mV short.
     - moderate
     - Low-threshold PMOS pull-up, gated in logic rather than stacked, and a
       large-signal budget: the plate within 0.25 mV of its level 156 ns after
       the largest step at ss_cold.
     - dacdrv_settle bench at ss_cold on the C8 and C9 loads.
   * - R9
     - rst_n released during a 20 us vdd ramp, or while vref still charges
       through 2 ohm and 100 nF, puts arbitrary decisions into the first
       searches, and cal_done still rises.
     - moderate
     - The datasheet requires vdd of 1.71 V or more and a settled vref before
       rst_n is released, and the controller holds rst and az high for 16
       cycles before the first comparison.
     - a recorded power-up run with ramping vdd and vref whose words must
       match the DC run within one step, and a release at 1.5 V recorded as
       a known miss (make target, later).
   * - R10
     - The synthesised controller, about 4,000 transistors, in the
       three-corner converter deck would take about two hours a corner.
     - moderate
     - Corner runs keep the controller in d_cosim. At tt alone the converter
       bench also simulates the controller's netlist on the kit's cell
       transistors over the four conversions.
     - the converter bench logs its CPU seconds (cpu_s); the netlist run comes
       with the controller's synthesis.
   * - R11
     - The trim bench runs 90 times, and 90 more under its planted fault, which
       at a minute a run would use most of CI's 30 minutes.
     - minor
     - One ngspice process a sample measures the couplings and the comparator
       together, with the offset found by one slow staircase, budget 40 s a
       sample.
     - the trim bench prints its CPU seconds a sample (cpu_s).
   * - R12
     - The first planted fault for the model, a starved bootstrap capacitor,
       barely moves the model once the sample is taken with top floating, and
       would move only SFDR, a stretch row.
     - minor
     - The model's planted fault is C3 drawn one unit short, which moves the
       model's DNL past its limit.
     - the planted fault c3_short, which must fail the dnl row.

   * - R13
     - Found in the first transistor run of the whole converter, after the
       plan was fixed. With az falling at f4, after the sampling switches
       open, the stored zero includes their turn-off charge. The top plate and
       the floating bottom plates form an island with only about 1.4 pF to
       ground, so some 20 fC moves it by 9 mV. Every code read 8 or 9 LSB low,
       and every calibration search saturated to a mid-scale word.
     - serious
     - In conversion az falls at f3, while rst still holds the top plate at
       vref, and the sample is the opening of the reset switch at r4. The
       plates are driven to absolute levels at every trial, so the charge the
       sampling switches leave on them no longer matters. What remains is
       the reset switch's own charge, which a half-size shorted dummy switch,
       turned on just after it opens, takes back. Calibration keeps rst then
       az, where the two phases cancel any constant error.
     - converter bench codes at tt; core_ramp bench, preamp input at the az
       fall. A one-frame deck with the controls driven by sources gave an
       error of 0.02 LSB at the last trials; it was run by hand and is not
       kept.

   * - R14
     - track fell at r4 while the sampling switches still conducted for about
       4 ns. A multiplexer that steps from 0 V to 1.2 V on that edge lifts the
       floating top plate by up to 1.15 V, above vdd, and forward-biases the
       reset switch's drain, so the sample is corrupted. DC and sine benches
       never show it.
     - serious
     - track falls at f4, half a cycle after the sampling instant.
     - frame bench at every corner, vin stepped by full scale (2.5 to
       1021.5 LSB and back) as track falls, row track_step (1 LSB).
   * - R15
     - At 55 % duty a trial has 140.6 ns before its fire, and the driver and
       the preamp settle in series. Near vin = 0.3 V, where b9 clears and b8
       sets, up to 0.6 LSB of residue at the latch is a missing code that DC
       points at code centres never show.
     - serious
     - The chain is budgeted to 0.1 LSB at the fire at 55 % duty, and the
       residue goes into the model.
     - settle deck at every corner, row settle_residue (0.1 LSB); the
       converter at 55 % duty at ss_cold (make converter-duty).
   * - R16
     - Plates released at 0 V met the boosted gate at vin + vdd when tracking
       started, 2.46 V from gate to plate at tt and 2.48 V at ff_hot for 2 to
       3 ns every frame.
     - serious
     - Every plate, dummy included, is driven to vref from f15 to r0 with the
       top in reset, en falls at r0 and tracking starts at f0.
     - converter bench, device_peak_v over the whole run at every corner,
       row device_peak (1.95 V); controller test edge table.
   * - R17
     - In calibration the lower group's NMOS pull-downs are faster than C9's
       PMOS pull-up, so C9's plate was kicked to -0.65 V at tt and -0.69 V at
       ss_cold. Every enabled C9 trim switch then had 2.45 V from gate to
       plate, and C9's sampling switch conducted.
     - serious
     - Rising plates lead falling ones at every configuration change, set in
       the driver cell.
     - dacdrv_settle bench in both calibration directions; converter bench
       rows plate_min (-0.3 V) and trimmed_plate_min (-0.06 V) at every
       corner, calibration included.
   * - R18
     - Inside boot the bootstrap capacitor's bottom plate dipped to -0.41 V
       at turn-on while M17's gate was at vdd, 2.30 V across it at ff_hot.
     - serious
     - The bottom plate is held at vss until the boosted gate has risen. Gate
       to bulk counts only while a device is off.
     - boot_track bench (device_peak_v of every device in boot) at three
       corners; converter bench row device_peak.
   * - R19
     - Comparator noise of about 122 uV at 85 C, twice its budget, left a
       worst MSB residual of 0.2504 LSB at ff_hot.
     - serious
     - The preamp is band-limited while cal is high, and each calibration
       comparison takes five cycles so that it settles.
     - trim bench noise_uv (the noise the search sees) and msb_error with
       30 samples at every corner on the extracted DAC; the converter bench's
       CPU time (cpu_s).
   * - R20
     - The controller's netlist, at about 1.25 CPU minutes a simulated
       microsecond, cannot run through reset and calibration before the
       conversions at tt.
     - serious
     - The netlist starts in the state the RTL reached after calibration and
       runs one or two frames.
     - the converter bench at tt, row supply_current: the netlist runs the last
       of the four frames from the state the RTL reached after calibrating to
       the run's trim words (scripts/controller_current.py).
   * - R21
     - At every reset at ff_hot the StrongARM's high regeneration node rose
       from 1.89 to 2.32 V (2.41 V with trnqsmod = 1), so the set and reset
       inverters saw 2.32 V from gate to source. The conducting cross-coupled
       NMOS lifts its own gate when its source and drain are pulled to vdd
       through small precharge devices.
     - serious
     - Equalisers across the node pairs during reset, a shorter cross pair
       and a precharge released over about 1.5 ns by the latch's own clock
       driver.
     - latch_stress (every latch MOS over twelve fires, trap and gear) at the
       four corners and ff_cold; device_peak over every MOS of every cell in
       the converter run at every corner.
   * - R22
     - At every fire the drain nodes reached 2.60 to 2.65 V, 2.33 V from drain
       to source on the conducting input device, because the 16/1 pair's gate
       charge dumped into them when a 2/0.15 tail switch driven by a kit buffer
       pulled the tail down in about 40 ps.
     - serious
     - The latch's own clock driver slows the tail's edge to about 1 ns
       through a weak tail switch, and the input pair is shorter with its
       area kept for offset.
     - latch_stress and device_peak as for R21; comparator_offset at the four
       corners and at 10 mismatch seeds after the change; latch_resolve.
   * - R23
     - device_peak passed at ff_hot by 2 mV, read 1.953 V at other input
       codes and 1.962 V at ff, 1.89 V, -20 C on a driver, and left out the
       preamp, bias and latch. The set-reset stack nodes undershot to -0.22 V,
       2.10 V on their upper devices.
     - serious
     - The row covers every MOS of every cell (scripts/converter.py), and the
       converter prints the worst device of each cell. The design target is
       20 mV beyond the rails. The set-reset latch became single pull-downs
       against a weak keeper, with no stacked nodes.
     - device_peak at the four CI corners; the converter at ff_cold
       (benches/records.toml) with trapezoidal and gear integration, recorded.
   * - R24
     - ss at 85 C and 1.71 V was not a CI corner. There the settle residue
       was 0.094 to 0.099 LSB against 0.1, and the model took its residue and
       noise from other corners.
     - serious
     - ss_hot is a fourth corner of every configuration, and the settle
       residue is brought to 0.05 LSB there. A 48 uA preamp tail reached
       0.065 LSB, and the rest was the reference pin's recovery, so the
       preamp's reference gate holds vref as sampled with the top plate.
     - every row at ss_hot; settle_residue at the four corners.
   * - R25
     - The model samples without lag, while the sampling switches' time
       constant is 9.3 ns at tt and 15.6 ns at ss_cold, so sndr and sfdr could
       not see the switch.
     - serious
     - The bench measures the time constant at several input levels at its
       corner and seed, and the model lags each plate by it.
     - Not built yet (signoff/pending, model_sampling_lag): the model's
       revision.
   * - R26
     - The linearity rows carried samples but no corners, so they ran at tt
       alone.
     - serious
     - The locked rows run at the four corners with 10 seeds.
     - dnl, inl, sndr and sfdr at the four corners.
   * - R27
     - The model's pass errors come from a staircase on C5 alone at
       0.158 LSB, so one step of difference a comparison doubles up the chain
       (C9 16 steps apart at ff_hot).
     - serious
     - Pass errors for each calibrated capacitor by bisection, 0.03 LSB or
       finer, and a row on each capacitor's residual for the two sets of
       words.
     - Not built yet (signoff/pending, model_calibration_words): the model's
       revision. On C5 the pass errors now come from a coarse and a fine
       staircase at 0.074 LSB a step (tests/test_benches.py).
   * - R28
     - A parameter file missing noise, offsets, residue or trims ran the model
       as ideal with exit 0.
     - moderate
     - Every parameter must be present and parsed.
     - Not built yet (signoff/pending, model_parameter_file). The half-step
       element's coupling alone is checked (tests/test_model_params.py).
   * - R29
     - The model bench fires the comparator once before reset with cal
       unknown, and draws conversion noise for it.
     - minor
     - No fire before reset.
     - Not built yet (signoff/pending, model_fire_before_reset).
   * - R30
     - Four corners with the linearity rows at every corner need about
       226 CPU minutes at the first release's costs.
     - serious
     - CPU budgets a bench, faults aimed at short benches.
     - The reversed trim array now fails trim_step in signoff/cdac.toml, on
       the drawn DAC's cdac_check. The budgets are not met yet
       (signoff/pending, ci_time).
   * - R31
     - A device target of 1.85 V is below the ff_hot supply, which every
       static stage holds across one device.
     - serious
     - The target is 20 mV beyond the rails, -0.02 V for trimmed plates.
     - device_peak and trimmed_plate_min against the target in the design
       notes; the rows stay at 1.95 V and -0.06 V.
   * - R32
     - The search truncates, so the residual reaches a whole step before
       noise; more passes with noise as dither round only in the model.
     - serious
     - A half-step element, two trim units in series with bm held at vss
       while bh is low (halfdrv), switched with the lower group in
       calibration only. Extracted 0.45 to 0.55 of a trim step.
     - half_step in signoff/cdac.toml at the four corners; halfdrv_step; the
       controller bench's sweep with no comparator error, within half a step;
       msb_error at four corners with 30 seeds.
   * - R33
     - A tracking loop that tests the stored word alone settles into a
       one-step oscillation, and a word loaded after r4 moves trim elements
       that have sampled.
     - serious
     - Probe w + 1 and w - 1 in alternate tracking frames and apply every
       change at f15.
     - Part of the tracking mode, not built (signoff/pending,
       background_tracking).
   * - R34
     - The comparator staircases ran at ngspice's default reltol of 1e-3, at
       which the latch decided a few millivolts of preamp output by the
       solver's tolerance (one decision against its sign under the planted
       C3 short, ss_cold sample 3).
     - serious
     - The staircase decks run at reltol 1e-4, which gives the same trips as
       1e-5.
     - The planted C3 short judged in every linearity run at four corners
       (signoff/cupcal.toml, fault c3_short); the deck's decisions at 1e-3,
       1e-4 and 1e-5 in the design notes.
   * - R35
     - Asserting rst_n with vdd up couples the falling cal_b into feed_n while
       the preamp's drains sit low, so the feed PMOS exceed 1.95 V briefly.
     - minor
     - None. The datasheet names the row's conditions.
     - No bench (signoff/pending, device_reset_vdd_up).

Cases worked through without a fault: the top plate stays between 0.62 and
1.78 V and the reset PMOS stays off at 1.78 V; the 64 mV forward bias at
1.71 V passes about 10 fA; a full-scale channel step at r0 settles before r4;
inputs 0.1 V beyond either end clip to 0 or 1023; the trim step of 0.112 to
0.139 LSB and range of 6.2 LSB or more over the capacitor corners; reference
droop of about 30 uV at the MSB decision; the latch has over 140 ns to
resolve; a slower clock or a reset mid-calibration; the controller's current
fits 15 uA at 3.2 MHz.

Cases of the second round worked through without a fault: with plates at vref
the largest gate-to-plate voltage at the start of tracking is vdd; at f15 the
reset switch holds the top plate while every plate rises; tracking keeps about
54 time constants at 55 % duty; about 2.4 uV of reference droop remains when az
falls at f3; a channel step at f4 moves only floating plates that f5
overwrites; dout needs its own register from f15 to r0, since d then holds the
precharge level.

Cases of the third round worked through without a fault: the bias cell is a
resistor into a diode and not self-biased, and the preamp is open loop with
switched clamps, so no start-up or stability row applies; conversion noise of
98 to 116 uV (an estimate) costs about 0.5 dB against quantization and is in
the model; the top plate's kT/C is about 13 uV; clk_cmp cannot glitch, since
fire changes on the falling clock edge; transistor runs at DC inputs other
than the benches' own, and at tt with -20 C and 85 C, converted every code
exactly.

A reset at any time leaves trk low and rst high. The plan also had en low in
reset, which left every plate floating until calibration began: in the
converter run the reset switch then kicked the floating plates to -0.48 V at
ff_hot, and the trimmed plates were still at -0.30 V two cycles later. The
controller instead drives every plate to vref in reset, as at f15 (en high, d
and dd all ones). A reset that lands while tracking lets the drivers meet vin
through the sampling switches for boot's turn-off delay, 2.6 to 5 ns
(boot_track off_delay_ns), which this project accepts.
