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

* start of tracking from a held 1.3 V onto a 0.5 V input (R13)
* This side converted a sample near its upper full scale to code 0, so every bottom plate
* is low and the top plate holds 1.3 V. Tracking starts at 20.5 ns through the clock
* phases, and the top plate falls towards 0.5 V. The other side raised all nine bits on a
* 0.5 V sample and now tracks 1.3 V; its code is released at the start of cycle 1.
vfall_input fall_input_source 0 0.5
rfall_input fall_input_source fall_input 50
vraised_input raised_input_source 0 1.3
rraised_input raised_input_source raised_input 50
vfall_reference fall_reference 0 1.2
rfall_reference fall_reference vref_fall 10
vraised_reference raised_reference 0 1.2
rraised_reference raised_reference vref_raised 10
vsample sample_source 0 pwl(0 0 20n 0 20.2n {vdd})
xbuffer_sample sample_source 0 0 vdda vdda sample sky130_fd_sc_hd__buf_2
vraised_code raised_code_source 0 pwl(0 {vdd} 82.5n {vdd} 82.7n 0)
xbuffer_code raised_code_source 0 0 vdda vdda raised_code sky130_fd_sc_hd__buf_2
xphases 0 sample 0 bn_fall8 bn_raised8 phis_track phisb_track hold_track phic clkl vdda 0 clock_phases
xswitch_fall fall_input top_fall phis_track phisb_track vdda 0 bootstrap_switch
xswitch_raised raised_input top_raised phis_track phisb_track vdda 0 bootstrap_switch
xdrive_fall8 0 0 0 vdda vdda bn_fall8 sky130_fd_sc_hd__inv_2
xdrive_fall7 0 0 0 vdda vdda bn_fall7 sky130_fd_sc_hd__inv_2
xdrive_fall6 0 0 0 vdda vdda bn_fall6 sky130_fd_sc_hd__inv_2
xdrive_fall5 0 0 0 vdda vdda bn_fall5 sky130_fd_sc_hd__inv_2
xdrive_fall4 0 0 0 vdda vdda bn_fall4 sky130_fd_sc_hd__inv_2
xdrive_fall3 0 0 0 vdda vdda bn_fall3 sky130_fd_sc_hd__inv_2
xdrive_fall2 0 0 0 vdda vdda bn_fall2 sky130_fd_sc_hd__inv_2
xdrive_fall1 0 0 0 vdda vdda bn_fall1 sky130_fd_sc_hd__inv_2
xdrive_fall0 0 0 0 vdda vdda bn_fall0 sky130_fd_sc_hd__inv_2
xdrive_raised8 raised_code 0 0 vdda vdda bn_raised8 sky130_fd_sc_hd__inv_2
xdrive_raised7 raised_code 0 0 vdda vdda bn_raised7 sky130_fd_sc_hd__inv_2
xdrive_raised6 raised_code 0 0 vdda vdda bn_raised6 sky130_fd_sc_hd__inv_2
xdrive_raised5 raised_code 0 0 vdda vdda bn_raised5 sky130_fd_sc_hd__inv_2
xdrive_raised4 raised_code 0 0 vdda vdda bn_raised4 sky130_fd_sc_hd__inv_2
xdrive_raised3 raised_code 0 0 vdda vdda bn_raised3 sky130_fd_sc_hd__inv_2
xdrive_raised2 raised_code 0 0 vdda vdda bn_raised2 sky130_fd_sc_hd__inv_2
xdrive_raised1 raised_code 0 0 vdda vdda bn_raised1 sky130_fd_sc_hd__inv_2
xdrive_raised0 raised_code 0 0 vdda vdda bn_raised0 sky130_fd_sc_hd__inv_2
xdac_fall top_fall bn_fall8 bn_fall7 bn_fall6 bn_fall5 bn_fall4 bn_fall3 bn_fall2 bn_fall1 bn_fall0
+ hold_track vref_fall 0 cdac
xdac_raised top_raised bn_raised8 bn_raised7 bn_raised6 bn_raised5 bn_raised4 bn_raised3
+ bn_raised2 bn_raised1 bn_raised0 hold_track vref_raised 0 cdac
ccomparator_fall top_fall 0 9f
ccomparator_raised top_raised 0 9f
cwire_fall top_fall 0 6f
cwire_raised top_raised 0 6f
.ic v(top_fall)=1.3 v(top_raised)=1.35

