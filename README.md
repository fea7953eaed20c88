# cupcal

cupcal is a 10-bit, 200 kS/s single-ended SAR ADC for the SKY130 process. It
digitises a 16-channel multiplexed biopotential front end on a wearable sensor
chip. The input spans 0 to 1.2 V against a 1.2 V reference from the bench, so
one LSB is 1.17 mV, and the supply is 1.71 to 1.89 V from -20 to 85 C.

The converter samples the input on the bottom plates of a binary MIM capacitor
DAC (cap_mim_m3_1) while the shared top plate is held at vref. The preamp
compares the top plate with a copy of vref sampled at the same instant, so
the reference pin's recovery after a plate switches reaches the comparison
only through the plates that sit at vref. The five most
significant capacitors (C5 to C9) are drawn eight LSB short, and each has a
7-bit binary trim array in parallel with a step of about 0.125 LSB. At every
power-up a foreground self-calibration trims C5, then C6, up to C9 against the
sum of all lower capacitors. Each comparison is made in two phases so that the
comparator offset cancels, and each search runs twice with the phases
exchanged, storing the rounded mean of the two words. A half-step element, two
trim units in series driven by halfdrv, moves with the lower capacitors in
every calibration comparison, so each search stops at the word nearest balance
rather than below it. The controller then keeps the five words and converts.

```
            trk                                  rst, az, cal         clk_cmp
             |                                      |                    |
vin ---[boot: 11 bootstrapped NMOS]--+          +---+-------+       +----+----+
                                     b9..b0,bd  | preamp    |  outp | latch   |  cmp
vref --[dacdrv x11, tri-state]-------+--[cdac]--top  + OOS  +------>+ StrongARM+-------+
             |                        |   trims | vref held        outn + SR     |       |
          en, d[9:0], dd        [trimsw x35]    +-----------+       +---------+       |
                                     |   ibias from [bias]                              |
                                 trim[34:0]                                             |
clk, rst_n -------------------------> [cupcal_ctrl]  <----------------------------------+
                                           |
                                 dout[9:0], valid, cal_done, track
```

## Results

The figures below come from the full `signoff run signoff/cupcal.toml` that
`.ci/run` made in a fresh clone at commit 87bd67c (85 minutes for the whole
of CI on 8 cores, which recorded runs shared; spec 2363 s, faults 2404 s). A
second fresh-clone run at aa9ed0f, which changed only documents, took 4303 s
with the machine to itself (spec 2181 s, faults 1778 s). The
whole-converter, frame, settle and trim figures are simulated with the DAC
extracted from its layout and every other cell from its schematic (xschem
netlists with junction areas and estimated wire loads). The trim rows hold 30
mismatch samples and the linearity rows 10 at each corner. Limits are the
specification's, and the last rows are the project's own.

| Row (limit) | tt | ss_cold | ff_hot | ss_hot | Status |
|---|---|---|---|---|---|
| convert_typical, worst \|code - ideal\| (1 LSB) | 0 | | | | met |
| convert_corners, worst \|code - ideal\| (1 LSB) | 0 | 0 | 0 | 0 | met |
| msb_error after calibration, worst sample (0.25 LSB) | 0.146 | 0.137 | 0.134 | 0.136 | met |
| msb_error_before_trim, worst sample (reported) | 1.43 | 3.64 | 0.88 | 3.64 | stretch |
| trim_range, least sample (3 LSB) | 7.16 | 7.57 | 5.51 | 7.00 | met |
| trim_step, worst sample (0.25 LSB) | 0.143 | 0.153 | 0.133 | 0.153 | met |
| supply_current, analog core, buffers and controller netlist (80 uA) | 58.97 | | | | met |
| model_agreement, worst \|model - transistor code\| (1 LSB) | 0 | 0 | 0 | 0 | met |
| dnl, model, worst of 10 samples (0.6 LSB) | 0.234 | 0.203 | 0.188 | 0.234 | met |
| inl, model, worst of 10 samples (1 LSB) | 0.205 | 0.183 | 0.216 | 0.202 | met |
| sndr at 99.85 kHz, model, least of 10 samples (58 dB) | 61.33 | 61.47 | 61.19 | 61.20 | met |
| sfdr at 99.85 kHz, model, least of 10 samples (70 dB) | 81.37 | 82.46 | 82.98 | 82.72 | stretch, met |
| logic_bench failures, logic_reset unknown outputs (0, 0) | 0, 0 | | | | met |
| flow_route, slack_slow, slack_fast (0, 0 ns, 0 ns) | 0, 0.701, 0.155 | | | | met |
| track_step, code against the held value (1 LSB) | 0 | 0 | 0 | 0 | met |
| settle_residue at 55 % duty (0.1 LSB) | 0.012 | 0.006 | 0.011 | 0.002 | met |
| calibration_noise, the noise the search sees, estimate from .noise (60 uV) | 50.7 | 46.7 | 57.0 | 52.7 | met |
| device_peak, every MOS of every cell, from power-up through calibration and conversion (1.95 V) | 1.820 | 1.739 | 1.914 | 1.748 | met |
| plate_min (-0.3 V) | -0.011 | -0.011 | -0.014 | -0.011 | met |
| trimmed_plate_min (-0.06 V) | -0.012 | -0.016 | -0.013 | -0.010 | met |

