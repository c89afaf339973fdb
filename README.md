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
| `comparator` | `circuit/comparator.sp` | StrongARM latch with a low-threshold NMOS pair that decides at an input common mode down to 0.80 V, its tail stopped once decided, with an SR output latch |
| `clock_phases` | `circuit/clock_phases.sp` | clock buffer, sampling phases and comparator clock with non-overlap, DAC hold phase |
| `hoysar` | `circuit/hoysar.sp` | analog top level |
| `sar_logic` | `rtl/sar_logic.sv` | conversion sequence, 16 clock cycles a conversion |

## Ports and operating conditions

The pins, operating conditions, absolute ratings, conversion timing, reset and
output coding are in the datasheet, `doc/datasheet.rst`.

## Results

`.ci/run` on a clean clone of commit `e83bbff`, with an empty HOME, exited 0 in
29 min 45 s on this machine (8 cores, nothing else running). Both configurations
ended SIGNOFF PASS, which is the sign-off tool's verdict and the only one that
means signed off:

| configuration | verdict | what it judged |
|---|---|---|
| `signoff/bootstrap_switch.toml` | SIGNOFF PASS | the drawn switch alone: DRC, LVS, extraction, its stress row, two planted faults |
| `signoff/hoysar.toml` | SIGNOFF PASS | every row at every corner and mismatch sample, two planted faults |

Every row of the specification is met. The table of each row at each corner, with
its limit and source, is the datasheet's electrical table (`doc/datasheet.rst`,
generated into `doc/electrical.rst` from that run). The worst figures are:

| row | limit | worst | where | source |
|---|---|---|---|---|
| sampler SFDR | at least 66 dB | 92.1 dB | ss_n40C_1v71 | extracted switch |
| switch gate-oxide peak, every device | at most 1.95 V | 1.914 V | ff_85C_1v89, -40 C | extracted switch |
| drain-to-source peak, every switch and DAC device (project row) | at most 1.95 V | 1.914 V | ff_85C_1v89, -40 C | extracted switch, schematic DAC |
| converter code error | at most 1 LSB | 0.678 LSB | tt_27C_1v80, mismatch sample 5 | extracted switch, schematic DAC and comparator |
| MSB transition DNL (project row) | at most 0.5 LSB | 0.119 LSB | tt_27C_1v80, mismatch samples 1 and 5 | same |
| converter codes at tenfold tighter tolerance (project row) | 0 LSB of change | 0 LSB | tt_27C_1v80, all eight parts | same |
| analog plus reference power | at most 150 uW | 27.1 uW | tt_27C_1v80 | same |
| model SNDR, 100 draws | at least 57 dB | 59.78 dB | ff_85C_1v89 | model |
| model DNL, INL | at most 0.5, 1 LSB | 0.235, 0.180 LSB | ff_85C_1v89 | model |
| model SFDR (stretch) | at least 72 dB | 70.34 dB, missed | ss_n40C_1v71 | model |
| model against transistor codes | at most 1 LSB | 1 LSB (0 at ff_85C_1v89) | every corner | model and transistors |
| logic bench, reset test | 0 | 0 failures, 0 unknowns | | RTL and gate netlist |
| flow: violations, setup, hold | 0, at least 0 ns | 0, 0.436 ns, 0.279 ns | slow and fast Liberty | routed logic |

Against the previous CI run, on `b210157`, every row's figure is the same but two:
the power reads 27.15 uW instead of 27.14 uW, and the MSB transition, whose search
now takes fewer conversions (`doc/crossings.rst`, Transition search with fewer
conversions), reads 0.119 LSB instead of 0.125 LSB.

Each of the model's 100 draws carries its own capacitor mismatch and one of 30
transistor comparators measured at the corner under the PDK's mismatch models,
with its offset interpolated at each decision's common mode (`doc/model.rst`,
Comparator mismatch). Their offset shift between 0.9 V and 1.35 V has a sigma of
0.068 mV at tt_27C_1v80. The model's noise comes from kT/C and a `.noise` estimate
of the comparator (at most 0.190 mV rms, at ff_85C_1v89), since ngspice's devices
are silent in transient; the transistor-level codes and spectra carry no device
noise. The model SFDR stretch row is missed: the quieter comparator dithers the
quantization less (Design failures, Model SFDR with a quieter comparator).
`signoff/pending` lists the plan's budgets that are not met (input feedthrough,
kT/C at ff, the oxide margin) and the CI time, each with its figure. None of them
is a row of the specification.

The comparator was resized so that its offset does not move with common mode: the
latch NMOS are 2/0.5 um, the input pair 12/0.5 um near weak inversion, and the tail
stops once the latch has decided. Over 30 fixed-seed mismatch samples its offset
shift has a sigma of 0.084 mV (0.511 mV before) and the MSB transition on the
transistors stays within 0.119 LSB in the five samples of CI. It costs power: the
analog plus reference power at tt_27C_1v80 rose from 20.6 uW to 27.1 uW, and to
37.2 uW at ff_85C_1v89. The records are in `doc/crossings.rst`.

The drawn switch, from the same run of `signoff/bootstrap_switch.toml`:

| check | result |
|---|---|
| DRC, KLayout's deck and Magic's full rules | no errors |
| LVS, Magic and netgen | match |
| cell | 36.55 um by 14.92 um, 545.3 um2 |
| extracted wiring and well capacitance | 92.4 fF |
| planted faults (no deep n-well under the main switch; cascode gate on the boosted node) | both caught, by LVS and by the stress row |

