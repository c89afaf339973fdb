* Hoysar switch stress testbench

* supplies ramp up from zero, so every node, C3 included, starts empty
vsupply supply 0 pwl(0 0 10n 0 110n {vdd})
rsupply supply vdda 1
vlogic vddd 0 pwl(0 0 10n 0 110n {vdd})
vreference reference 0 pwl(0 0 10n 0 110n 1.2)
rreference reference vref 10

* input, full scale (0.8 V differential about vcm) through 50 ohm
* The source comes up with the supply. Tracking starts every microsecond from 1 us to 6 us.
* The input is held at full scale for the first two samples (vinp low), then steps to the
* other full scale in cycle 11 of each hold.
* The common mode is the top of the stated range, 1.00 V. At ff_85C_1v89 and -40 C the DAC
* devices' oxide peak is 2.5 mV higher there than at 0.9 V, and the switches' peak the same.
.param vcm = 1.0
vinp sourcep 0 pwl(0 0 10n 0 110n {vcm-0.4} 2700n {vcm-0.4} 2701n {vcm+0.4}
+ 3700n {vcm+0.4} 3701n {vcm-0.4} 4700n {vcm-0.4} 4701n {vcm+0.4})
vinn sourcen 0 pwl(0 0 10n 0 110n {vcm+0.4} 2700n {vcm+0.4} 2701n {vcm-0.4}
+ 3700n {vcm-0.4} 3701n {vcm+0.4} 4700n {vcm+0.4} 4701n {vcm-0.4})
rinp sourcep vinp 50
rinn sourcen vinn 50

* clock held low: the comparator stays in reset, as while tracking
vclock clocksource 0 0
rclock clocksource clk 50

* sampling request on the converter's timing
* sample rises in cycle 0 (at n us) and falls at the start of cycle 4, 250 ns later.
* Its edge time is a parameter, to show how far the oxide peaks move with edge timing.
.param sample_edge = 0.2n
vsample samplesource 0 pulse(0 {vdd} 1u {sample_edge} {sample_edge} 250n 1u)
xbsample samplesource 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xbconv 0 0 0 vddd vddd conv sky130_fd_sc_hd__buf_2

* DAC bits
* All nine bits of the lower side rise during hold, at the first decision's register
* edge, 62.5 ns after the sampling edge, as when every decision raises that side.
* They are released at the start of cycle 1 of the next conversion, as the logic does.
vlowp lowpsource 0 pwl(0 0 1312.5n 0 1312.7n {vdd} 2062.5n {vdd} 2062.7n 0
+ 2312.5n 0 2312.7n {vdd} 3062.5n {vdd} 3062.7n 0
+ 4312.5n 0 4312.7n {vdd} 5062.5n {vdd} 5062.7n 0)
vlown lownsource 0 pwl(0 0 3312.5n 0 3312.7n {vdd} 4062.5n {vdd} 4062.7n 0
+ 5312.5n 0 5312.7n {vdd} 6062.5n {vdd} 6062.7n 0)
xbdp8 lowpsource 0 0 vddd vddd dacp8 sky130_fd_sc_hd__buf_2
xbdp7 lowpsource 0 0 vddd vddd dacp7 sky130_fd_sc_hd__buf_2
xbdp6 lowpsource 0 0 vddd vddd dacp6 sky130_fd_sc_hd__buf_2
xbdp5 lowpsource 0 0 vddd vddd dacp5 sky130_fd_sc_hd__buf_2
xbdp4 lowpsource 0 0 vddd vddd dacp4 sky130_fd_sc_hd__buf_2
xbdp3 lowpsource 0 0 vddd vddd dacp3 sky130_fd_sc_hd__buf_2
xbdp2 lowpsource 0 0 vddd vddd dacp2 sky130_fd_sc_hd__buf_2
xbdp1 lowpsource 0 0 vddd vddd dacp1 sky130_fd_sc_hd__buf_2
xbdp0 lowpsource 0 0 vddd vddd dacp0 sky130_fd_sc_hd__buf_2
xbdn8 lownsource 0 0 vddd vddd dacn8 sky130_fd_sc_hd__buf_2
xbdn7 lownsource 0 0 vddd vddd dacn7 sky130_fd_sc_hd__buf_2
xbdn6 lownsource 0 0 vddd vddd dacn6 sky130_fd_sc_hd__buf_2
xbdn5 lownsource 0 0 vddd vddd dacn5 sky130_fd_sc_hd__buf_2
xbdn4 lownsource 0 0 vddd vddd dacn4 sky130_fd_sc_hd__buf_2
xbdn3 lownsource 0 0 vddd vddd dacn3 sky130_fd_sc_hd__buf_2
xbdn2 lownsource 0 0 vddd vddd dacn2 sky130_fd_sc_hd__buf_2
xbdn1 lownsource 0 0 vddd vddd dacn1 sky130_fd_sc_hd__buf_2
xbdn0 lownsource 0 0 vddd vddd dacn0 sky130_fd_sc_hd__buf_2

