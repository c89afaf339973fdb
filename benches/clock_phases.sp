* Clock phases non-overlap testbench

* supplies and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 31.25n 0.2n 0.2n 31.05n 62.5n)
rclk clks clk 50

* requests with the worst alignment: sample falls on the falling clock edge
* with conv high, then sample rises while phic is still high
vsample sreq 0 pwl(0 {vdd} 62.5n {vdd} 62.7n 0 200n 0 200.2n {vdd})
vconv creq 0 pwl(0 0 10n 0 10.2n {vdd})
xbs sreq 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbc creq 0 0 vdd vdd conv sky130_fd_sc_hd__buf_2

* block under test with its loads
* One MSB is raised, as when tracking starts after a conversion.
xdut clk sample conv 0 vdd phis phisb dac_hold phic clkl vdd 0 clock_phases
cphis phis 0 20f
cphisb phisb 0 20f
cdac_hold dac_hold 0 170f
cphic phic 0 15f
cclkl clkl 0 10f

* a copy with no MSB raised, as after power-up
xidle clk sample conv vdd vdd idle_phis idle_phisb idle_hold idle_phic idle_clkl vdd 0 clock_phases
cidle_phis idle_phis 0 20f
cidle_phisb idle_phisb 0 20f
cidle_hold idle_hold 0 170f
cidle_phic idle_phic 0 15f
cidle_clkl idle_clkl 0 10f

.tran 10p 300n
.control
set num_threads=1
save phis phisb dac_hold phic clkl vdd idle_phisb idle_hold
run

* measure the gaps at 10 % of the supply
meas tran vsupply avg v(vdd)
let lo = 0.1*vsupply
meas tran tsf when v(phis)=$&lo fall=1
meas tran tcr when v(phic)=$&lo rise=1
meas tran tcf when v(phic)=$&lo fall=last
meas tran tsr when v(phis)=$&lo rise=last
let gap1 = (tcr - tsf)*1e9
let gap2 = (tsr - tcf)*1e9
let gap = gap1
if gap2 < gap1
  let gap = gap2
end
echo "nonoverlap_ns = $&gap"
echo "fall_to_decide_ns = $&gap1"
echo "decide_to_track_ns = $&gap2"

* delays of the DAC hold phase behind phisb, at half the supply
let half = 0.5*vsupply
meas tran hold_rise_start when v(phisb)=$&half rise=1
meas tran hold_rise_end when v(dac_hold)=$&half rise=1
meas tran hold_fall_start when v(phisb)=$&half fall=1
meas tran hold_fall_end when v(dac_hold)=$&half fall=1
let hold_rise = (hold_rise_end - hold_rise_start)*1e9
let hold_fall = (hold_fall_end - hold_fall_start)*1e9
echo "dac_hold_rise_delay_ns = $&hold_rise"
echo "dac_hold_fall_delay_ns = $&hold_fall"
meas tran idle_fall_start when v(idle_phisb)=$&half fall=1
meas tran idle_fall_end when v(idle_hold)=$&half fall=1
let idle_fall = (idle_fall_end - idle_fall_start)*1e9
echo "dac_hold_fall_idle_ns = $&idle_fall"
.endc
.end
