* Hoysar model parameters: comparator offset, kick and integration time

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.option reltol=1e-5

* supplies and clock
* Evaluation m runs from 31.25 ns + m*62.5 ns to the next clock fall.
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

* plate levels
* Cycle 0 leads in at 0.9 V. Cycles 1 to 15 search the offset at 0.9 V common mode
* and cycles 16 to 30 at 1.35 V. Cycles 31 and 32 hold the plates 0.27 V apart
* either way at 1.115 V, for the kick's differential part.
vcommon common 0 pwl(0 0.9 1010n 0.9 1011n 1.35 1947.5n 1.35 1948.5n 1.115)
vfixed fixed 0 pwl(0 0 1947.5n 0 1948.5n 0.27 2010n 0.27 2011n -0.27)
bdifference difference 0 v = v(fixed) + v(search_low)*v(in_low) + v(search_high)*v(in_high)
bplate_p plate_p 0 v = v(common) + v(difference)/2
bplate_n plate_n 0 v = v(common) - v(difference)/2

* offset searches
* A binary search of the plate difference, one step in each reset phase: down when
* the last decision was inp, up when it was inn. A window of exactly 3 ns area feeds
* the 1 nF integrator 1 ns after each evaluation, and the step halves from 32 mV,
* so fifteen decisions reach +/-64 mV and end within 2 uV of the threshold.
.param first_step = 32m
vin_low in_low 0 pwl(0 1 1010n 1 1011n 0)
vin_high in_high 0 pwl(0 0 1010n 0 1011n 1 1947.5n 1 1948.5n 0)
vwindow window 0 pwl(0 0 125n 0 126n 0 126.1n 1 129n 1 129.1n 0 187.5n 0 r=125n)
bstep_low 0 search_low i = 1n/3n * v(window) * v(in_low) * {first_step} * pow(0.5, floor((time - 62.5n)/62.5n) - 1)
+ * (1 - 2*u(v(outp) - v(outn)))
bstep_high 0 search_high i = 1n/3n * v(window) * v(in_high) * {first_step} * pow(0.5, floor((time - 1000n)/62.5n) - 1)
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

.tran 0.05n 2063n 0 0.1n
.control
set num_threads=1
save clock inp inn vdda supply search_low search_high xdut.latch_p xdut.latch_n
run
rusage time

* offsets from the searches
* Each is read 4 ns after its last half step.
meas tran offset_low find v(search_low) at=1008n
meas tran offset_high find v(search_high) at=1945.5n
let comparator_offset_low_v = offset_low
let comparator_offset_high_v = offset_high
print comparator_offset_low_v comparator_offset_high_v

* kick of an evaluation
* The plates are read 0.3 ns before the clock rises and 0.3 ns before it falls.
* meas keeps seven digits, so the differential part is read from the plate
* difference itself, not from two plate voltages near 1 V.
let spread = v(inp) - v(inn)
compose kicked values 12 13 14 15 27 28 29 30 31 32
let j = 0
while j < 10
  let m = kicked[j]
  let before = 30.95e-9 + 62.5e-9*m
  let after = 62.2e-9 + 62.5e-9*m
  unlet p0 p1 n0 n1 spread0 spread1
  meas tran p0 find v(inp) at=$&before
  meas tran p1 find v(inp) at=$&after
  meas tran n0 find v(inn) at=$&before
  meas tran n1 find v(inn) at=$&after
  meas tran spread0 find spread at=$&before
  meas tran spread1 find spread at=$&after
  let kick_common_$&m = (p1 - p0 + n1 - n0)/2
  let kick_spread_$&m = spread0
  let kick_difference_$&m = spread1 - spread0
  print kick_common_$&m kick_spread_$&m kick_difference_$&m
  let j = j + 1
end

* integration time of the last evaluation of each search
* From the clock's mid-swing to the latch nodes' mean falling 10 mV below the
* supply, when the latch's NMOS pair starts to conduct and regeneration begins.
let half = v(supply)[0]/2
let latch_drop = (v(xdut.latch_p) + v(xdut.latch_n))/2 - v(vdda)
compose timed values 15 30
let j = 0
while j < 2
  let m = timed[j]
  let start = 30e-9 + 62.5e-9*m
  unlet clock_rise latch_start
  meas tran clock_rise when v(clock)=$&half rise=1 td=$&start
  meas tran latch_start when latch_drop=-10m fall=1 td=$&clock_rise
  let integration_$&m = latch_start - clock_rise
  print integration_$&m
  let j = j + 1
end
.endc
.end