![Drawn sampling switch](doc/bootstrap_switch_layout.png)

The layout is drawn by `layout/bootstrap_switch.py` (`make layout`) and plotted
from the built GDS by `layout/plot.py` (`make layout-plot`). Inputs enter on the
left and the output leaves on the right, so the converter's two switches are
mirrored copies. The main switch, the two NMOS of the bottom plate and the kick,
and the clamp of the gate discharge sit in isolated p-wells on one deep n-well
with its ring on VDDA. The isolated wells' junctions are simulated as their
extracted overlap capacitance, without their leakage.

The planted faults of `signoff/hoysar.toml` are one unit capacitor left out of
bit 7 by the DAC's generator (caught by the model DNL row, 1.142 LSB at tt_27C_1v80) and the
logic's last DAC step dropped (caught by the logic bench). The crossings of the
supply, temperature and passive ranges are recorded in `doc/crossings.rst` on
earlier commits; 30 mismatch samples of the resized comparator and the converter
are recorded there on commit `bdcd69c`, whose circuits are those of this run.

### Run times

Wall times of that CI run, one ngspice thread a run, eight runs at a time, read
from the first and last files of each run folder:

| bench | one run |
|---|---|
| sampler (137 us, KLU), each corner and sample | 2.4 to 2.6 min |
| stress (6.2 us, extracted switch) | 0.5 to 0.7 min (1.5 to 1.7 min with the half-step repeat) |
| converter (17.25 us, logic in d_cosim, reltol 1e-4, `xtrtol` 5, KLU) | 4.4 to 5.0 min |
| agreement (parameters, then its own converter transient) | 5.8 to 6.2 min |
| model (parameters, 30 mismatched comparators, 100 draws in Icarus) | 6.0 to 6.3 min |
| transition (about 21 conversions), tt_27C_1v80 and five samples | 5.3 to 6.0 min |
| tolerance (one eighth of the record at reltol 1e-4 and again at 1e-5), eight parts | 3.3 to 3.5 min |
| comparator, clock_phases, cdac_step | 0.5, 0.4, 0.15 min |
| logic (RTL and gate netlist), flow (stock OpenROAD flow and OpenSTA) | 0.4, 1.3 min |
| spec group of `signoff/hoysar.toml` (174 CPU-minutes) | 22 min 54 s |
| faults of `signoff/hoysar.toml` | 6 min 21 s |
| `signoff/bootstrap_switch.toml`, beside the faults | ended before them |
| whole `.ci/run` | 29 min 45 s |

The locked rows' runs start first and end at 15.9 minutes; the six transition runs
and the tolerance check's eight parts follow. The fault tail is the model bench
rerun at three corners with the DAC's planted fault. `doc/crossings.rst` (Run time
of the converter-level decks) has the profile of each deck and of this run.

The run meets the 30-minute ceiling by 15 s, but a repeat on a clean clone of
`f127860`, which changes only documents, took 31 min 7 s: every run was about 5%
slower (183 CPU-minutes), and every figure was the same; a third, on `876797c`,
also documents only, took 29 min 0 s. The CI time therefore
sits at the ceiling with no margin, and the plan's budget of 160 CPU-minutes of
benches and a 5-minute fault tail, about 20 minutes in all, is missed (`ci_time`
in `signoff/pending`). The next pieces of work therefore have no
allowance: each must pay for its runs before it lands. Their costs at today's run
times, for planning:

| later work | what it adds to CI |
|---|---|
| comparator over its input common-mode range | comparator runs at two temperatures (about 3 CPU-minutes) and one transition run at the low end at ss_n40C_1v71 (about 6 minutes, on the critical path) |
| sampling edge independent of the input | three sampler runs at 1 kΩ a side (about 8 CPU-minutes) and a planted fault of three more |
| comparator and clock phases drawn | two small configurations beside the faults, and slower converter-level decks in proportion to their extracted devices |
| DAC drawn | its own configuration, its extraction in the main one and in its planted fault, and slower converter-level decks |

The cheapest room is in the model bench, which both ends the locked runs and makes
the whole fault tail: its 100 draws in Icarus take 2.4 minutes a run and its 30
mismatched comparators 2.6 minutes.

## Running

You need the machine's sign-off command `signoff`, which this project uses as its
sign-off tool and does not contain, along with ngspice 45, Verilator, Icarus Verilog,
Yosys with its built-in `read_slang`, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and Python 3.

Run the converter at typical and print its codes (builds the logic and installs the
Python packages first). It prints each code as the conversion ends, about every
20 seconds, then the code error table, in about 5 minutes:

```
make converter
```

`make tolerance` runs the converter's tolerance check, its record in eight parts
at two tolerances (about 8 minutes on four cores).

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
and in the model at that corner (`doc/model.rst`, about 6 minutes each).
`make transition` finds the levels on either side of codes 511 and 512 on the
transistors, from below and from above (about 6 minutes); the model bench prints the
model's levels at the same corner.

`make logic` runs the logic's self-checking bench and reset test around the model,
and `make flow` takes the logic through the stock OpenROAD flow and times it
(`doc/logic.rst`).

Two longer records are kept outside CI: `make crossings` runs the short benches and
the converter at the crossings of the supply, temperature and passive ranges
(about 12 minutes with `JOBS=4`), and `make mismatch` runs 30 fixed-seed mismatch samples of the
comparator and the converter (about 46 minutes with `JOBS=8` before the converter
decks were made faster, with the tolerance check, which it no longer runs).
`doc/crossings.rst` holds their figures.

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
