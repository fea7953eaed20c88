Device target, attempt 1: input filters and slower internal edges
==================================================================

The device rule allows 1.95 V across any two terminals of a MOS, and the
design target is 1.91 V at ff_hot, 20 mV beyond its 1.89 V supply. Before this
attempt the converter bench at ff_hot read 1.949 V in boot, 1.945 V in dacdrv,
1.931 V in trimsw, 1.920 V in the preamp, 1.917 V in halfdrv and 1.908 V in the
latch. Most of these were inverter outputs that overshot vdd, or inputs that
passed on the overshoot of the kit buffers that drive the core.

Change
------

This is the trial merged into ``integ`` at commit 93267f1.

- boot, dacdrv, trimsw and the preamp take each controller input through a
  5 kohm res_high_po and a 53 fF MIM, a 0.3 ns edge that the first stage
  neither sharpens into an overshoot nor passes on.
- In dacdrv the pull-down gate drivers M9, M14 and M17 are 0.84 um wide, the
  strong gate limiter M15 is 4, 2 and 0.15 um long at size 8, 2 to 4 and 1,
  the strong pull-down M19 is three times size and the ramp capacitor is
  11.3 x 11.3 um (0.26 pF).
- In boot, MIMs on hold (53 fF), delay4 (20 fF) and from pass_gate to
  boost_top (20 fF) slow the internal edges that overshot.

Runs
----

Converter bench at ff_hot on the merged design (commit da54427, trapezoidal
integration), ``signoff sim signoff/cupcal.toml converter --corner ff_hot``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot
   * - codes (ideal 51, 358, 665, 972)
     - 51, 358, 665, 972
   * - trim words C9 to C5
     - 66, 66, 66, 66, 66
   * - idd_analog_ua
     - 63.97
   * - device_peak_v
     - 1.919, xdrvd.xm11 (gd)
   * - plate_min_v, trimmed_plate_min_v
     - -0.028, -0.013
   * - cpu_s
     - 767

Worst device of each cell in the same run:

.. list-table::
   :header-rows: 1

   * - Cell
     - Peak (V)
     - Device
   * - dacdrv
     - 1.919
     - xdrvd.xm11, gate to drain
   * - halfdrv
     - 1.916
     - xhalf.xm2, gate to source
   * - latch
     - 1.909
     - xlatch.xmset_inv_n, gate to source
   * - trimsw
     - 1.907
     - xtrim8_6.xm3, gate to source
   * - boot
     - 1.905
     - xboot.xm21, drain to source
   * - preamp
     - 1.902
     - xpre.xmcal_inv_p, gate to drain

Block benches on the same design, ``signoff sim benches/records.toml BENCH
--corner CORNER``. dacdrv_settle's device list then held only the C9, C8 and
C5 drivers.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff_hot
     - ff_cold
   * - dacdrv_settle, driver_peak_v
     - 1.909 (xdrv_b8.m11)
     - 1.902 (xdrv_b8.m11)
   * - dacdrv_settle, plate_min_v, trimmed_plate_min_v
     - -0.019, -0.019
     - -0.023, -0.015
   * - halfdrv_step, device_peak_v
     - 1.916 (xhalf.m2)
     - 1.925 (xhalf.m2)
   * - halfdrv_step, half-step ratio rise and fall
     - 0.436, 0.435
     - 0.435, 0.434
   * - boot_track, device_peak_v
     - 1.905 (xboot.m21)
     - 1.907 (xboot.m21)
   * - latch_stress, trap and gear
     - 1.906, 1.906
     - 1.918, 1.908

The settle residue (``settle``) was 0.0652 LSB at ss_hot and 0.0442 LSB at tt.

Waveforms
---------

The worst dacdrv device is the dummy driver's pull-up, whose gate sits at vdd
while its plate is dragged below vss. It happens on the en rise of the fourth
conversion (code 972), when every plate falls from the input level (1.14 V) and
C9 rises. bd and b0, one unit each, land about 0.9 ns after the edge, long
before the heavier plates and the top plate. The top plate (21 fF per unit) and
the wiring coupling of the extracted DAC to b2 (5 fF) and b6 (4 fF) keep
falling, and the weak pull-down (0.75/0.5, gate at 1.5 V) holds the plate only
through about 3 kohm, so bd reaches -0.028 V. The strong pull-down's gate is
then only at 0.4 V. The same happens in every calibration exchange in which the
lower group falls from vref while C5 rises (-0.026 V at 5.9 us).

The halfdrv figure is dh itself. The kit buffer's output rises 26 mV above vdd
for about 0.1 ns at the start of each falling edge of dh, and the input
inverter's nfet sees it gate to source.

Outcome
-------

boot, trimsw, the preamp and the latch are within 1.91 V at ff_hot in the
converter. dacdrv (1.919 V) and halfdrv (1.916 V) are not, and the dacdrv
figure is a plate undershoot rather than an overshoot of a gate.
