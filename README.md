# cupcal

cupcal is a 10-bit, 200 kS/s single-ended SAR ADC for the SKY130 process. It
digitises a 16-channel multiplexed biopotential front end on a wearable sensor
chip. The input spans 0 to 1.2 V against a 1.2 V reference from the bench, so
one LSB is 1.17 mV, and the supply is 1.71 to 1.89 V from -20 to 85 C.

The converter samples the input on the bottom plates of a binary MIM capacitor
DAC (cap_mim_m3_1) while the shared top plate is held at vref. The five most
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
             |                        |   trims | ref = vref       outn + SR     |       |
          en, d[9:0], dd        [trimsw x35]    +-----------+       +---------+       |
                                     |   ibias from [bias]                              |
                                 trim[34:0]                                             |
clk, rst_n -------------------------> [cupcal_ctrl]  <----------------------------------+
                                           |
                                 dout[9:0], valid, cal_done, track
```

## Results

The figures below come from the full `signoff run signoff/cupcal.toml` that
`.ci/run` made in a fresh clone at commit df3d938 (1589 s for the whole of CI
on 8 cores). The whole-converter, frame, settle and trim figures are simulated
with the DAC extracted from its layout and every other cell from its schematic
(xschem netlists with junction areas and estimated wire loads). The trim rows
hold 30 mismatch samples at each corner. Limits are the specification's, and
the last rows are the project's own.

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| convert_typical, worst \|code - ideal\| (1 LSB) | 0 | | | met |
| convert_corners, worst \|code - ideal\| (1 LSB) | 0 | 0 | 0 | met |
| msb_error after calibration, worst sample (0.25 LSB) | 0.150 | 0.191 | 0.217 | met |
| msb_error_before_trim, worst sample (reported) | 1.37 | 3.58 | 0.94 | stretch |
| trim_range, least sample (3 LSB) | 5.77 | 6.85 | 5.90 | met |
| trim_step, worst sample (0.25 LSB) | 0.143 | 0.153 | 0.133 | met |
| supply_current, analog core, buffers and controller netlist (80 uA) | 42.97 | | | met |
| model_agreement, worst \|model - transistor code\| (1 LSB) | 0 | 0 | 0 | met |
| dnl, model, worst of 10 samples (0.6 LSB) | 0.234 | | | met |
| inl, model, worst of 10 samples (1 LSB) | 0.199 | | | met |
| sndr at 99.85 kHz, model, least of 10 samples (58 dB) | 61.34 | | | met |
| sfdr at 99.85 kHz, model, least of 10 samples (70 dB) | 80.3 | | | stretch, met |
| logic_bench failures, logic_reset unknown outputs (0, 0) | 0, 0 | | | met |
| flow_route, slack_slow, slack_fast (0, 0 ns, 0 ns) | 0, 0.665, 0.143 | | | met |
| track_step, code against the held value (1 LSB) | 0 | 0 | 0 | met |
| settle_residue at 55 % duty (0.1 LSB) | 0.045 | 0.054 | 0.036 | met |
| calibration_noise, the noise the search sees, estimate from .noise (60 uV) | 51.2 | 52.8 | 56.7 | met |
| device_peak (1.95 V) | 1.856 | 1.837 | 1.948 | met |
| plate_min (-0.3 V) | -0.056 | -0.094 | -0.046 | met |
| trimmed_plate_min (-0.06 V) | -0.020 | -0.027 | -0.022 | met |

The converter bench converts 51.5, 358.5, 665.5 and 972.5 LSB after calibration
and read 51, 358, 665 and 972 at every corner. The analog core draws 37.5 uA at
tt (31.9 uA at ss_cold, 45.9 uA at ff_hot) averaged over the four conversions.
At tt the bench adds the kit buffers (0.17 uA) and the controller's
synthesised netlist over one frame (5.34 uA) into idd_ua, 42.97 uA. The
converter bench took 627, 431 and 450 CPU seconds at tt, ss_cold and ff_hot
(the one at tt with the controller's netlist) and the trim bench 10.7 to
23.7 s a sample in that run, with the machine fully loaded. device_peak at
ff_hot is within 2 mV of its row: fast inverter outputs overshoot vdd by 40 to
58 mV there (see doc/design_notes.rst). `signoff run signoff/cdac.toml` holds the drawn DAC to
zero DRC errors, an LVS match and its trim step, with a planted missing via
that LVS catches. The planted trim fault, a trim array wired in reverse bit
order, fails trim_step. Both configurations end SIGNOFF PASS in that run.
signoff/pending lists what is still open beyond the specification's rows (the
plan's MSB design target, the latch's internal device voltages and two
shortcomings of the model), with its reason.

The linearity rows run at tt, where the specification's rows place them, with
ten mismatch samples; their figures are the model's, on parameters that the
bench takes from block simulations of the same corner and sample. The planted
faults (C7's trim array reversed, C3 a unit short, a search without its
exchanged pass) fail trim_step, dnl and logic_bench. doc/datasheet.rst gathers
the figures with their conditions.

Recorded runs (make targets, not in CI; results and commits in
doc/design_notes.rst): the converter at three mismatch seeds with 0.5, 100.5
and 1023.5 LSB, the saturating MSB trial at ss_cold, 55 % clock duty at
ss_cold and a power-up with vdd ramping over 20 us all read every code
exactly; the power-up's trim words equal the DC run's. At the crossing of ff,
85 C, 1.71 V and low res and cap the converter reads every code and its worst
device of the row's cells is 1.906 V. The StrongARM's internal nodes, outside
that row, rise above vdd at each fire and reset (listed in signoff/pending). A
99.9 kHz full-scale sine over 64 conversions on transistors at tt reads within
1 LSB of the model (make converter-sine), and the model keeps its linearity
from -20 to 85 C on the words of a calibration at 27 C (make
model-temperature).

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
