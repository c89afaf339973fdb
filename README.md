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
 vinp ───────────[ S ]──────┬── topp ──[ C ]──◄── dacp[8:0] ───────────────────────┐
                            │                                                      │
                            └──►[ comparator ]──► compn ──►[ inv_1 ]──► comp ──►[ sar_logic ]──► data[9:0], valid
                            ┌──►[            ]──► compp ──►[ inv_1 ]  load       (SystemVerilog)
                            │                                                      │
 vinn ───────────[ S ]──────┴── topn ──[ C ]──◄── dacn[8:0] ───────────────────────┘
                   ▲   ▲                                                                 ▲
                 phis phisb       phic                                                   │ clkl
 clk ──►[ clock_phases ]─────────────────────────────────────────────────────────────────┘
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

`.ci/run` on a clean clone of commit `f23a522`, with an empty HOME, exited 0 in
41 min 40 s on this machine (8 cores, nothing else running). Both configurations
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
| sampler SFDR | at least 66 dB | 90.9 dB | ss_n40C_1v71 | extracted switch |
| switch gate-oxide peak, every device, input at 1.00 V common mode, at 1.71 V and 1.89 V | at most 1.95 V | 1.917 V | ss_n40C_1v71 at 1.89 V, -40 C | extracted switch |
| drain-to-source peak, every switch and DAC device (project rows), input at 1.00 V and at 0.80 V | at most 1.95 V | 1.914 V and 1.915 V | ff_85C_1v89, -40 C | extracted switch, schematic DAC |
| comparator decision for 0.2 mV over the common-mode range (project rows) | at most 30 ns | 20.79 ns | ss_n40C_1v71, 85 C, 0.80 V | schematic comparator |
| converter code error | at most 1 LSB | 0.609 LSB | ff_85C_1v89 | extracted switch, schematic DAC and comparator |
| MSB transition DNL (project rows) | at most 0.5 LSB | 0.166 LSB | tt_27C_1v80, mismatch sample 5 | same |
| MSB transition at 0.80 V common mode, DNL and history (project rows) | at most 0.5 LSB, 0 | 0.024 LSB, 0 | ss_n40C_1v71 | same |
| converter codes at tenfold tighter tolerance (project row) | 0 LSB of change | 0 LSB | tt_27C_1v80, all eight parts | same |
| analog plus reference power | at most 150 uW | 27.9 uW | tt_27C_1v80 | same |
| model SNDR, 100 draws | at least 57 dB | 59.77 dB | tt_27C_1v80 | model |
| model DNL, INL | at most 0.5, 1 LSB | 0.289, 0.210 LSB | ss_n40C_1v71 | model |
| model SFDR (stretch) | at least 72 dB | 69.28 dB, missed | ss_n40C_1v71 | model |
| model against transistor codes | at most 1 LSB | 1 LSB | every corner | model and transistors |
| logic bench, reset test | 0 | 0 failures, 0 unknowns | | RTL and gate netlist |
| flow: violations, setup, hold | 0, at least 0 ns | 0, 0.436 ns, 0.279 ns | slow and fast Liberty | routed logic |

The datasheet states an input common-mode range of 0.80 V to 1.00 V, half of any
supply from 1.71 V to 1.89 V with 0.1 V for the driver. The comparator makes the
MSB decision at the input's own common mode, and its earlier standard-threshold
pair starved its tail below about 0.85 V at the slow corner, so that the logic
took the previous conversion's last decision as the MSB. Its pair is now a
low-threshold 24/0.5 um pair. Over the range, at -40 C and 85 C on every corner,
it decides 0.2 mV within 20.8 ns and 2 uV within 23.1 ns, against the 30 ns that
the logic leaves, and it still decides 0.2 mV at 0.75 V within 23.3 ns. The MSB
search at 0.80 V on the slow corner converts every level near the threshold
after a code ending in 1 and after one ending in 0, and reads the same code
after both. The stress bench drives the top of the range, 1.00 V, where the
gate-discharge clamp's gate to source peaks highest, and a project row drives the
bottom, where the hold device's drain-to-source voltage peaks.

The stress rows run at both ends of the supply range and of the temperature range
at every corner. The highest oxide voltage, 1.917 V at ss_n40C_1v71 with 1.89 V and
-40 C, falls at the start of tracking (`xpass_kick`, gate to drain). At the
sampling edge the clamp's gate to source peaks at 1.901 V, at ss_n40C_1v71 with
1.71 V. It follows the boost, which grows with the supply and with the MIM's high
corner, while the gate waits for the bottom plate's reset, so the cascode of the
gate discharge is 4 um and draws the gate down in that time (Design failures,
Clamp over 1.95 V at the top of the supply). The wider cascode cost 1.0 dB of
sampler SFDR at ss_n40C_1v71, 5.6 dB at tt_27C_1v80 and 3.9 dB at ff_85C_1v89
(90.9, 96.0 and 96.6 dB against the 66 dB row). The feedthrough drift moved by
less than 1 uV rms and the kT/C not at all.

The low-threshold pair costs kick, a little power and some offset shift. The
comparator's common-mode kick on the top plates is about 2.3 times the earlier
comparator's and returns at reset. The analog plus reference power at
tt_27C_1v80 rose from 27.15 uW to 27.94 uW, and from 37.17 uW to 37.86 uW at
ff_85C_1v89. The offset shift between 0.9 V and 1.35 V over the model bench's 30
mismatched comparators has a sigma of 0.103 mV at tt_27C_1v80 and 0.124 mV at
ss_n40C_1v71 (0.068 mV before), within the plan's 0.15 mV, and the model's DNL
rose from 0.235 to 0.289 LSB at its worst corner. The comparator's `.noise`
estimate fell from 0.190 mV to 0.124 mV rms at ff_85C_1v89. The records, with the
candidates that were run against the budget, are in `doc/crossings.rst` (Input
common-mode range) and in Design failures (MSB decided too late below 0.85 V
common mode).