* every bit raised at once in hold
* All nine plates leave VSS together, as when every decision raises one side. Each
* driver is fed by a kit buffer, as by the logic.
vrise_reference rise_reference 0 1.2
rrise_reference rise_reference vref_rise 10
vrise_code rise_code 0 pwl(0 0 10n 0 10.2n {vdd})
xbuffer_rise8 rise_code 0 0 vdda vdda rise8 sky130_fd_sc_hd__buf_2
xbuffer_rise7 rise_code 0 0 vdda vdda rise7 sky130_fd_sc_hd__buf_2
xbuffer_rise6 rise_code 0 0 vdda vdda rise6 sky130_fd_sc_hd__buf_2
xbuffer_rise5 rise_code 0 0 vdda vdda rise5 sky130_fd_sc_hd__buf_2
xbuffer_rise4 rise_code 0 0 vdda vdda rise4 sky130_fd_sc_hd__buf_2
xbuffer_rise3 rise_code 0 0 vdda vdda rise3 sky130_fd_sc_hd__buf_2
xbuffer_rise2 rise_code 0 0 vdda vdda rise2 sky130_fd_sc_hd__buf_2
xbuffer_rise1 rise_code 0 0 vdda vdda rise1 sky130_fd_sc_hd__buf_2
xbuffer_rise0 rise_code 0 0 vdda vdda rise0 sky130_fd_sc_hd__buf_2
xdrive_rise8 rise8 0 0 vdda vdda bn_rise8 sky130_fd_sc_hd__inv_2
xdrive_rise7 rise7 0 0 vdda vdda bn_rise7 sky130_fd_sc_hd__inv_2
xdrive_rise6 rise6 0 0 vdda vdda bn_rise6 sky130_fd_sc_hd__inv_2
xdrive_rise5 rise5 0 0 vdda vdda bn_rise5 sky130_fd_sc_hd__inv_2
xdrive_rise4 rise4 0 0 vdda vdda bn_rise4 sky130_fd_sc_hd__inv_2
xdrive_rise3 rise3 0 0 vdda vdda bn_rise3 sky130_fd_sc_hd__inv_2
xdrive_rise2 rise2 0 0 vdda vdda bn_rise2 sky130_fd_sc_hd__inv_2
xdrive_rise1 rise1 0 0 vdda vdda bn_rise1 sky130_fd_sc_hd__inv_2
xdrive_rise0 rise0 0 0 vdda vdda bn_rise0 sky130_fd_sc_hd__inv_2
xdac_rise top_rise bn_rise8 bn_rise7 bn_rise6 bn_rise5 bn_rise4 bn_rise3 bn_rise2 bn_rise1 bn_rise0
+ hold vref_rise 0 cdac
ccomparator_rise top_rise 0 9f
cswitch_rise top_rise 0 2f
.ic v(top_rise)=0.5

