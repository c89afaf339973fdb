* StrongARM latch comparator

.subckt comparator inp inn clk outp outn vdd vss

* tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 15 to 35 uA a side keeps the pair near gm/Id 12 to 17

* input pair
xinput_p pair_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2 of gate, about 9 fF at the top plate
xinput_n pair_n inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integration capacitors
* About 80 fF on each pair drain lengthens the integration, at the cost of 11 ns decisions
* at ss -40 C. The .noise estimate of the model bench gives 0.29 mV rms at tt, most of it
* the pair's flicker noise; larger capacitors cost the converter its monotonic codes.
xintegrate_p pair_p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xintegrate_n pair_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* cross-coupled latch
xlatch_np latch_p latch_n pair_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_nn latch_n latch_p pair_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while clk is low
xreset_lp latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_ln latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_pp pair_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_pn pair_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch buffers
* Inverters isolate the latch nodes from the output latch, whose gate loads follow the
* stored state and would otherwise bias each decision toward the last one.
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
cwire_pair_p pair_p vss 1f
cwire_pair_n pair_n vss 1f
cwire_latch_p latch_p vss 1.5f
cwire_latch_n latch_n vss 1.5f
cwire_decide_p decide_p vss 1f
cwire_decide_n decide_n vss 1f
cwire_outp outp vss 3f
cwire_outn outn vss 3f

.ends comparator
