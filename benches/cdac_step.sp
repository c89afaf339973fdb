* Capacitor DAC step and release testbench

.option reltol=1e-4

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vreference_hold reference_hold 0 1.2
rreference_hold reference_hold vref_hold 10
vreference_weak reference_weak 0 1.2
rreference_weak reference_weak vref_weak 10
vreference_release reference_release 0 1.2
rreference_release reference_release vref_release 10

* MSB step of the lower side in hold
* The lower side was sampled at 0.685 V (0.43 V differential at 0.9 V common mode) and its
* MSB goes to VREF at 10 ns, while the other 255 units of bottom plate are held low.
vmsb msb_source 0 pwl(0 0 10n 0 10.2n {vdd})
rmsb msb_source msb 50
vhold hold_source 0 {vdd}
rhold hold_source hold 50
xdrive_hold8 msb 0 0 vdda vdda bn_hold8 sky130_fd_sc_hd__inv_2
xdrive_hold7 0 0 0 vdda vdda bn_hold7 sky130_fd_sc_hd__inv_2
xdrive_hold6 0 0 0 vdda vdda bn_hold6 sky130_fd_sc_hd__inv_2
xdrive_hold5 0 0 0 vdda vdda bn_hold5 sky130_fd_sc_hd__inv_2
xdrive_hold4 0 0 0 vdda vdda bn_hold4 sky130_fd_sc_hd__inv_2
xdrive_hold3 0 0 0 vdda vdda bn_hold3 sky130_fd_sc_hd__inv_2
xdrive_hold2 0 0 0 vdda vdda bn_hold2 sky130_fd_sc_hd__inv_2
xdrive_hold1 0 0 0 vdda vdda bn_hold1 sky130_fd_sc_hd__inv_2
xdrive_hold0 0 0 0 vdda vdda bn_hold0 sky130_fd_sc_hd__inv_2
xdac_hold top_hold bn_hold8 bn_hold7 bn_hold6 bn_hold5 bn_hold4 bn_hold3 bn_hold2 bn_hold1 bn_hold0
+ hold vref_hold 0 cdac
ccomparator_hold top_hold 0 9f
cswitch_hold top_hold 0 2f
.ic v(top_hold)=0.685

* the same step with the strong pull-downs disabled
xdrive_weak8 msb 0 0 vdda vdda bn_weak8 sky130_fd_sc_hd__inv_2
xdrive_weak7 0 0 0 vdda vdda bn_weak7 sky130_fd_sc_hd__inv_2
xdrive_weak6 0 0 0 vdda vdda bn_weak6 sky130_fd_sc_hd__inv_2
xdrive_weak5 0 0 0 vdda vdda bn_weak5 sky130_fd_sc_hd__inv_2
xdrive_weak4 0 0 0 vdda vdda bn_weak4 sky130_fd_sc_hd__inv_2
xdrive_weak3 0 0 0 vdda vdda bn_weak3 sky130_fd_sc_hd__inv_2
xdrive_weak2 0 0 0 vdda vdda bn_weak2 sky130_fd_sc_hd__inv_2
xdrive_weak1 0 0 0 vdda vdda bn_weak1 sky130_fd_sc_hd__inv_2
xdrive_weak0 0 0 0 vdda vdda bn_weak0 sky130_fd_sc_hd__inv_2
xdac_weak top_weak bn_weak8 bn_weak7 bn_weak6 bn_weak5 bn_weak4 bn_weak3 bn_weak2 bn_weak1 bn_weak0
+ 0 vref_weak 0 cdac
ccomparator_weak top_weak 0 9f
cswitch_weak top_weak 0 2f
.ic v(top_weak)=0.685

* release at the start of tracking
* The side converted a 0.5 V sample to full code, so every bottom plate starts on VREF
* and the top plate near 1.35 V. Tracking starts at 40 ns, the code is released at
* 102.5 ns and the switch samples again at 227.5 ns.
vinput input_source 0 0.5
rinput input_source input 50
vphis phis_source 0 pwl(0 0 40n 0 40.2n {vdd} 227.5n {vdd} 227.7n 0)
rphis phis_source phis 50
vphisb phisb_source 0 pwl(0 {vdd} 40n {vdd} 40.2n 0 227.5n 0 227.7n {vdd})
rphisb phisb_source phisb 50
vcode code_source 0 pwl(0 {vdd} 102.5n {vdd} 102.7n 0)
rcode code_source code 50
xdrive_release8 code 0 0 vdda vdda bn_release8 sky130_fd_sc_hd__inv_2
xdrive_release7 code 0 0 vdda vdda bn_release7 sky130_fd_sc_hd__inv_2
xdrive_release6 code 0 0 vdda vdda bn_release6 sky130_fd_sc_hd__inv_2
xdrive_release5 code 0 0 vdda vdda bn_release5 sky130_fd_sc_hd__inv_2
xdrive_release4 code 0 0 vdda vdda bn_release4 sky130_fd_sc_hd__inv_2
xdrive_release3 code 0 0 vdda vdda bn_release3 sky130_fd_sc_hd__inv_2
xdrive_release2 code 0 0 vdda vdda bn_release2 sky130_fd_sc_hd__inv_2
xdrive_release1 code 0 0 vdda vdda bn_release1 sky130_fd_sc_hd__inv_2
xdrive_release0 code 0 0 vdda vdda bn_release0 sky130_fd_sc_hd__inv_2
xswitch input top_release phis phisb vdda 0 bootstrap_switch
xdac_release top_release bn_release8 bn_release7 bn_release6 bn_release5 bn_release4 bn_release3
+ bn_release2 bn_release1 bn_release0 phisb vref_release 0 cdac
ccomparator_release top_release 0 9f
.ic v(top_release)=1.35

.tran 0.1n 240n 0 0.5n
.control
set num_threads=1
save top_hold top_weak top_release input xdac_release.bottom8 vreference_release#branch
run

* settling 25 ns after the MSB edge
meas tran hold_early find v(top_hold) at=35.1n
meas tran hold_final find v(top_hold) at=210n
meas tran weak_early find v(top_weak) at=35.1n
meas tran weak_final find v(top_weak) at=210n
let msb_step = hold_final - 0.685
let msb_error = abs(hold_early - hold_final)*1000
let weak_error = abs(weak_early - weak_final)*1000
echo "msb_step_v = $&msb_step"
echo "msb_error_mv = $&msb_error"
echo "msb_error_weak_mv = $&weak_error"

* release dip below the input, and the residue at the sampling edge
let below = v(input) - v(top_release)
meas tran dip max below from=102.5n to=200n
meas tran residue find below at=227.4n
meas tran edge_start when v(xdac_release.bottom8)=1.08 td=102.5n fall=1
meas tran edge_end when v(xdac_release.bottom8)=0.12 td=102.5n fall=1
let residue_mv = residue*1000
let edge = (edge_end - edge_start)*1e9
echo "release_dip_v = $&dip"
echo "release_residue_mv = $&residue_mv"
echo "release_edge_ns = $&edge"

* pull-up leakage once every bit is low
meas tran leak avg i(vreference_release) from=200n to=225n
let leak_na = abs(leak)*1e9
echo "vref_leak_na = $&leak_na"
.endc
.end
