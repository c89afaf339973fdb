# Hoysar

Hoysar is a 10-bit, 1 MS/s differential successive-approximation ADC, delivered as
hard IP for SKY130 with 1.8 V devices and sky130_fd_sc_hd logic. It is meant for
battery products that sit at the top of a 1.8 V rail for years. Its input is a
pair of bootstrapped sampling switches that keep every gate oxide, and every
drain-to-source voltage, within 1.95 V on every edge, in front of a top-plate-sampled binary capacitor DAC, a StrongARM
comparator and synthesisable SAR logic.

## Block diagram

```
            bootstrap_switch        cdac (512 units, Catt)
 vinp ───────────[ S ]──────┬── topp ──[ C ]──◄── dacp[8:0] ─┐
                            │                                │
                            └──►[ comparator ]──► compp ──►[ sar_logic ]──► data[9:0], valid
                            ┌──►[            ]──► compn      (SystemVerilog)
                            │                                │
 vinn ───────────[ S ]──────┴── topn ──[ C ]──◄── dacn[8:0] ─┘
                   ▲   ▲                                  ▲
                 phis phisb       phic                    │ clkl
 clk ──►[ clock_phases ]──────────────────────────────────┘
 sample, conv (from sar_logic) ──►
```

| block | file | function |
|---|---|---|
| `bootstrap_switch` | `circuit/bootstrap_switch.sp`, drawn by `layout/bootstrap_switch.py` | bootstrapped switch with its MIM boost capacitor, isolated p-wells on deep n-well |
| `cdac` | `circuit/cdac.sp` (typed out by `circuit/gen_cdac.py`) | 512 cap_mim_m3_1 units a side, attenuation capacitor, lvt pull-ups to VREF, weak and strong pull-downs |
| `comparator` | `circuit/comparator.sp` | NMOS-input StrongARM latch, its pair near weak inversion and its tail stopped once decided, with an SR output latch |
| `clock_phases` | `circuit/clock_phases.sp` | clock buffer, sampling phases and comparator clock with non-overlap, DAC hold phase |
| `hoysar` | `circuit/hoysar.sp` | analog top level |
| `sar_logic` | `rtl/sar_logic.sv` | conversion sequence, 16 clock cycles a conversion |

## Ports and operating conditions

The pins, operating conditions, absolute ratings, conversion timing, reset and
output coding are in the datasheet, `doc/datasheet.rst`.

## Results

`.ci/run` on a clean clone of commit `eaa95c5`, with an empty HOME, exited 0 in
21 min 13 s on this machine (8 cores, nothing else running). Both configurations
ended SIGNOFF PASS, which is the sign-off tool's verdict and the only one that
means signed off:

| configuration | verdict | what it judged |
|---|---|---|
| `signoff/bootstrap_switch.toml` | SIGNOFF PASS | the drawn switch alone: DRC, LVS, extraction, its stress row, two planted faults |
| `signoff/hoysar.toml` | SIGNOFF PASS | all 24 rows at every corner and mismatch sample, two planted faults |

Every row of the specification is met. The table of each row at each corner, with
its limit and source, is the datasheet's electrical table (`doc/datasheet.rst`,
generated into `doc/electrical.rst` from that run). The worst figures are:

| row | limit | worst | where | source |
|---|---|---|---|---|
| sampler SFDR | at least 66 dB | 107.9 dB | ss_n40C_1v71 | extracted switch |
| switch gate-oxide peak, every device | at most 1.95 V | 1.917 V | ff_85C_1v89, -40 C | extracted switch |
| converter code error | at most 1 LSB | 0.465 LSB | ss_n40C_1v71 | extracted switch, schematic DAC and comparator |
| analog plus reference power | at most 150 uW | 20.6 uW | tt_27C_1v80 | same |
| model SNDR, 100 draws | at least 57 dB | 58.59 dB | ff_85C_1v89 | model |
| model DNL, INL | at most 0.5, 1 LSB | 0.151, 0.185 LSB | ff_85C_1v89 | model |
| model SFDR (stretch) | at least 72 dB | 73.17 dB | tt_27C_1v80 | model |
| model against transistor codes | at most 1 LSB | 0 LSB | every corner | model and transistors |
| logic bench, reset test | 0 | 0 failures, 0 unknowns | | RTL and gate netlist |
| flow: violations, setup, hold | 0, at least 0 ns | 0, 0.436 ns, 0.279 ns | slow and fast Liberty | routed logic |

The model's noise comes from kT/C and a `.noise` estimate of the comparator,
since ngspice's devices are silent in transient; the transistor-level codes and
spectra carry no device noise. `signoff/pending` lists the plan's budgets that
are not met (input feedthrough, kT/C at ff, the oxide margin), each with its
figure. None of them is a row of the specification.

The drawn switch, from the same run of `signoff/bootstrap_switch.toml`:

