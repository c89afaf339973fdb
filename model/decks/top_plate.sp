* Hoysar model parameters: top-plate capacitance in hold and the unit capacitor

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic vddd 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10

* inputs at mid-scale through 50 ohm
vinp sourcep 0 0.9
vinn sourcen 0 0.9
rinp sourcep vinp 50
rinn sourcen vinn 50

* hold
* The clock, sample and conv are low, so the switches are off and the comparator
* is in reset. Every bit is low, so the drivers hold the bottom plates at VSS.
vclock clocksource 0 0
rclock clocksource clk 50
xbsample 0 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xbconv 0 0 0 vddd vddd conv sky130_fd_sc_hd__buf_2
xbdp8 0 0 0 vddd vddd dacp8 sky130_fd_sc_hd__buf_2
xbdp7 0 0 0 vddd vddd dacp7 sky130_fd_sc_hd__buf_2
xbdp6 0 0 0 vddd vddd dacp6 sky130_fd_sc_hd__buf_2
xbdp5 0 0 0 vddd vddd dacp5 sky130_fd_sc_hd__buf_2
xbdp4 0 0 0 vddd vddd dacp4 sky130_fd_sc_hd__buf_2
xbdp3 0 0 0 vddd vddd dacp3 sky130_fd_sc_hd__buf_2
xbdp2 0 0 0 vddd vddd dacp2 sky130_fd_sc_hd__buf_2
xbdp1 0 0 0 vddd vddd dacp1 sky130_fd_sc_hd__buf_2
xbdp0 0 0 0 vddd vddd dacp0 sky130_fd_sc_hd__buf_2
xbdn8 0 0 0 vddd vddd dacn8 sky130_fd_sc_hd__buf_2
xbdn7 0 0 0 vddd vddd dacn7 sky130_fd_sc_hd__buf_2
xbdn6 0 0 0 vddd vddd dacn6 sky130_fd_sc_hd__buf_2
xbdn5 0 0 0 vddd vddd dacn5 sky130_fd_sc_hd__buf_2
xbdn4 0 0 0 vddd vddd dacn4 sky130_fd_sc_hd__buf_2
xbdn3 0 0 0 vddd vddd dacn3 sky130_fd_sc_hd__buf_2
xbdn2 0 0 0 vddd vddd dacn2 sky130_fd_sc_hd__buf_2
xbdn1 0 0 0 vddd vddd dacn1 sky130_fd_sc_hd__buf_2
xbdn0 0 0 0 vddd vddd dacn0 sky130_fd_sc_hd__buf_2

* converter under test
xadc vinp vinn vref clk sample conv
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ compp compn clkl vdda 0 hoysar
.include $ROOT/circuit/hoysar.sp
xcompinverter compn 0 0 vddd vddd compa sky130_fd_sc_hd__inv_1
xcompload compp 0 0 vddd vddd compload sky130_fd_sc_hd__inv_1

* top-plate probe
* The floating plates are set to the sampled mid-scale level. The probe drives topp
* and topn stays at AC ground, as the other plate of a differential sample.
vprobe xadc.topp 0 dc 0.9 ac 1
vother xadc.topn 0 dc 0.9

* one unit capacitor alone, at the size of the array's units
xunit unit_plate 0 sky130_fd_pr__cap_mim_m3_1 w=$UNIT_W l=$UNIT_L
vunit unit_plate 0 dc 0 ac 1

* the kit's MIM parameters at this corner
vnominal nominal 0 {1e15*sw_cap_mim_ca*($UNIT_W + 1e6*sw_cap_mim_dw)*($UNIT_L + 1e6*sw_cap_mim_dw)}
varea area 0 {($UNIT_W + 1e6*sw_cap_mim_dw)*($UNIT_L + 1e6*sw_cap_mim_dw)}
vmatching matching 0 {sw_mm_cmim}
vmismatch_on mismatch_on 0 {MC_MM_SWITCH}
btemperature temperature 0 v = temper

.control
set num_threads=1
op
let unit_nominal_f = v(nominal)*1e-15
let unit_area_um2 = v(area)
let unit_matching_um = v(matching)
let mismatch_switch = v(mismatch_on)
let temperature_c = v(temperature)
print unit_nominal_f unit_area_um2 unit_matching_um mismatch_switch temperature_c

* capacitance from the probe currents
* Below 1 MHz the drivers' resistance is negligible against the plates'
* reactance, so both frequencies must agree.
ac dec 1 100k 1meg
let top_capacitance_100k_f = real(-imag(i(vprobe)[0])/(2*pi*frequency[0]))
let top_capacitance_1meg_f = real(-imag(i(vprobe)[1])/(2*pi*frequency[1]))
let unit_instance_f = real(-imag(i(vunit)[0])/(2*pi*frequency[0]))
print top_capacitance_100k_f top_capacitance_1meg_f unit_instance_f
.endc
.end
