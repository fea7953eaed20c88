cupcal datasheet
================

cupcal is a 10-bit, 200 kS/s single-ended successive-approximation ADC for the
SKY130 process. It converts 0 to 1.2 V against a 1.2 V reference and serves a
16-channel multiplexed biopotential front end. The input is sampled on the
bottom plates of a binary MIM capacitor DAC through bootstrapped switches. The
five most significant capacitors are drawn 8 LSB short, each with a 7-bit trim
array of about 0.13 LSB a step, and a foreground calibration sets the five trim
words at every release of reset.

Block diagram
-------------

::

                trk                                rst, az, cal        clk_cmp
                 |                                    |                   |
   vin ---[boot: 11 bootstrapped NMOS]--+        +----+------+       +----+-----+
                                        b9..bd   | preamp    | outp  | StrongARM|  cmp
   vref --[dacdrv x11, tri-state]-------+-[cdac]-top + OOS   +------>+ + SR     +------+
                 |                       |  trims| ref vref  | outn  +----------+      |
             en, d[9:0], dd        [trimsw x35]  +-----------+                         |
                                         |       ibias from [bias]                     |
                                     trim[34:0]                                        |
   clk, rst_n ------------------------> [cupcal_ctrl] <--------------------------------+
                                              |
                                    dout[9:0], valid, cal_done, track

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - vref
     - input
     - 1.2 V reference. It feeds the DAC drivers, the top plate's reset switch,
       the preamp's reference input and its clamps
   * - vin
     - input
     - 0 to 1.2 V, from a source of 100 ohm or less
   * - clk
     - input
     - 3.2 MHz, duty 45 to 55 %, 16 cycles a conversion
   * - rst_n
     - input
     - Active low. Release it once vdd is 1.71 V or more and vref has settled.
       Calibration starts 16 cycles later
   * - dout[9:0]
     - output
     - Last code, straight binary
   * - valid
     - output
     - High for one cycle at each r0 that loads a finished conversion
   * - cal_done
     - output
     - High once the trim words are stored
   * - track
     - output
     - High from f0 to f4. A multiplexer may change channel while it is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd (V)
     - 1.71
     - 1.8
     - 1.89
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - Reference vref (V), 2 ohm with 100 nF at the pin
     -
     - 1.2
     -
   * - Input vin (V)
     - 0
     -
     - 1.2
   * - Clock (MHz), duty 45 to 55 %
     -
     - 3.2
     -

Timing
------

A conversion takes 16 clock cycles of 312.5 ns, so the converter runs at
200 kS/s. r_n and f_n are the rising and falling edges of cycle n.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Edge
     - Action
   * - f15 of the previous frame
     - rst and az rise, every bottom plate is driven to vref
   * - r0
     - The drivers release the plates. dout loads the last code and valid pulses
   * - f0
     - trk and track rise and the bottom plates track vin
   * - f3
     - az falls with the top plate held at vref
   * - r4
     - rst falls: the sampling instant. The sampling switches open about 4 ns
       later
   * - f4
     - track falls
   * - f5
     - The MSB trial
   * - r6 to r15
     - The comparator decides b9 down to b0
   * - r0 of the next frame
     - dout holds the code sampled at r4, 12 cycles (3.75 us) earlier

After rst_n rises the controller holds the array at vref for 16 cycles, then
trims C5 to C9 in turn. Each capacitor takes two searches of seven comparisons,
the second with the two phases exchanged, and each comparison takes five
cycles, with the preamp band-limited and at about three times its conversion
current. Calibration takes 366 cycles (114.4 us), and the first valid code
follows one frame later. Start-up from the release of rst_n to the first valid
code is therefore about 120 us.

Electrical characteristics
--------------------------