| check | result |
|---|---|
| DRC, KLayout's deck and Magic's full rules | no errors |
| LVS, Magic and netgen | match |
| cell | 33.17 um by 14.92 um, 494.9 um2 |
| extracted wiring and well capacitance | 85.0 fF |
| planted faults (no deep n-well under the main switch; cascode gate on the boosted node) | both caught, by LVS and by the stress row |

![Drawn sampling switch](doc/bootstrap_switch_layout.png)

The layout is drawn by `layout/bootstrap_switch.py` (`make layout`) and plotted
from the built GDS by `layout/plot.py` (`make layout-plot`). Inputs enter on the
left and the output leaves on the right, so the converter's two switches are
mirrored copies. The main switch, and the two NMOS of the bottom plate and the
kick, sit in isolated p-wells on one deep n-well with its ring on VDDA. The
isolated wells' junctions are simulated as their extracted overlap capacitance,
without their leakage.

The planted faults of `signoff/hoysar.toml` are one unit capacitor left out of
bit 7 by the DAC's generator (caught by the model DNL row, 1.156 LSB at
ff_85C_1v89) and the logic's last DAC step dropped (caught by the logic bench).
The crossings of the supply, temperature and passive ranges and 30 mismatch
samples of the comparator and converter are recorded in `doc/crossings.rst`, on
earlier commits with the same analog circuits and the logic before its
restructuring for timing (the same cycle sequence).

### Run times

Wall times of that CI run, one ngspice thread a run:

| bench | one run |
|---|---|
| sampler (137 us), tt_27C_1v80 | 3 min 6 s |
| converter (17.25 us, logic in d_cosim), tt_27C_1v80 | 4 min 9 s |
| agreement (parameters, then its own converter transient), tt_27C_1v80 | 6 min 1 s |
| model (parameters, then 100 draws in Icarus), ff_85C_1v89 | 3 min 16 s (longer since `e65eac5`, see below) |
| stress (6.2 us, extracted switch), ff_85C_1v89 | 37 s |
| comparator, tt_27C_1v80 | 32 s |
| clock_phases, tt_27C_1v80 | 29 s |
| cdac_step, tt_27C_1v80 | 11 s |
| logic (RTL and gate netlist) | 23 s |
| flow (stock OpenROAD flow and OpenSTA) | 1 min 35 s |
| spec group of `signoff/hoysar.toml` | 16 min |
| faults of `signoff/hoysar.toml` | 2 min 53 s |
| whole `.ci/run` | 21 min 13 s |

Since commit `e65eac5` the model bench adds 30 runs of its comparator mismatch
deck (88 to 109 s). Four `signoff sim` runs of it, on one ngspice thread with
other runs sharing the machine, took 3 min 42 s and 5 min 8 s at tt_27C_1v80
and 4 min 6 s and 4 min 57 s at ff_85C_1v89.

### MSB transition and simulation tolerance

The rows `converter_convergence`, `msb_dnl` and `msb_dnl_mismatch` came after that
CI run, and the times above are from before the converter and agreement decks moved
from ngspice's default tolerance (reltol 1e-3) to reltol 1e-4. No whole CI run has
been made since. Single `signoff sim` runs on a shared machine (one ngspice thread a
run, three other designers' runs beside them, schematic DAC and comparator,
extracted switch, work tree on commits `c1c9816` to `5c19f9c`) gave:

| figure at tt_27C_1v80 | reltol 1e-3 | reltol 1e-4 | reltol 1e-5 |
|---|---|---|---|
| converter's 16 codes | 93 to 930 | the same | the same |
| `converter_convergence` (largest code change, 1e-4 to 1e-5) | | 0 LSB | |
| T511, T512, T513 from below (LSB) | | -1.0156, +0.0156, +1.0156 | -1.0156, -0.0156, +1.0156 |
| widths of codes 511 and 512 from below (LSB) | | 1.0313, 1.0000 | 1.0000, 1.0313 |
| `msb_dnl_lsb` | | 0.0313 | 0.0313 |
| `msb_hysteresis_lsb` | | 0.0313 | 0 |
| model's widths of codes 511 and 512 (LSB) | | 1.0298, 1.0308 | |

The search brackets each level to 1/32 LSB, and the tenfold tighter run moved no
level by more than one bracket, so reltol 1e-4 resolves the bench's 0.05 LSB. In
mismatch sample 2 below, reltol 1e-5 gave exactly the levels of 1e-4 (20.6 min of
search against 9.0 min). The
converter's tenfold tighter run also changed no code at ss_n40C_1v71, where its
code error is largest (0.465 LSB at both tolerances). At reltol 1e-4 the converter's
code error in the five mismatch samples at tt_27C_1v80 is 0.251, 0.251, 0.679, 0.251
and 0.251 LSB, and the agreement bench's largest code difference is 0 LSB at all
three corners (5 min 42 s at ff_85C_1v89, 7 min 22 s at ss_n40C_1v71).

On the present comparator the MSB transition misses the 0.5 LSB of `msb_dnl` in
two of the five fixed-seed mismatch samples at tt_27C_1v80, with the same levels
from both approaches in every sample (`signoff sim signoff/hoysar.toml transition
--corner tt_27C_1v80 --samples 5`):

