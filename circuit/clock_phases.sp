* Clock phases with non-overlap

* static gates of this block
.subckt cp_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cp_inv

.subckt cp_nor2 a b y vdd vss wn=0.42 wp=1.26 l=0.15
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cp_nor2

.subckt cp_nand2 a b y vdd vss wn=0.84 wp=0.84 l=0.15
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cp_nand2

.subckt clock_phases clk sample conv bnp8 bnn8 phis phisb dac_hold phic clkl vdd vss

* clock input and logic clock
* clkl drives the logic's clock tree, estimated at 30 fF with its wire
xclkb clk clkb vdd vss cp_inv wn=0.65 wp=1.3
xclkl clkb clkl vdd vss cp_inv wn=1.3 wp=2.6
cwclk clk vss 8f
cwclkl clkl vss 30f

* evaluate request: conv high and clock low
xconvb conv convb vdd vss cp_inv
xeval convb clk evalreq vdd vss cp_nor2
xsampleb sample sampleb vdd vss cp_inv
xevalb evalreq evalreqb vdd vss cp_inv

* non-overlap latch
* Each phase is enabled only once the other has fallen at its buffered output
* and passed a 4-stage delay, so the gap holds whatever the loads.
xtrack sampleb phicdly trackreq vdd vss cp_nor2
xdecide evalreqb phisdly decidereq vdd vss cp_nor2

* phis and phisb buffers
* phis must rise ahead of phisb's fall, so that the switch's kick pulls pass_gate down
* while the gate reset still holds the gate. The phisb buffer's drain overlap couples its
* input edge into phisb as a bump above VDD just before phisb falls (30 mV at ff, -40 C
* with a 3/6 um buffer and a fast input); a weak predriver pull-up and a 2/4 um buffer
* keep it near 20 mV, and delay phisb's fall further behind phis. The MOS capacitor on
* phisb (about 75 fF) takes it to 15 mV on the extracted switch at ff_85C_1v89, -40 C.
xps1 trackreq psn vdd vss cp_inv wn=0.65 wp=1.3
xps2 psn phis vdd vss cp_inv wn=2 wp=4
xpsb1 psn psp vdd vss cp_inv wn=0.65 wp=0.42
xpsb2 psp phisb vdd vss cp_inv wn=2 wp=4
cwphis phis vss 20f
cwphisb phisb vss 30f
xphisb_load vss phisb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DAC hold phase
* While either MSB is raised (bnp8 or bnn8 low), the plates carry a code and the top
* plates sit near 1.33 V, above the next input. dac_hold then falls about 14 to 25 ns after
* phisb, so the strong DAC pull-downs keep the low bits' plates at VSS while the top
* plates fall to the new input, and lets go well before the code is released 62.5 ns
* into tracking. With no MSB raised (after power-up or reset) the top plates may sit
* below the input, and dac_hold falls with phisb: held plates would make the switches
* charge the whole array at once.
xarmed bnp8 bnn8 armed vdd vss cp_nand2
xrelease phisb armed release_now vdd vss cp_nor2

* delayed fall
* The slow PMOS charges the MOS capacitor to the next stage's threshold in about 14 ns
* (ff_85C_1v89, -40 C). Its channel charge, formed and removed at each phisb edge, kicks
* hold_ramp past the rails: 0.11 V above VDD with a 0.42/4 um PMOS into a 2/4 um
* capacitor, 23 mV with 0.42/1.5 um into 5/4 um. The 4 um NMOS gives phisb about the load
* of the DAC enables it drove before, because the switches' edges are tuned to it.
xhold_slow hold_ramp phisb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_fast hold_ramp phisb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_load vdd hold_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhold_late hold_ramp hold_late vdd vss cp_inv
xhold_late_b hold_late hold_late_n vdd vss cp_inv
xhold_gate hold_late_n release_now hold_pre vdd vss cp_nor2
xhold_buffer hold_pre hold_pre_n vdd vss cp_inv wn=0.65 wp=1.3

* driver of both DACs' enables, about 170 fF of gates and 30 fF of wire
* The narrow NMOS lets dac_hold fall over about 1 ns. A fast fall kicked the strong
* pull-downs' middle nodes 33 mV below ground through the enables' gate charge
* (stress bench on the schematic, ff_85C_1v89 at 85 C).
xhold_drive hold_pre_n dac_hold vdd vss cp_inv wn=0.42 wp=4
* With no code on the plates, this one takes dac_hold down at once as tracking starts.
xhold_idle dac_hold release_now vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwhold dac_hold vss 30f

* phic buffer
* The comparator's tail and reset devices load phic with about 15 fF.
xpc1 decidereq pcn vdd vss cp_inv wn=0.65 wp=1.3
xpc2 pcn phic vdd vss cp_inv wn=1.5 wp=3
cwphic phic vss 15f

* non-overlap delays
* L = 1 um stages, about 0.4 ns each, keep the gap above 1 ns at every corner
xdc1 phic dc1 vdd vss cp_inv wn=0.42 wp=0.84 l=1
xdc2 dc1 dc2 vdd vss cp_inv wn=0.42 wp=0.84 l=1
xdc3 dc2 dc3 vdd vss cp_inv wn=0.42 wp=0.84 l=1
xdc4 dc3 phicdly vdd vss cp_inv wn=0.42 wp=0.84 l=1
xds1 phis ds1 vdd vss cp_inv wn=0.42 wp=0.84 l=1
xds2 ds1 ds2 vdd vss cp_inv wn=0.42 wp=0.84 l=1
xds3 ds2 ds3 vdd vss cp_inv wn=0.42 wp=0.84 l=1
xds4 ds3 phisdly vdd vss cp_inv wn=0.42 wp=0.84 l=1

.ends clock_phases
