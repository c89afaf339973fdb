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
| `bootstrap_switch` | `circuit/bootstrap_switch.sp` | Abo-Gray switch with its MIM boost capacitor, isolated p-wells on deep n-well |
| `cdac` | `circuit/cdac.sp` (typed out by `circuit/gen_cdac.py`) | 512 cap_mim_m3_1 units a side, attenuation capacitor, lvt pull-ups to VREF, weak and strong pull-downs |
| `comparator` | `circuit/comparator.sp` | NMOS-input StrongARM latch with an SR output latch |
| `clock_phases` | `circuit/clock_phases.sp` | clock buffer, sampling phases and comparator clock with non-overlap, DAC hold phase |
| `hoysar` | `circuit/hoysar.sp` | analog top level |
| `sar_logic` | `rtl/sar_logic.sv` | conversion sequence, 16 clock cycles a conversion |

## Ports

| port | direction | function |
|---|---|---|
| `vinp`, `vinn` | in | differential input, 1.6 Vppd full scale at 0.9 V common mode |
| `vref` | in | DAC reference, 1.2 V |
| `clk` | in | 16 MHz conversion clock |
| `rst_n` | in | logic reset; holds the switches off with the DAC at VSS |
| `data[9:0]`, `valid` | out | offset-binary code and its strobe, in cycle 14 |
| `vdda`, `vddd`, `vss` | supply | analog 1.71 to 1.89 V, logic, ground |

## Results

Every figure below comes from a transistor-level simulation of the schematics (no
block has an extracted layout yet), with the logic in d_cosim. None of it is signed
off. The sign-off tool is `signoff`, and only the last line SIGNOFF PASS of
`signoff run` means signed off. Until then its last line is SIGNOFF OPEN at best, and
every item that is not met or not built is listed in `signoff/pending`.

The rows were read from the whole `signoff run signoff/hoysar.toml` that `.ci/run`
made on a clean clone, over all three corners and the five fixed-seed mismatch
samples. It ended SIGNOFF OPEN, its only failing items being the rows of the parts
not built, which `signoff/pending` lists. ngspice's devices are silent in transient,
so the sampler's spectrum and the converter's codes carry no noise. Worst is taken
over the corners, temperatures or samples named.

| row | limit | worst | where | from |
|---|---|---|---|---|
| sampler SFDR | at least 66 dB | 114.2 dB | ss_n40C_1v71 (tt 119.3, ff 123.4) | schematic |
| sampler SFDR, 5 mismatch samples | at least 66 dB | 109.9 dB | tt_27C_1v80, sample 2 | schematic |
| sampler SFDR at 1.62 V (stretch) | at least 66 dB | 110.5 dB | ff_85C_1v89 | schematic |
| switch gate-oxide peak | at most 1.95 V | 1.931 V | ff_85C_1v89, -40 C (tt 1.916, ss 1.840) | schematic |
| converter code error at typical | at most 1 LSB | 0.251 LSB | tt_27C_1v80 | schematic |
| converter code error | at most 1 LSB | 0.465 LSB | ss_n40C_1v71 (ff 0.464) | schematic |
| converter code error, 5 mismatch samples | at most 1 LSB | 0.679 LSB | tt_27C_1v80, sample 1 | schematic |
| analog plus reference power | at most 150 uW | 17.1 uW | tt_27C_1v80 | schematic |
| DAC MSB settling 25 ns after the edge | at most 0.84 mV | below 1 uV | every corner | schematic |
| gap between phis and phic | at least 1 ns | 1.71 ns | ff_85C_1v89 | schematic |
| comparator wrong decisions at 0.2 mV | 0 | 0 | every corner | schematic |
| comparator decision time at 0.2 mV | at most 31 ns | 11.2 ns | ss_n40C_1v71 (tt 7.96, ff 5.84) | schematic |
| model SNDR, DNL, INL, SFDR; model agreement | | not built | | |
| logic bench and reset test; flow violations and slack | | not built | | |

Other figures of the same benches at tt_27C_1v80 (schematic, `signoff sim`):

| figure | value | bench |
|---|---|---|
| LSB | 1.674 mV (alpha times VREF 0.857 V) | converter |
| held-difference drift, first to tenth decision instant | 247 uV rms, 352 uV peak | sampler |
| DAC release dip below the input, start of tracking | 66 mV (ff_85C_1v89: 74 mV) | stress |
| MSB settling error with the weak pull-downs alone | 2.29 mV (ss_n40C_1v71: 3.69 mV) | cdac_step |

### Run times

Wall times on this machine (8 cores), one ngspice thread a run:

| bench | one run |
|---|---|
| sampler (137 us) | 2 min 45 s |
| converter (17.25 us, logic in d_cosim) | 3 min 28 s |
| stress (6.2 us, two temperatures side by side) | 23 s |
| cdac_step | 3 s |
| clock_phases | 10 s |
| comparator (with its offset searches on held top plates) | 28 s |
| spec group of the whole sign-off | 10 min 17 s |
| whole `.ci/run` on a clean clone, empty HOME | 10 min 40 s |

## Running

You need the machine's sign-off command `signoff`, which this project uses as its
sign-off tool and does not contain, along with ngspice 45, Verilator, the SKY130 kit
under `$PDK_ROOT` and Python 3.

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

Two longer records are kept outside CI: `make crossings` runs the short benches and
the converter at the crossings of the supply, temperature and passive ranges
(about 13 minutes), and `make mismatch` runs 30 fixed-seed mismatch samples of the
comparator and the converter (about 70 minutes). `doc/crossings.rst` holds their
figures.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run for each finding.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/crossings.rst`: the crossing and mismatch runs, with the comparator's kick and offset.