Each of the model's 100 draws carries its own capacitor mismatch and one of 30
transistor comparators measured at the corner under the PDK's mismatch models,
with its offset interpolated at each decision's common mode between 0.80 V and
1.45 V (`doc/model.rst`, Comparator mismatch). The model's noise comes from kT/C
and a `.noise` estimate of the comparator, since ngspice's devices are silent in
transient; the transistor-level codes and spectra carry no device noise. The
model SFDR stretch row is missed (Design failures, Model SFDR with a quieter
comparator). `signoff/pending` lists the plan's budgets that are not met (input
feedthrough, kT/C at ff, the oxide margin) and the CI time, each with its figure.
None of them is a row of the specification.

The drawn switch, from the same run of `signoff/bootstrap_switch.toml`:

| check | result |
|---|---|
| DRC, KLayout's deck and Magic's full rules | no errors |
| LVS, Magic and netgen | match |
| cell | 36.55 um by 14.92 um, 545.3 um2 |
| extracted wiring and well capacitance | 92.8 fF |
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
bit 7 by the DAC's generator (caught by the model DNL row, 1.099 to 1.175 LSB) and
the logic's last DAC step dropped (caught by the logic bench). The crossings of the
supply, temperature and passive ranges are recorded in `doc/crossings.rst` on
commit `f23a522`, the commit of this run. 30 mismatch samples of the comparator
are recorded there on commit `ec6c200`, whose comparator is this run's, and 30
mismatch samples of the converter on commit `bdcd69c`, with the earlier
comparator and switch.

### Run times

Wall times of that CI run, one ngspice thread a run, eight runs at a time, read
from the first and last files of each run folder:

| bench | one run |
|---|---|
| sampler (137 us, KLU), each corner and sample | 2.8 to 3.4 min |
| stress (6.2 us, extracted switch), at 1.71 V and 1.89 V, at 1.00 V and at 0.80 V | 0.6 to 1.2 min (2.1 to 2.5 min with the half-step repeat) |
| converter (17.25 us, logic in d_cosim, reltol 1e-4, `xtrtol` 5, KLU) | 5.0 to 6.0 min |
| agreement (parameters, then its own converter transient) | 6.6 to 6.9 min |
| model (parameters, 30 mismatched comparators, 100 draws in Icarus) | 6.5 to 6.9 min |
| transition (about 21 conversions), tt_27C_1v80 and five samples | 6.8 to 7.9 min |
| transition with both histories (26 conversions), 0.80 V at ss_n40C_1v71 | 9.6 min |
| tolerance (one eighth of the record at reltol 1e-4 and again at 1e-5), eight parts | 3.9 to 5.0 min |
| comparator (six runs, -40 C and 85 C), clock_phases, cdac_step | 0.9 to 1.1, 0.4 to 0.5, 0.2 min |
| logic (RTL and gate netlist), flow (stock OpenROAD flow and OpenSTA) | 0.5, 1.5 min |
| spec group of `signoff/hoysar.toml` (246 CPU-minutes) | 32 min 38 s |
| faults of `signoff/hoysar.toml` | 8 min 22 s |
| `signoff/bootstrap_switch.toml`, beside the faults | ended before them |
| whole `.ci/run` | 41 min 40 s |

The locked rows' runs start first and end at 18.9 minutes; the seven transition
runs and the tolerance check's eight parts follow. The fault tail is the model
bench rerun at three corners with the DAC's planted fault. `doc/crossings.rst`
(Run time of the converter-level decks) has the profile of each deck.

The stress rows at both ends of the supply range added six stress runs to this
configuration (about 5 CPU-minutes) and six to the switch's, which runs beside the
faults. The rest of the rise from the 29 min 37 s of the CI run on `3611406` came
from the machine: the run times in the table are 1.1 to 1.6 times those of that
run, and the sampler run at tt_27C_1v80 of commit `72f59fb`, which has the earlier
switch, took 3.2 min when it was rerun after this CI run beside the same run of
`f23a522` (3.1 min), against 2.3 to 2.6 min in the run on `3611406`. The CI time
is therefore over the 30-minute ceiling, and the plan's budget of 160 CPU-minutes
of benches and a 5-minute fault tail, about 20 minutes in all, is missed
(`ci_time` in `signoff/pending`). The next pieces of work have no allowance: each
must pay for its runs before it lands. Their costs at the run times of `3611406`,
for planning:

| later work | what it adds to CI |
|---|---|
| sampling edge independent of the input | three sampler runs at 1 kΩ a side at the top of the common-mode range (about 8 CPU-minutes) and a planted fault of three more |
| comparator and clock phases drawn | two small configurations beside the faults, and slower converter-level decks in proportion to their extracted devices |
| DAC drawn | its own configuration, its extraction in the main one and in its planted fault, and slower converter-level decks |

The cheapest room is in the model bench, which both ends the locked runs and makes
the whole fault tail: its 100 draws in Icarus take about 2.4 minutes a run and its
30 mismatched comparators 2.5 minutes.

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
makes the stress runs at ss_n40C_1v71 and the sampler run at typical that they come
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