The converter bench converts 51.5, 358.5, 665.5 and 972.5 LSB after calibration
and read 51, 358, 665 and 972 at every corner. The analog core draws 52.9 uA at
tt (45.3 uA at ss_cold, 64.0 uA at ff_hot, 45.8 uA at ss_hot) averaged over the
four conversions; at tt the kit buffers and the controller's synthesised
netlist over one frame (5.38 uA) bring idd_ua to 58.97 uA. The transistor trim
words for C9 to C5 are 59, 60, 60, 60, 60 at tt, 60, 58, 57, 56, 56 at ss_cold,
66 for all five at ff_hot and 61, 59, 57, 56, 56 at ss_hot. The converter bench
took 769, 747 and 747 CPU seconds at ss_cold, ff_hot and ss_hot and 1171 at tt
with the controller's netlist. From power-up through calibration and conversion
the worst device of each cell at ff_hot is 1.914 V in the latch (a set-reset
inverter's gate), 1.907 V in the trim switches, 1.905 V in boot, 1.904 V in the
drivers, 1.901 V in the preamp and 1.895 V in halfdrv. The latch misses the
plan's design target of 1.91 V there by 4 mV, which signoff/pending lists;
every other cell meets it. Asserting rst_n while vdd is up takes the preamp's
feed PMOS beyond 1.95 V for a few nanoseconds. The calibration that follows and
its codes are unaffected. The settle residue meets the target of 0.05 LSB at
every corner, and the worst MSB residual the target of 0.15 LSB. Both planted
faults of signoff/cupcal.toml were caught: the controller's skipped pass fails
logic_bench, and C3 drawn one unit short fails dnl at every corner.

`signoff run signoff/cdac.toml` holds the drawn DAC to zero DRC errors, an LVS
match, its trim step and the half-step element's ratio (0.500 to 0.501 of a
trim unit at the four corners). Its planted faults are a missing via, which LVS
catches, and C7's trim array wired in reverse bit order, which fails trim_step.
The linearity rows' figures are the model's, on parameters that the bench takes
from block simulations of the same corner and sample. The model's calibration
words still differ from the transistors' by up to 14 steps at C9, and its
sampling has no lag; signoff/pending lists these with the other open items.
The recorded runs of this revision (`make blocks`, `converter-fast-cold`,
`converter-mismatch` and `crossings`) are listed in doc/design_notes.rst with
their results. At ff, 1.89 V, -20 C the worst device reads 1.909 V with
trapezoidal and 1.912 V with gear integration.

## Commands

| Command | What it does |
|---|---|
| `make test` | Builds every netlist and the controller from source, runs the project's own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. This is the test command. |
| `make run` | Runs the whole converter on transistors at the typical corner and prints its codes (`CORNER=ss_cold` or `ff_hot` for the others). |
| `make sim-BENCH` | Runs one bench of signoff/cupcal.toml at `CORNER` (default tt). |
| `make core-ramp` | The sampling ramp bench of the design review at tt and ss_cold. |
| `make layout` | Draws the capacitor DAC from layout/cdac.tcl into build/layout/cdac.gds. |
| `make doc/cdac_layout.png` | Redraws the layout picture in doc/ from the GDS (scripts/plot_layout.py). |
| `make latch-stress` | The latch's device-voltage bench at the four corners and at ff, 1.89 V, -20 C, with trapezoidal and gear integration. |
| `make blocks` | Every block bench and preamp_noise at the four corners, four runs at a time, into build/records/blocks. |
| `make converter-fast-cold` | The whole converter at ff, 1.89 V, -20 C with res and cap low, once with trapezoidal and once with gear integration. |
| `make crossings` | The shortest bench of each block at the crossings of the supply, temperature and process ranges (benches/records.toml). |
| `make converter-mismatch`, `converter-saturation`, `converter-duty`, `power-up`, `power-up-early` | Recorded whole-converter runs: three mismatch seeds, the saturating MSB trial at ss_cold, 55 % clock duty at ss_cold, and a power-up with vdd ramping over 20 us and rst_n released at 1.71 V or at 1.5 V. |
| `make model-temperature`, `converter-sine` | Recorded runs: the model from -20 to 85 C with the words of a calibration at 27 C, and a full-scale 99.9 kHz sine over 64 conversions on transistors at tt against the model. |
| `make datasheet-plots` | Redraws the datasheet's curves in doc/ from the last full signoff run (scripts/plot_datasheet.py, needs matplotlib). |
| `make test-ctrl` | The controller's self-checking testbench in Icarus, around the real-number model. |
| `make test-ctrl-checks` | Tests of that testbench's own checks, with planted controller bugs applied to copies. |

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. `signoff run signoff/cupcal.toml` runs every bench at the corners and holds each figure to the specification. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything failing is on signoff/pending. |
| ngspice 45 | Transistor-level simulation, with XSPICE d_cosim running the controller in Icarus |
| xschem | Leaf cell schematics, netlisted into build/xschem |
| Icarus Verilog | Controller RTL with the real-number model (model/cupcal_model.sv): its testbench, the trim search and the linearity bench |
| Yosys | Synthesis check of the controller (read_slang) |
| OpenROAD-flow-scripts | Place and route of the controller on sky130hd and its timing at the slow and fast corners (flow/, scripts/flow.py) |
| Magic, netgen, KLayout | The DAC's layout script, and the DRC, LVS and extraction that signoff runs on it |
| Python 3 with pytest and numpy | Bench scripts, waveform measurements and their tests |
| SKY130A PDK | Device models and standard cells under `$PDK_ROOT` |

`.ci/run` installs the Debian and Python packages that the project uses and
checks that the tools above are on the path, then calls `make test`.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | Faults found in the plan, their fixes and the tests that cover them |
| doc/datasheet.rst | Pins, operating conditions, timing, electrical characteristics and curves |
| doc/design_notes.rst | Block design, bench results and the design failures met, with cause and fix |
| signoff/pending | Every row and part not met or not built yet, with the reason |
