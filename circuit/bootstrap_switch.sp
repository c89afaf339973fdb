* Bootstrapped sampling switch

.subckt bootstrap_switch vin vout phis phisb vdd vss

* main switch
* W 2.5 um gives about 180 ohm at 1.2 V of overdrive, 0.7 ns into the 3.8 pF top plate,
* while its drain overlap and junction stay near 1.2 fF of feedthrough (R4).
xmain vout gate vin vin sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* The isolated p-wells' junctions to the deep n-well are not in this netlist. The
* extracted layout carries their overlap capacitance, without the junction leakage.

* boost capacitor C3
* Four 5 um by 5 um units, about 212 fF: kVDD = VDD*C3/(C3 + C_G) is 1.69 V at 1.8 V
* with about 14 fF on the gate node, and stays under 1.80 V at 1.89 V.
xboost1 plate_top plate_bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xboost2 plate_top plate_bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xboost3 plate_top plate_bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xboost4 plate_top plate_bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* recharge of C3 in hold
* The gate is low in hold, so this PMOS tops C3 up to VDD; 1 um refills 212 fF in
* well under a nanosecond. Its n-well rides on the top plate.
xcharge plate_top gate vdd plate_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The bottom plate goes to VSS from the same edge as the gate and faster (R3): 4 um
* takes C3's bottom down in 0.05 ns (90 to 10%), 50 ps after the gate starts to fall,
* while the gate path below takes 0.15 ns (switch alone, input 1.3 V, tt).
xbottom_reset plate_bottom phisb_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* late release of the bottom plate
* The bottom plate is let go about 1.5 ns after the track edge (ff, -40 C), once the gate
* has taken its charge from C3 and the kick has pulled pass_gate down; released together,
* the floating bottom plate took both charges and fell 0.24 V below ground. The delay is a
* minimum PMOS charging a MOS capacitor: a long-channel delay device kicked late_n to
* -0.6 V and 2.46 V through its own channel charge. The hold edge stays fast, as R3 needs.
xlate_slow late_n phisb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_cap vdd late_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 170 fF while late_n is below VDD - |VT|
xlate_fast late_n phisb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the capacitor within the hold edge
xlate_up phisb_late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04 $ drives the 4 um reset gate up fast
xlate_down phisb_late late_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds phisb_late at ground against the falling late_n and bottom plate, which pulled it 60 mV below and put 1.95 V across xlate_up at 0.42 um

* connection of C3 to the gate in track
* 1 um, with the late bottom-plate release, spreads the gate's rise over 2.5 ns, so the
* top plate follows it and the main switch's gate-to-drain voltage does not overshoot.
xconnect gate pass_gate plate_top plate_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Carries the input to C3's bottom plate. L 0.5 um spreads the bottom plate's rise after
* the release over about 1 ns, so a top plate 0.4 V below a new input follows the gate
* (at L 0.15 um the main switch saw 1.95 V gate to drain).
xbottom_track vin gate plate_bottom plate_bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* control of the connecting PMOS
* pass_hold is gated by the switch's own gate, so it pulls pass_gate to VDD only once
* the gate has fallen below VDD - |VT| in the hold edge: gated by phis, it drew current
* from VDD into C3's bottom plate through pass_follow while the gate was still boosted.
* pass_kick pulls pass_gate to the bottom plate when tracking starts, overpowering
* pass_hold until the gate rises, and pass_follow keeps it there while the bottom plate
* rises. pass_kick sits in the bottom plate's isolated p-well, so the overshoot of phis
* above VDD at its falling edge does not add to a gate-to-bulk voltage.
xpass_hold pass_gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_kick pass_gate phis plate_bottom plate_bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass_follow pass_gate gate plate_bottom plate_bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate discharge
* The cascode's gate at VDD keeps the reset device's drain below VDD while the gate is
* boosted. The reset device holds the gate near ground while pass_gate falls at the start
* of tracking, against the charge coupled from pass_gate (1.26 um: at 0.42 um the gate
* dipped 20 mV below ground while pass_gate was still near VDD), and still falls slower
* than the bottom plate, as R3 needs.
* The clamp follows the gate from VDD, so the cascode's source stays within a clamp's
* gate-source voltage of the boosted gate while the reset pulls it down. Without it the
* source fell in 60 ps while the gate lagged, and the cascode conducted with 2.04 V drain
* to source (extracted, tt_27C_1v80 at -40 C). The clamp's gate reaches the boosted node,
* so it sits in its own isolated p-well with its bulk on its source.
* The clamp's gate to source is the cascode's drain to source. It peaks about 0.4 ns after
* the hold edge, when the reset has pulled the source down and the gate still waits for the
* bottom plate's reset, so the cascode is sized to draw the gate down in that time.
xcascode gate vdd discharge vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at 2 um the clamp saw 1.958 V gate to source (ss with MIM high, 1.89 V, -40 C)
xclamp vdd gate discharge discharge sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ at 1.26 um it stole so much of the reset's current that the bottom plate fell 2 V below the gate
xgate_reset discharge phisb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends bootstrap_switch