Limits are the specification's. The source column names where each figure
comes from: the transistor run on the extracted DAC with every other cell from
its schematic (``signoff run signoff/cupcal.toml`` in CI), the real-number
model with parameters from block simulations at the same corner and seed, or a
recorded run named below the table.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 10 26

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - Limit
     - Source
   * - Code error at 51.5, 358.5, 665.5 and 972.5 LSB (LSB)
     - 0
     - 0
     - 0
     - 0
     - 1
     - transistors, CI at 87bd67c
   * - MSB residual after calibration, worst of 30 samples (LSB)
     - 0.146
     - 0.137
     - 0.134
     - 0.136
     - 0.25
     - trim bench, CI at 87bd67c
   * - Trim range either way, least sample (LSB)
     - 7.16
     - 7.57
     - 5.51
     - 7.00
     - 3 or more
     - trim bench, CI at 87bd67c
   * - Trim step, worst sample (LSB)
     - 0.143
     - 0.153
     - 0.133
     - 0.153
     - 0.25
     - trim bench, CI at 87bd67c
   * - DNL, worst of 10 samples (LSB)
     - 0.234
     - 0.203
     - 0.188
     - 0.234
     - 0.6
     - model, CI at 87bd67c
   * - INL, worst of 10 samples (LSB)
     - 0.205
     - 0.183
     - 0.216
     - 0.202
     - 1
     - model, CI at 87bd67c
   * - SNDR at 99.85 kHz, full scale, least sample (dB)
     - 61.33
     - 61.47
     - 61.19
     - 61.20
     - 58 or more
     - model, CI at 87bd67c
   * - SFDR at 99.85 kHz, least sample (dB)
     - 81.37
     - 82.46
     - 82.98
     - 82.72
     - 70 (stretch)
     - model, CI at 87bd67c
   * - Comparator noise the calibration sees (uV rms)
     - 50.7
     - 46.7
     - 57.0
     - 52.7
     - 60
     - .noise estimate, trim bench, CI at 87bd67c
   * - Comparator noise in conversion, latch included (uV rms)
     - 98.6
     - 85.7
     - 116.5
     - 108.8
     - 
     - .noise estimate, preamp_noise bench on the repaired latch
   * - Analog core current while converting (uA)
     - 52.9
     - 45.3
     - 64.0
     - 45.8
     - 
     - transistors, CI at 87bd67c
   * - Supply current with controller and buffers (uA)
     - 58.97
     - 
     - 
     - 
     - 80 at tt
     - transistors and the controller's netlist, CI at 87bd67c
   * - Reference current while converting (uA)
     - 7.39
     - 8.48
     - 6.35
     - 8.53
     - 
     - transistors, CI at 87bd67c
   * - Model against transistor codes at four DC points (LSB)
     - 0
     - 0
     - 0
     - 0
     - 1
     - converter bench, CI at 87bd67c
   * - Largest device voltage, every MOS of every cell, from power-up
       through calibration and conversion (V)
     - 1.820
     - 1.739
     - 1.914
     - 1.748
     - 1.95
     - transistors, CI at 87bd67c
   * - Settle residue at the fire, b9 to b8 at 55 % duty (LSB)
     - 0.012
     - 0.006
     - 0.011
     - 0.002
     - 0.1
     - settle bench, CI at 87bd67c

Asserting rst_n while vdd is up takes the preamp's feed PMOS beyond 1.95 V
for a few nanoseconds. The calibration that follows and its codes are
unaffected.

The linearity rows run at the four corners with ten mismatch samples each.
Every calibration there runs on the model, whose words differ from the
transistors' (doc/design_notes.rst, Real-number model). The noise seed of the
linearity bench is the sample number, so a sample's ramp and sine share one
calibration.

Reference and input
-------------------

Each frame the input source moves the whole array from vref to vin, about
21.6 pF at tt, so the input charge per conversion is about 21.6 pF times
(1.2 V - vin): 26 pC at 0 V, none at 1.2 V. The charge flows back into the
source, which sinks 2.88 uA on average at tt over the converter bench's four
conversions (3.35 uA at ss_cold, 2.45 uA at ff_hot, 3.36 uA at ss_hot). The
reference supplies the same precharge and the trial plates, 7.39 uA at tt
(8.48 uA at ss_cold, 6.35 uA at ff_hot, 8.53 uA at ss_hot), CI at 87bd67c.
The preamp's reference gate draws no current from vref between samples, and
its 5 pF hold is recharged at each reset.

Recorded runs
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Run
     - Result
   * - ``make converter-sine``: a 99.9 kHz sine of 0.499 vref amplitude on
       transistors at tt, 64 conversions, code by code against the model
       at the same sampled inputs
     - The samples fall near the sine's zero crossings, since 99.9 kHz
       aliases to 0.2 kHz, and read codes 409 to 616. The transistor codes
       lie within 1 LSB of the ideal code of the input at the sampling
       instant, above it on rising slopes and below on falling ones: the
       sampling switches lag an input moving at 0.377 V/us by about 1 LSB, a
       delay that the model leaves out. Model against transistors: worst
       1 LSB, rms 0.81 LSB, mean 0.00 LSB. 1949 CPU s.
   * - ``make model-temperature``: the model at tt, -20, 27 and 85 C, with
       the words of a calibration at 27 C
     - The words stay those of a calibration at each temperature. DNL 0.22,
       0.22 and 0.23 LSB, INL 0.18, 0.20 and 0.21 LSB, SNDR 61.44, 61.38 and
       61.28 dB.

Curves
------

The curves are drawn by ``scripts/plot_datasheet.py`` (``make
datasheet-plots``) from the linearity bench's tt sample 1 and the trim bench's
90 samples, both in CI at df3d938. The layout picture is
drawn by ``scripts/plot_layout.py``.

.. figure:: linearity.png

   DNL and INL of the model after calibration, tt, from a ramp of 64 hits a
   code.

.. figure:: spectrum.png

   Spectrum of a 99.85 kHz full-scale sine, 4096 points, model at tt.

.. figure:: trim_words.png

   Stored trim words of C5 to C9 over 30 mismatch samples at each corner,
   extracted DAC.

.. figure:: cdac_layout.png

   The capacitor DAC, 48,187 um2.