* converter under test
xadc vinp vinn vref clk sample conv
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ compp compn clkl vdda 0 hoysar
.include $ROOT/circuit/hoysar.sp
.include $ROOT/circuit/clock_phases.sp
.include $ROOT/circuit/cdac.sp
.include $ROOT/circuit/comparator.sp

* comparator output loads
xloadp compp 0 0 vddd vddd loadp sky130_fd_sc_hd__inv_1
xloadn compn 0 0 vddd vddd loadn sky130_fd_sc_hd__inv_1

* time step
* The oxide peaks sit within 2 ns of the edges, so the step is set by the truncation
* error there (trtol 1, reltol 1e-4), not by a small maximum step over the whole run.
* With stepcheck = 1 the transient is repeated at half the maximum step.
.param maxstep = 1n
.param stepcheck = 0
.csparam maxstep = {maxstep}
.csparam stepcheck = {stepcheck}
.option trtol=1 reltol=1e-4
.tran 0.5n 6.2u 0 {maxstep}
.control
set num_threads=1
save vdda vinp vinn xadc.topp xadc.topn xadc.phis xadc.phisb
+ xadc.xswitchp.gate xadc.xswitchp.plate_top xadc.xswitchp.plate_bottom xadc.xswitchp.pass_gate
+ xadc.xswitchp.discharge xadc.xswitchp.late_n xadc.xswitchp.phisb_late
+ xadc.xswitchn.gate xadc.xswitchn.plate_top xadc.xswitchn.plate_bottom xadc.xswitchn.pass_gate
+ xadc.xswitchn.discharge xadc.xswitchn.late_n xadc.xswitchn.phisb_late
save vref xadc.dac_hold
+ xadc.bnp8 xadc.bnp7 xadc.bnp6 xadc.bnp5 xadc.bnp4 xadc.bnp3 xadc.bnp2 xadc.bnp1 xadc.bnp0
+ xadc.xdacp.bottom8 xadc.xdacp.bottom7 xadc.xdacp.bottom6 xadc.xdacp.bottom5 xadc.xdacp.bottom4 xadc.xdacp.bottom3 xadc.xdacp.bottom2 xadc.xdacp.bottom1 xadc.xdacp.bottom0
+ xadc.xdacp.strong8 xadc.xdacp.strong7 xadc.xdacp.strong6 xadc.xdacp.strong5 xadc.xdacp.strong4 xadc.xdacp.strong3 xadc.xdacp.strong2 xadc.xdacp.strong1 xadc.xdacp.strong0
+ xadc.bnn8 xadc.bnn7 xadc.bnn6 xadc.bnn5 xadc.bnn4 xadc.bnn3 xadc.bnn2 xadc.bnn1 xadc.bnn0
+ xadc.xdacn.bottom8 xadc.xdacn.bottom7 xadc.xdacn.bottom6 xadc.xdacn.bottom5 xadc.xdacn.bottom4 xadc.xdacn.bottom3 xadc.xdacn.bottom2 xadc.xdacn.bottom1 xadc.xdacn.bottom0
+ xadc.xdacn.strong8 xadc.xdacn.strong7 xadc.xdacn.strong6 xadc.xdacn.strong5 xadc.xdacn.strong4 xadc.xdacn.strong3 xadc.xdacn.strong2 xadc.xdacn.strong1 xadc.xdacn.strong0
run
rusage time

