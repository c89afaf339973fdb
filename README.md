# Hoysar

Hoysar is a 10-bit, 1 MS/s differential successive-approximation ADC, delivered as
hard IP for SKY130 with 1.8 V devices and sky130_fd_sc_hd logic. It is meant for
battery products that sit at the top of a 1.8 V rail for years. Its input is a
pair of bootstrapped sampling switches that keep every gate oxide within 1.95 V on
every edge, in front of a top-plate-sampled binary capacitor DAC, a StrongARM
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
| `comparator` | `circuit/comparator.sp` | NMOS-input StrongARM latch with an SR output latch |
| `clock_phases` | `circuit/clock_phases.sp` | clock buffer, sampling phases and comparator clock with non-overlap, DAC hold phase |
| `hoysar` | `circuit/hoysar.sp` | analog top level |
| `sar_logic` | `rtl/sar_logic.sv` | conversion sequence, 16 clock cycles a conversion |

## Ports and operating conditions

The pins, operating conditions, absolute ratings, conversion timing, reset and
output coding are in the datasheet, `doc/datasheet.rst`.

## Results

Every figure below comes from a transistor-level simulation with the logic in
d_cosim. The sampling switch is simulated from its drawn and extracted layout
(Magic, capacitance only), the kit's standard cells from their extracted layouts,
and the DAC, comparator and clock phases from their schematics. None of it is
signed off as a whole: the sign-off tool is `signoff`, and only the last line
SIGNOFF PASS of `signoff run` means signed off. `signoff/bootstrap_switch.toml`,
the drawn switch judged alone, ends SIGNOFF PASS. `signoff/hoysar.toml` ends
SIGNOFF OPEN, its only failing items being the rows of the parts not built,
which `signoff/pending` lists with every unmet budget.

The rows were read from the whole `signoff run` of both configurations that
`.ci/run` made on a clean clone of commit `20d7996`, over all three corners and
the five fixed-seed mismatch samples. ngspice's devices are silent in transient,
so the sampler's spectrum and the converter's codes carry no noise. Worst is
taken over the corners, temperatures or samples named.

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| sampler SFDR | at least 66 dB | 107.9 dB | ss_n40C_1v71 (tt 113.6, ff 120.4) | extracted switch |
| sampler SFDR, 5 mismatch samples | at least 66 dB | 111.5 dB | tt_27C_1v80, sample 4 | extracted switch |
| sampler SFDR at 1.62 V (stretch) | at least 66 dB | 107.3 dB | ss_n40C_1v71 | extracted switch |
| switch gate-oxide peak, every device | at most 1.95 V | 1.917 V | ff_85C_1v89, -40 C (tt 1.827, ss 1.740) | extracted switch |
| same, on the drawn switch's own configuration | at most 1.95 V | 1.917 V | ff_85C_1v89, -40 C | extracted switch |
| oxide peak at half the maximum step, change | at most 2 mV | 0.084 mV | ff_85C_1v89, -40 C | extracted switch |
| DAC gate-oxide peak, every device | at most 1.95 V | 1.914 V | ff_85C_1v89, -40 C | extracted switch |
| lowest DAC bottom plate | at least -0.3 V | -0.105 V | ff_85C_1v89, -40 C | extracted switch |
| converter code error at typical | at most 1 LSB | 0.251 LSB | tt_27C_1v80 | extracted switch |
| converter code error | at most 1 LSB | 0.465 LSB | ss_n40C_1v71 (ff 0.464) | extracted switch |
| converter code error, 5 mismatch samples | at most 1 LSB | 0.251 LSB | every sample | extracted switch |
| analog plus reference power | at most 150 uW | 20.6 uW | tt_27C_1v80 | extracted switch |
| DAC MSB settling 25 ns after the edge | at most 0.84 mV | below 1 uV | every corner | schematic |
| gap between phis and phic | at least 1 ns | 1.71 ns | ff_85C_1v89 | schematic |
| comparator wrong decisions at 0.2 mV | 0 | 0 | every corner | schematic |
| comparator decision time at 0.2 mV | at most 31 ns | 11.3 ns | ss_n40C_1v71 (tt 7.98, ff 5.86) | schematic |
| model SNDR, DNL, INL, SFDR; model agreement | | not built | | |
| logic bench and reset test; flow violations and slack | | not built | | |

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

Other figures of the same runs:

| figure | value | bench and netlist |
|---|---|---|
| LSB | 1.674 mV (alpha times VREF 0.857 V) | converter |
| held-difference drift over the nine decision instants after the first | 222 uV rms at tt_27C_1v80, 255 uV rms at ff_85C_1v89 | sampler, extracted switch |
| gate above its tracked value in the 1 ns after sampling | -26.7 mV at most (below it at every edge) | stress, extracted switch |
| end-of-track oxide peak | 1.891 V | stress, ff_85C_1v89, extracted switch |
| DAC release dip below the input, start of tracking | 72 mV at tt_27C_1v80 (ff_85C_1v89: 74 mV) | stress, extracted switch |

The crossings of the supply, temperature and passive ranges and 30 mismatch
samples of the comparator and converter are recorded in `doc/crossings.rst`.

### Run times

Wall times on this machine (8 cores), one ngspice thread a run, read from the CI
run above, which shared the machine with a four-job mismatch run, so a quiet
machine is faster:

| bench | one run at tt_27C_1v80 (stress at ff_85C_1v89) |
|---|---|
| sampler (137 us) | 5 min 30 s |
| converter (17.25 us, logic in d_cosim) | 6 min 42 s |
| stress (6.2 us, extracted switch) | 60 s |
| cdac_step | 17 s |
| clock_phases | 46 s |
| comparator (with its offset searches on held top plates) | 41 s |
| whole `.ci/run` on a clean clone, empty HOME | 21 min 24 s |
| of which the spec group of `signoff/hoysar.toml` | 18 min 33 s |
| whole `.ci/run` again on a clean clone of `7f6e83d`, quiet machine | 15 min 26 s (spec group 12 min 58 s) |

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
and in the model at that corner (`doc/model.rst`, about 3 and 6 minutes).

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