.tran 0.1n 240n 0 0.5n
.control
set num_threads=1
save top_hold top_weak top_release input xdac_release.bottom8 vreference_release#branch
save top_fall top_raised fall_input hold_track vdda vref_fall vref_raised
+ bn_fall8 bn_fall7 bn_fall6 bn_fall5 bn_fall4 bn_fall3 bn_fall2 bn_fall1 bn_fall0
+ bn_raised8 bn_raised7 bn_raised6 bn_raised5 bn_raised4 bn_raised3 bn_raised2 bn_raised1 bn_raised0
+ xdac_fall.bottom8 xdac_fall.bottom7 xdac_fall.bottom6 xdac_fall.bottom5 xdac_fall.bottom4
+ xdac_fall.bottom3 xdac_fall.bottom2 xdac_fall.bottom1 xdac_fall.bottom0
+ xdac_fall.strong8 xdac_fall.strong7 xdac_fall.strong6 xdac_fall.strong5 xdac_fall.strong4
+ xdac_fall.strong3 xdac_fall.strong2 xdac_fall.strong1 xdac_fall.strong0
+ xdac_raised.bottom8 xdac_raised.bottom7 xdac_raised.bottom6 xdac_raised.bottom5 xdac_raised.bottom4
+ xdac_raised.bottom3 xdac_raised.bottom2 xdac_raised.bottom1 xdac_raised.bottom0
+ xdac_raised.strong8 xdac_raised.strong7 xdac_raised.strong6 xdac_raised.strong5 xdac_raised.strong4
+ xdac_raised.strong3 xdac_raised.strong2 xdac_raised.strong1 xdac_raised.strong0
save top_rise hold vref_rise
+ bn_rise8 bn_rise7 bn_rise6 bn_rise5 bn_rise4 bn_rise3 bn_rise2 bn_rise1 bn_rise0
+ xdac_rise.bottom8 xdac_rise.bottom7 xdac_rise.bottom6 xdac_rise.bottom5 xdac_rise.bottom4
+ xdac_rise.bottom3 xdac_rise.bottom2 xdac_rise.bottom1 xdac_rise.bottom0
+ xdac_rise.strong8 xdac_rise.strong7 xdac_rise.strong6 xdac_rise.strong5 xdac_rise.strong4
+ xdac_rise.strong3 xdac_rise.strong2 xdac_rise.strong1 xdac_rise.strong0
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

* lowest bottom plate and oxide peak of the three DACs that move (R13)
* The loop takes every MOSFET of the cdac netlist with its gate, drain, source and bulk.
let enable_fall = v(hold_track)
let enable_raised = v(hold_track)
let enable_rise = v(hold)
let reference_fall = v(vref_fall)
let reference_raised = v(vref_raised)
let reference_rise = v(vref_rise)
foreach case fall raised rise
  let enable = enable_{$case}
  let reference = reference_{$case}
  let lowest = 10
  let worst = 0*time
  foreach bit 8 7 6 5 4 3 2 1 0
    let plate = v(xdac_{$case}.bottom{$bit})
    let drive = v(bn_{$case}{$bit})
    let series = v(xdac_{$case}.strong{$bit})
    let low = vecmin(plate)
    if low < lowest
      let lowest = low
    end
    * xpull_up: gate bn, drain bottom, source and bulk vref
    let a = abs(drive - plate)
    let worst = (worst + a + abs(worst - a))/2
    let a = abs(drive - reference)
    let worst = (worst + a + abs(worst - a))/2
    * xweak: gate bn, drain bottom, source and bulk vss
    * xedge: gate bn, drain, source and bulk vss
    let a = abs(drive)
    let worst = (worst + a + abs(worst - a))/2
    * xstrong: gate bn, drain bottom, source strong, bulk vss
    let a = abs(drive - series)
    let worst = (worst + a + abs(worst - a))/2
    * xenable: gate hold, drain strong, source and bulk vss
    let a = abs(enable - series)
    let worst = (worst + a + abs(worst - a))/2
    let a = abs(enable)
    let worst = (worst + a + abs(worst - a))/2
  end
  let lowest_{$case} = lowest
  let peak_{$case} = vecmax(worst)
end

* start of tracking onto 0.5 V, both sides
let track_lowest = lowest_fall
if lowest_raised < track_lowest
  let track_lowest = lowest_raised
end
let track_peak = peak_fall
if peak_raised > track_peak
  let track_peak = peak_raised
end
echo "track_start_bottom_lowest_v = $&track_lowest"
echo "track_start_dac_peak_v = $&track_peak"

* every bit raised at once
echo "rise_bottom_lowest_v = $&lowest_rise"
echo "rise_dac_peak_v = $&peak_rise"

* release of the raised side, 90 to 10 % of VREF
meas tran raised_start when v(xdac_raised.bottom8)=1.08 td=82.5n fall=1
meas tran raised_end when v(xdac_raised.bottom8)=0.12 td=82.5n fall=1
let raised_edge = (raised_end - raised_start)*1e9
echo "track_start_release_edge_ns = $&raised_edge"
.endc
.end