* Record every net of both switches and both DACs; stress_post.py takes the oxide
* voltage of each MOSFET of the switch netlist, and the drain-to-source voltage of
* each MOSFET of the switch and DAC netlists, from it.
write stress.raw vdda vinp vinn xadc.topp xadc.topn xadc.phis xadc.phisb
+ xadc.xswitchp.gate xadc.xswitchp.plate_top xadc.xswitchp.plate_bottom xadc.xswitchp.pass_gate
+ xadc.xswitchp.discharge xadc.xswitchp.late_n xadc.xswitchp.phisb_late
+ xadc.xswitchn.gate xadc.xswitchn.plate_top xadc.xswitchn.plate_bottom xadc.xswitchn.pass_gate
+ xadc.xswitchn.discharge xadc.xswitchn.late_n xadc.xswitchn.phisb_late
+ vref xadc.dac_hold
+ xadc.bnp8 xadc.bnp7 xadc.bnp6 xadc.bnp5 xadc.bnp4 xadc.bnp3 xadc.bnp2 xadc.bnp1 xadc.bnp0
+ xadc.xdacp.bottom8 xadc.xdacp.bottom7 xadc.xdacp.bottom6 xadc.xdacp.bottom5 xadc.xdacp.bottom4 xadc.xdacp.bottom3 xadc.xdacp.bottom2 xadc.xdacp.bottom1 xadc.xdacp.bottom0
+ xadc.xdacp.strong8 xadc.xdacp.strong7 xadc.xdacp.strong6 xadc.xdacp.strong5 xadc.xdacp.strong4 xadc.xdacp.strong3 xadc.xdacp.strong2 xadc.xdacp.strong1 xadc.xdacp.strong0
+ xadc.bnn8 xadc.bnn7 xadc.bnn6 xadc.bnn5 xadc.bnn4 xadc.bnn3 xadc.bnn2 xadc.bnn1 xadc.bnn0
+ xadc.xdacn.bottom8 xadc.xdacn.bottom7 xadc.xdacn.bottom6 xadc.xdacn.bottom5 xadc.xdacn.bottom4 xadc.xdacn.bottom3 xadc.xdacn.bottom2 xadc.xdacn.bottom1 xadc.xdacn.bottom0
+ xadc.xdacn.strong8 xadc.xdacn.strong7 xadc.xdacn.strong6 xadc.xdacn.strong5 xadc.xdacn.strong4 xadc.xdacn.strong3 xadc.xdacn.strong2 xadc.xdacn.strong1 xadc.xdacn.strong0

* How far a top plate falls below its input: while tracking, from the DAC release
* (release_dip_v, from the second conversion on: the first track after power-up starts
* from empty top plates and is printed as first_track_below_v), and while holding
* (top_below_input_hold_v, where a large value would open the main switch's drain
* junction; negative while the top plate stays above).
let below_p = v(vinp) - v(xadc.topp)
let below_n = v(vinn) - v(xadc.topn)
let below = (below_p + below_n + abs(below_p - below_n))/2
meas tran first_below max below from=1u to=1.25u
echo "first_track_below_v = $&first_below"
let dip_peak = -1
let hold_below = -1
let n = 1
while n < 6
  let start = n*1u
  let edge = n*1u + 250n
  let hold_start = n*1u + 260n
  let hold_end = n*1u + 1u
  unlet dip_max below_max
  meas tran dip_max max below from=$&start to=$&edge
  meas tran below_max max below from=$&hold_start to=$&hold_end
  if n > 1 & dip_max > dip_peak
    let dip_peak = dip_max
  end
  if below_max > hold_below
    let hold_below = below_max
  end
  let n = n + 1
end
echo "release_dip_v = $&dip_peak"
echo "top_below_input_hold_v = $&hold_below"

