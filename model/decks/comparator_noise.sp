* Hoysar model parameters: comparator input noise in the integration phase

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Sparse 1.3, because the noise analysis is wrong under KLU.
.options sparse

* supplies, clock high
vsupply supply 0 {vdd}
rsupply supply vdda 1
vclock clock 0 {vdd}

* inputs
* The difference source is the noise input, inp minus inn.
vcommon inn 0 0.9
vdifference inp inn dc 0 ac 1

* comparator and its loads
xdut inp inn clock outp outn vdda 0 comparator
xload_p outp 0 0 vdda vdda load_p sky130_fd_sc_hd__inv_1
xload_n outn 0 0 vdda vdda load_n sky130_fd_sc_hd__inv_1

* The script weights the output density with the integration window's sinc^2,
* from 1 kHz up, and refers it to the input by the low-frequency gain. The
* estimate leaves out the latch's own noise once it regenerates, the reset's kT/C
* on the pair drains, and the pair's flicker below 1 kHz.

* pair drains held at their reset level
* This is the start of evaluation: the tail conducts, the pair is in saturation and
* the latch's NMOS are off. The held sources take the pair's currents, and the
* noiseless CCVS turn their difference into the output voltage (1 V per uA).
vhold_p xdut.pair_p rail 0
vhold_n xdut.pair_n rail 0
vrail rail 0 {vdd}

* latch nodes held at their reset level
* Left free, they could settle low in the operating point and release the tail stop,
* which would take the pair's current away. Held at the rail, the latch carries no
* current and adds nothing to the sensed difference.
vhold_latch_p xdut.latch_p rail 0
vhold_latch_n xdut.latch_n rail 0
hsense_p sense_p 0 vhold_p 1meg
hsense_n sense_n 0 vhold_n 1meg

.control
set num_threads=1
noise v(sense_p, sense_n) vdifference dec 20 1k 100g
setplot noise1
wrdata noise_0v9.txt onoise_spectrum inoise_spectrum
alter vcommon dc = 1.35
noise v(sense_p, sense_n) vdifference dec 20 1k 100g
setplot noise3
wrdata noise_1v35.txt onoise_spectrum inoise_spectrum
.endc
.end