| sample | T511, T512, T513 from below (LSB) | width of 511, 512 (LSB) | `msb_dnl_lsb` | model's (other devices in a sample) |
|---|---|---|---|---|
| none, tt_27C_1v80 | -1.0156, +0.0156, +1.0156 | 1.0313, 1.0000 | 0.0313 | 0.0308 |
| none, ss_n40C_1v71 | -0.9844, -0.0156, +0.9844 | 0.9688, 1.0000 | 0.0312 | 0.0260 |
| none, ff_85C_1v89 | -1.0156, -0.0156, +1.0156 | 1.0000, 1.0313 | 0.0313 | 0.0326 |
| 1 | -3.4531, -2.1094, -1.6406 | 1.3438, 0.4687 | 0.5313 | 0.2079 |
| 2 | +2.5781, +2.8594, +4.4531 | 0.2813, 1.5938 | 0.7187 | 0.1101 |
| 3 | -0.3281, +0.2969, +1.6719 | 0.6250, 1.3750 | 0.3750 | 0.4371 |
| 4 | +1.3906, +2.7656, +3.4531 | 1.3750, 0.6875 | 0.3750 | 0.2284 |
| 5 | -0.6719, +0.3281, +1.5156 | 1.0000, 1.1875 | 0.1875 | 0.4203 |

At ngspice's default tolerance the same search reads 0.9375 LSB in samples 1 and 2,
with 0.125 and 0.156 LSB between the approaches, which is why the decks run at
reltol 1e-4 (Design failures, Transition levels at the default tolerance).

In a mismatch sample the model's parameter decks hold other devices than the
transition deck, drawn from the same seed (Design failures, Same sample,
different devices), so its figure there is only a figure of the same population.

| bench at tt_27C_1v80 | reltol 1e-3 | reltol 1e-4 | reltol 1e-5 |
|---|---|---|---|
| converter | 2 min 45 s | 5 min 20 s | 10 min 16 s of analysis |
| converter with `tolcheck = 1` (1e-4, then 1e-5) | | 16 min 8 s (14 min 58 s at ss_n40C_1v71) | |
| agreement | 2 min 59 s | 5 min 47 s | |
| transition (34 to 38 conversions, then the model's parameters) | | 12 min 50 s (search 9.0 to 16.5 min over seven runs) | 24 min 41 s, no model |

## Running

You need the machine's sign-off command `signoff`, which this project uses as its
sign-off tool and does not contain, along with ngspice 45, Verilator, Icarus Verilog,
Yosys with its built-in `read_slang`, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and Python 3.

Run the converter at typical and print its codes (builds the logic and installs the
Python packages first):

```
make converter
```

Run the measurement tests:

```
make test
```

`.ci/run` installs what it uses, builds everything, runs the tests and then
`signoff run` on each configuration in `signoff/`. The other benches run one at a
time with `make sampler`, `make stress`, `make cdac-step`, `make comparator` and
`make clock-phases`, at `CORNER=tt_27C_1v80` unless you set another.

`make model` measures the blocks at `CORNER` and runs the real-number model's 100
draws there, and `make agreement` converts the converter's DC levels on transistors
and in the model at that corner (`doc/model.rst`, about 4 and 6 minutes, the latter
at reltol 1e-4).
`make transition` finds the levels on either side of codes 511 and 512 on the
transistors, from below and from above, and the model's at the same corner (about
13 minutes).

`make logic` runs the logic's self-checking bench and reset test around the model,
and `make flow` takes the logic through the stock OpenROAD flow and times it
(`doc/logic.rst`).

Two longer records are kept outside CI: `make crossings` runs the short benches and
the converter at the crossings of the supply, temperature and passive ranges
(about 12 minutes with `JOBS=4`), and `make mismatch` runs 30 fixed-seed mismatch samples of the
comparator and the converter (about 46 minutes with `JOBS=4`). `doc/crossings.rst` holds their
figures.

The datasheet's plots are drawn from run folders by `make plots`. `make plot-runs`
makes the stress run at ff_85C_1v89 and the sampler run at typical that they come
from (about 6 minutes), and `MODEL_RUN=folder` adds the model's spectrum and
linearity once the model bench exists. The electrical table is written from a sign-off
run with `python3 doc/datasheet_table.py build/signoff/hoysar/spec/values.csv --run
"NAME" --pending ROW ...`, one `--pending` for each row that the run leaves open.

## Documents

- `doc/datasheet.rst`: the datasheet, for integrators, with its electrical table
  `doc/electrical.rst` (written by `doc/datasheet_table.py` from a run's values) and
  its plots (`make plots`, by `doc/plots.py`).
- `doc/design_review.rst`: the review of the plan, with the test or run for each finding.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/crossings.rst`: the crossing and mismatch runs, with the comparator's kick and offset.
- `doc/logic.rst`: the SAR logic, its bench and reset test, and its flow.
- `doc/model.rst`: the real-number model, its equations and how its parameters are measured.
