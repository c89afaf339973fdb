* StrongARM latch comparator

.subckt comparator inp inn clk outp outn vdd vss

* tail
* The tail stops once either side has decided, so the integration capacitors are
* not run down to ground in every evaluation: 21 uW against 27 uW at 16 MHz in the
* comparator bench at tt_27C_1v80, and 35 to 45 % less common-mode kick.
* With a 12 um low-threshold pair, a 0.84 um tail decided 3 ns sooner at 0.80 V and
* ss_n40C_1v71 but raised the offset shift from 0.13 to 0.16 mV sigma.
xtail tail clk tail_stop vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xstop tail_stop running vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail release once decided
xrunning_np running decide_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_nn running decide_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_pp running_mid decide_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunning_pn running decide_n running_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drain equaliser once decided
* Shorting the pair drains after the tail stops leaves both input devices in the same
* state, so the kick they hold on the top plates until reset has no differential part
* (0.097 LSB near threshold at 0.9 V without it, comparator bench at tt_27C_1v80).
xdecided_n decided running vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecided_p decided running vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xequalise pair_p decided pair_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* Low-threshold devices leave the tail a few hundred millivolts more at a low input
* common mode. With standard devices at 12/0.5 um the tail starved below 0.85 V, and
* at 0.80 V the MSB was not decided within the half cycle at ss_n40C_1v71. At 24 um
* the pair runs at half the current density, nearer weak inversion, so its gain into
* the latch moves less with common mode: 0.10 mV sigma of offset shift between 0.9 V
* and 1.35 V at tt_27C_1v80, against 0.13 mV at 12 um (30 mismatch samples).
* The wider gates raise each top plate by 12 fF at tt_27C_1v80 (3.926 against
* 3.914 pF, model bench), partly voltage-dependent.
xinput_p pair_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xinput_n pair_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* integration capacitors
* About 210 fF on each pair drain sets the thermal part of the noise: 0.124 mV rms in
* all at ff_85C_1v89 (model bench).
xintegrate_p pair_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xintegrate_n pair_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cross-coupled latch
* The NMOS threshold mismatch, divided by the pair's gain, carried nearly all of the
* offset shift between 0.9 V and 1.35 V of the 4/0.3 um design (0.54 of 0.56 mV sigma
* in 10 mismatch samples at tt_27C_1v80). At 2/0.5 um its sigma is about 4 mV
* against 20 mV at 1/0.15 um. The PMOS gave no measurable shift and stay small.
xlatch_np latch_p latch_n pair_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_nn latch_n latch_p pair_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while clk is low
xreset_lp latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_ln latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_pp pair_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_pn pair_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail precharge
* Holding the pair's sources at the supply during reset keeps both input devices off,
* so their gate charge no longer follows the plates. Left floating, the sources rose
* with the higher plate and the 6 um2 gates made the top-plate capacitance depend on
* the plate voltages: the model bench read a 0.13 % MSB weight error from it (model
* DNL 0.30 against 0.15 LSB at tt_27C_1v80). It costs about 3 uW in the converter.
xreset_tail tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch buffers
* Inverters isolate the latch nodes from the output latch, whose gate loads follow the
* stored state and would otherwise bias each decision toward the last one. Once the
* tail stops, the low latch node rests near 0.5 V, well below their threshold.
xbuffer_pn decide_p latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_pp decide_p latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_nn decide_n latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_np decide_n latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output latch
* decide_p rises when inp is higher, which clears outn and sets outp.
xclear_a outn decide_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_b outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_c clear_mid decide_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xclear_d outn outp clear_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xset_a outp decide_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_b outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_c set_mid decide_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xset_d outp outn set_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* wire estimates
cwire_tail tail vss 1f
cwire_tail_stop tail_stop vss 0.5f
cwire_running running vss 1f
cwire_decided decided vss 0.5f
cwire_pair_p pair_p vss 2f
cwire_pair_n pair_n vss 2f
cwire_latch_p latch_p vss 1.5f
cwire_latch_n latch_n vss 1.5f
cwire_decide_p decide_p vss 1.5f
cwire_decide_n decide_n vss 1.5f
cwire_outp outp vss 3f
cwire_outn outn vss 3f

.ends comparator