* DAC drivers of both sides, every bit
* Gate-to-source, gate-to-drain and gate-to-bulk of each MOSFET of the cdac netlist
* over the whole run, and the lowest bottom plate over the whole run, power-up included.
let dac_worst = 0*time
let bottom_lowest = 10
let reference_level = v(vref)
let dac_enable = v(xadc.dac_hold)
foreach side p n
  foreach bit 8 7 6 5 4 3 2 1 0
    let plate = v(xadc.xdac{$side}.bottom{$bit})
    let drive = v(xadc.bn{$side}{$bit})
    let series = v(xadc.xdac{$side}.strong{$bit})
    let low = vecmin(plate)
    if low < bottom_lowest
      let bottom_lowest = low
    end
    * xpull_up{bit}: gate bn, drain bottom, source and bulk vref
    let a = abs(drive - plate)
    let dac_worst = (dac_worst + a + abs(dac_worst - a))/2
    let a = abs(drive - reference_level)
    let dac_worst = (dac_worst + a + abs(dac_worst - a))/2
    * xweak{bit}: gate bn, drain bottom, source and bulk vss
    * xedge{bit}: gate bn, drain, source and bulk vss
    let a = abs(drive)
    let dac_worst = (dac_worst + a + abs(dac_worst - a))/2
    * xstrong{bit}: gate bn, drain bottom, source strong, bulk vss
    let a = abs(drive - series)
    let dac_worst = (dac_worst + a + abs(dac_worst - a))/2
    * xenable{bit}: gate hold, drain strong, source and bulk vss
    let a = abs(dac_enable - series)
    let dac_worst = (dac_worst + a + abs(dac_worst - a))/2
    let a = abs(dac_enable)
    let dac_worst = (dac_worst + a + abs(dac_worst - a))/2
  end
end
let dac_peak = vecmax(dac_worst)
echo "dac_peak_v = $&dac_peak"
echo "bottom_lowest_v = $&bottom_lowest"

* Repeat at half the maximum step for the convergence figure
if stepcheck > 0
  let halfstep = maxstep/2
  tran 0.5n 6.2u 0 $&halfstep
  write stress_half.raw vdda vinp vinn xadc.topp xadc.topn xadc.phis xadc.phisb
+ xadc.xswitchp.gate xadc.xswitchp.plate_top xadc.xswitchp.plate_bottom xadc.xswitchp.pass_gate
+ xadc.xswitchp.discharge xadc.xswitchp.late_n xadc.xswitchp.phisb_late
+ xadc.xswitchn.gate xadc.xswitchn.plate_top xadc.xswitchn.plate_bottom xadc.xswitchn.pass_gate
+ xadc.xswitchn.discharge xadc.xswitchn.late_n xadc.xswitchn.phisb_late
+ vref xadc.dac_hold
+ xadc.bnp8 xadc.bnp7 xadc.bnp6 xadc.bnp5 xadc.bnp4 xadc.bnp3 xadc.bnp2 xadc.bnp1 xadc.bnp0
+ xadc.xdacp.bottom8 xadc.xdacp.bottom7 xadc.xdacp.bottom6 xadc.xdacp.bottom5 xadc.xdacp.bottom4 xadc.xdacp.bottom3 xadc.xdacp.bottom2 xadc.xdacp.bottom1 xadc.xdacp.bottom0
+ xadc.xdacp.strong8 xadc.xdacp.strong7 xadc.xdacp.strong6 xadc.xdacp.strong5 xadc.xdacp.strong4 xadc.xdacp.strong3 xadc.xdacp.strong2 xadc.xdacp.strong1 xadc.xdacp.strong0
+ xadc.bnn8 xadc.bnn7 xadc.bnn6 xadc.bnn5 xadc.bnn4 xadc.bnn3 xadc.bnn2 xadc.bnn1 xadc.bnn0
+ xadc.xdacn.bottom8 xadc.xdacn.bottom7 xadc.xdacn.bottom6 xadc.xdacn.bottom5 xadc.xdacn.bottom4 xadc.xdacn.bottom3 xadc.xdacn.bottom2 xadc.xdacn.bottom1 xadc.xdacn.bottom0
+ xadc.xdacn.strong8 xadc.xdacn.strong7 xadc.xdacn.strong6 xadc.xdacn.strong5 xadc.xdacn.strong4 xadc.xdacn.strong3 xadc.xdacn.strong2 xadc.xdacn.strong1 xadc.xdacn.strong0
end
.endc
.end
