* Comparator decision, kick and offset testbench

.option reltol=1e-5

* supplies and clock
* Evaluation k runs from 31.25 ns + k*62.5 ns to the next clock fall.
vsupply supply 0 {vdd}
rsupply supply vdda 1
vclock clock_source 0 pulse(0 {vdd} 31.25n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clock 50
vreference reference 0 1.2

* top plates
* Each input is a real DAC top plate with its bottom plates held low, plus the
* switch junction and the top-level wiring. The plates are driven from 5 ns to
* 25 ns of each reset phase and float through every evaluation, as in hold.
* The ideal switch stands in for the sampling switch, which is off while the
* comparator evaluates.
xdac_p inp vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda reference 0 cdac
xdac_n inn vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda reference 0 cdac
cswitch_p inp 0 2f
cswitch_n inn 0 2f
cwire_p inp 0 6f
cwire_n inn 0 6f
vtrack track 0 pulse(0 1 5n 0.1n 0.1n 19.9n 62.5n)
splate_p plate_p inp track 0 plate_switch
splate_n plate_n inn track 0 plate_switch
.model plate_switch sw vt=0.5 vh=0 ron=50 roff=1e12

* common modes
* The MSB is decided at the input's own common mode, every later decision with the
* top plates about 0.45 V higher. The input's range is 0.80 V to 1.00 V.
.param vcm = 0.9
.param vcm_low = 0.8
.param vcm_high = 1.0
.param top_shift = 0.45

* plate levels
* Cycles 0 to 7: decisions of +/-0.2 mV, four at the input's common mode and four at
* the later decisions' one. These hold only without mismatch, since a mismatch
* sample's offset is several mV.
* Cycles 8 to 23 and 24 to 39: offset searches at the same two common modes.
* Cycle 40: the plates 0.27 V apart at 0.98 V and 1.25 V.
* Cycles 41 to 52: +/-0.2 mV at the bottom of the input range, at the top plates'
* common mode for the top of the range, and 50 mV below the range.
* Cycles 53 to 68: +/-2 uV at the four common modes of the range's decisions.
vcommon common 0 pwl(0 {vcm} 260n {vcm} 261n {vcm+top_shift} 510n {vcm+top_shift}
+ 511n {vcm} 1510n {vcm} 1511n {vcm+top_shift} 2510n {vcm+top_shift} 2511n 1.115
+ 2571.5n 1.115 2572.5n {vcm_low} 2821.5n {vcm_low} 2822.5n {vcm_high+top_shift}
+ 3071.5n {vcm_high+top_shift} 3072.5n {vcm_low-0.05} 3321.5n {vcm_low-0.05}
+ 3322.5n {vcm_low} 3571.5n {vcm_low} 3572.5n {vcm} 3821.5n {vcm} 3822.5n {vcm+top_shift}
+ 4071.5n {vcm+top_shift} 4072.5n {vcm_high+top_shift})
vfixed fixed 0 pwl(0 -0.2m 72.5n -0.2m 73.5n 0.2m 135n 0.2m 136n -0.2m 197.5n -0.2m 198.5n 0.2m
+ 260n 0.2m 261n -0.2m 322.5n -0.2m 323.5n 0.2m 385n 0.2m 386n -0.2m 447.5n -0.2m 448.5n 0.2m
+ 510n 0.2m 511n 0 2510n 0 2511n -0.27
+ 2571.5n -0.27 2572.5n 0.2m 2634n 0.2m 2635n -0.2m 2696.5n -0.2m 2697.5n 0.2m
+ 2759n 0.2m 2760n -0.2m 2821.5n -0.2m 2822.5n 0.2m 2884n 0.2m 2885n -0.2m
+ 2946.5n -0.2m 2947.5n 0.2m 3009n 0.2m 3010n -0.2m 3071.5n -0.2m 3072.5n 0.2m
+ 3134n 0.2m 3135n -0.2m 3196.5n -0.2m 3197.5n 0.2m 3259n 0.2m 3260n -0.2m
+ 3321.5n -0.2m 3322.5n 2u 3384n 2u 3385n -2u 3446.5n -2u 3447.5n 2u 3509n 2u 3510n -2u
+ 3571.5n -2u 3572.5n 2u 3634n 2u 3635n -2u 3696.5n -2u 3697.5n 2u 3759n 2u 3760n -2u
+ 3821.5n -2u 3822.5n 2u 3884n 2u 3885n -2u 3946.5n -2u 3947.5n 2u 4009n 2u 4010n -2u
+ 4071.5n -2u 4072.5n 2u 4134n 2u 4135n -2u 4196.5n -2u 4197.5n 2u 4259n 2u 4260n -2u)
bdifference difference 0 v = v(fixed) + v(search_low)*v(in_low) + v(search_high)*v(in_high)
bplate_p plate_p 0 v = v(common) + v(difference)/2
bplate_n plate_n 0 v = v(common) - v(difference)/2

* offset searches
* A binary search of the plate difference, one step in each reset phase: down when the
* last decision was inp, up when it was inn. A window of exactly 3 ns area feeds the
* 1 nF integrator, so the step halves from 32 mV in the window before cycle j = 1.
.param first_step = 32m
vin_low in_low 0 pwl(0 0 510n 0 511n 1 1510n 1 1511n 0)
vin_high in_high 0 pwl(0 0 1510n 0 1511n 1 2510n 1 2511n 0)
vwindow_low window_low 0 pwl(0 0 562.5n 0 563.5n 0 563.6n 1 566.5n 1 566.6n 0 625n 0 r=562.5n)
vwindow_high window_high 0 pwl(0 0 1562.5n 0 1563.5n 0 1563.6n 1 1566.5n 1 1566.6n 0 1625n 0 r=1562.5n)
bstep_low 0 search_low i = 1n/3n * v(window_low) * v(in_low) * {first_step} * pow(0.5, floor((time - 500n)/62.5n) - 1)
+ * (1 - 2*u(v(outp) - v(outn)))
bstep_high 0 search_high i = 1n/3n * v(window_high) * v(in_high) * {first_step} * pow(0.5, floor((time - 1500n)/62.5n) - 1)
+ * (1 - 2*u(v(outp) - v(outn)))
csearch_low search_low 0 1n
csearch_high search_high 0 1n
rsearch_low search_low 0 1e15
rsearch_high search_high 0 1e15

* comparator and its loads
xdut inp inn clock outp outn vdda 0 comparator
xload_p outp 0 0 vdda vdda load_p sky130_fd_sc_hd__inv_1
xload_n outn 0 0 vdda vdda load_n sky130_fd_sc_hd__inv_1
.ic v(outp)=0 v(outn)={vdd} v(search_low)=0 v(search_high)=0

.tran 0.05n 4312.5n 0 0.1n
.control
set num_threads=1
save clock outp outn inp inn supply vsupply#branch search_low search_high
run
rusage time

* check every decision and time those that toggle the outputs
* Blocks of four decisions share a common mode and alternate in sign, so each right
* decision toggles the outputs. Blocks 0 to 4 carry +/-0.2 mV (the input's and the
* later decisions' common modes, the range's bottom and its top plates, 50 mV below
* the range), blocks 5 to 8 +/-2 uV. A decision is timed only when it and the one
* before it are right, since otherwise the outputs do not toggle.
let rail = v(supply)[0]
let half = rail/2
let worst = vector(9)
let errors = 0
let errors_2uv = 0
let previous_right = 1
let k = 0
while k < 69
  if k = 8
    let k = 41
  end
  if k < 8
    let block = floor(k/4)
    let wanted = k - 2*floor(k/2)
  else
    let block = 2 + floor((k - 41)/4)
    let wanted = 1 - (k - 41) + 2*floor((k - 41)/2)
  end
  let edge = 31.35e-9 + 62.5e-9*k
  let late = edge + 30e-9
  unlet level toggle
  meas tran level find v(outp) at=$&late
  let got = 0
  if level > half
    let got = 1
  end
  let right = 1
  if got <> wanted
    let right = 0
  end
  if k > 0 & right = 1 & previous_right = 1
    meas tran toggle when v(outp)=$&half cross=1 td=$&edge
    let delay = (toggle - edge)*1e9
    if delay < 0 | delay > 30
      let right = 0
    end
    if delay > worst[block]
      let worst[block] = delay
    end
  end
  if k > 0 & previous_right = 0
    let worst[block] = 99
  end
  if right = 0
    let worst[block] = 99
    if block < 5
      let errors = errors + 1
    else
      let errors_2uv = errors_2uv + 1
    end
  end
  let previous_right = right
  let k = k + 1
end
let input_cm = worst[0]
let later_cm = worst[1]
let range_low = worst[2]
let range_high = worst[3]
let below_range = worst[4]
let decision = max(max(input_cm, later_cm), max(range_low, range_high))
let decision_2uv = max(max(worst[5], worst[6]), max(worst[7], worst[8]))
echo "decision_errors = $&errors"
echo "decision_ns_input_cm = $&input_cm"
echo "decision_ns_later_cm = $&later_cm"
echo "decision_ns_range_low = $&range_low"
echo "decision_ns_range_high = $&range_high"
echo "decision_ns_below_range = $&below_range"
echo "decision_ns = $&decision"
echo "decision_2uv_errors = $&errors_2uv"
echo "decision_2uv_ns = $&decision_2uv"

* supply current over one period with a decision, at each common mode
meas tran current_low avg i(vsupply) from=156.25n to=218.75n
meas tran current_high avg i(vsupply) from=406.25n to=468.75n
meas tran current_range_low avg i(vsupply) from=2656.25n to=2718.75n
meas tran current_range_high avg i(vsupply) from=2906.25n to=2968.75n
let supply_low = -current_low*1e6
let supply_high = -current_high*1e6
let supply_range_low = -current_range_low*1e6
let supply_range_high = -current_range_high*1e6
let power = max(max(supply_low, supply_high), max(supply_range_low, supply_range_high))*rail
echo "supply_ua_input_cm = $&supply_low"
echo "supply_ua_later_cm = $&supply_high"
echo "supply_ua_range_low = $&supply_range_low"
echo "supply_ua_range_high = $&supply_range_high"
echo "power_uw = $&power"

* kick of every evaluation
* The plates are read 0.3 ns before the clock rises and 0.3 ns before it falls.
* The peak is the largest move of their difference at any time between the two.
* meas keeps six digits, so the differential kick is read from the difference
* itself, not from two plate voltages near 1 V.
let cycles = 41
let kick_p = vector(cycles)
let kick_n = vector(cycles)
let kick_difference = vector(cycles)
let kick_peak = vector(cycles)
let spread = v(inp) - v(inn)
let k = 0
while k < cycles
  let before = 30.95e-9 + 62.5e-9*k
  let after = 62.2e-9 + 62.5e-9*k
  unlet p0 p1 n0 n1 spread0 spread1 spread_top spread_bottom
  meas tran p0 find v(inp) at=$&before
  meas tran p1 find v(inp) at=$&after
  meas tran n0 find v(inn) at=$&before
  meas tran n1 find v(inn) at=$&after
  meas tran spread0 find spread at=$&before
  meas tran spread1 find spread at=$&after
  meas tran spread_top max spread from=$&before to=$&after
  meas tran spread_bottom min spread from=$&before to=$&after
  let kick_p[k] = (p1 - p0)*1e3
  let kick_n[k] = (n1 - n0)*1e3
  let kick_difference[k] = (spread1 - spread0)*1e3
  let kick_peak[k] = max(spread_top - spread0, spread0 - spread_bottom)*1e3
  let k = k + 1
end

* offsets from the searches
* Each search is read after its last half step, 8 ns after its sixteenth
* decision, so the result lies within 2 uV of the threshold. A result at the edge of the
* +/-64 mV range means the search ran out, and no offset is printed.
meas tran offset_low find v(search_low) at=1508n
meas tran offset_high find v(search_high) at=2508n
let offset_low_mv = offset_low*1e3
let offset_high_mv = offset_high*1e3
let search_failed = 0
if abs(offset_low_mv) > 60 | abs(offset_high_mv) > 60
  let search_failed = 1
end
if search_failed = 0
  echo "offset_0v9_mv = $&offset_low_mv"
  echo "offset_1v35_mv = $&offset_high_mv"
  let offset_shift = offset_high_mv - offset_low_mv
  let offset_drift = abs(offset_shift)
  echo "offset_shift_mv = $&offset_shift"
  echo "offset_drift_mv = $&offset_drift"
else
  echo "error: offset search out of range"
end

* kick near threshold
* The last four evaluations of each search have the plates within 16 uV of the
* threshold. Common mode is their mean; the differential kick is the largest of them.
let lsb = 1.674
let first_low = 20
let first_high = 36
let common_low = 0
let common_high = 0
let difference_low = 0
let difference_high = 0
let peak_low = 0
let peak_high = 0
let k = 0
while k < 4
  let low = first_low + k
  let high = first_high + k
  let common_low = common_low + (kick_p[low] + kick_n[low])/8
  let common_high = common_high + (kick_p[high] + kick_n[high])/8
  let difference_low = max(difference_low, abs(kick_difference[low]))
  let difference_high = max(difference_high, abs(kick_difference[high]))
  let peak_low = max(peak_low, kick_peak[low])
  let peak_high = max(peak_high, kick_peak[high])
  let k = k + 1
end
let difference_low_lsb = difference_low/lsb
let difference_high_lsb = difference_high/lsb
echo "kick_cm_0v9_mv = $&common_low"
echo "kick_diff_0v9_mv = $&difference_low"
echo "kick_diff_0v9_lsb = $&difference_low_lsb"
echo "kick_diff_peak_0v9_mv = $&peak_low"
echo "kick_cm_1v35_mv = $&common_high"
echo "kick_diff_1v35_mv = $&difference_high"
echo "kick_diff_1v35_lsb = $&difference_high_lsb"
echo "kick_diff_peak_1v35_mv = $&peak_high"

* kick with the plates 0.27 V apart
let far_p = kick_p[40]
let far_n = kick_n[40]
let far_difference = kick_difference[40]
echo "kick_far_p_mv = $&far_p"
echo "kick_far_n_mv = $&far_n"
echo "kick_diff_far_mv = $&far_difference"
.endc
.end
