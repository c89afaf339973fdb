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
* The bottom plate is let go about 2 ns after the track edge, once the gate has taken
* its charge from C3 and the kick has pulled pass_gate down; released together, the
* floating bottom plate took both charges and fell 0.24 V below ground, which put
* 2.05 V across pass_hold. The rising edge stays fast, as R3 needs.
xlate_slow late_n phisb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 4 um sets the delay
xlate_fast late_n phisb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ quick on the hold edge
xlate_up phisb_late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04 $ drives the 4 um reset gate up fast
xlate_down phisb_late late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* connection of C3 to the gate in track
* 1 um, with the late bottom-plate release, spreads the gate's rise over 2.5 ns, so the
* top plate follows it and the main switch's gate-to-drain voltage does not overshoot.
xconnect gate pass_gate plate_top plate_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Carries the input to C3's bottom plate; it charges only C3's bottom side, so the
* minimum width serves.
xbottom_track vin gate plate_bottom plate_bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* control of the connecting PMOS
* pass_hold keeps it off in hold; pass_kick pulls its gate to the bottom plate when
* tracking starts, and pass_follow keeps it there while the bottom plate rises.
* Minimum sizes: they move only the 3 fF of pass_gate.
xpass_hold pass_gate phis vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_kick pass_gate phis plate_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass_follow pass_gate gate plate_bottom plate_bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate discharge
* The cascode's gate at VDD keeps the reset device's drain below VDD while the gate is
* boosted; the minimum-width reset device sets a 0.15 ns fall, slower than the bottom
* plate's, as R3 needs.
xcascode gate vdd discharge vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_reset discharge phisb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bootstrap_switch
