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
| `clock_phases` | `circuit/clock_phases.sp` | clock buffer, sampling phases and comparator clock with non-overlap |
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

Every figure below comes from a transistor-level simulation of the schematics
(no block has an extracted layout yet), with the logic in d_cosim, run by
`signoff sim signoff/hoysar.toml BENCH --corner CORNER --samples 0`. Nothing here
is signed off: the sign-off is `signoff run`, and only its last line SIGNOFF PASS
means signed off. Items that are not met or not built are listed in
`signoff/pending`.

RESULTS_TABLE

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

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run for each finding.
- `doc/failures.rst`: design failures met so far, with cause and fix.
