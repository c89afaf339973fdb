* Hoysar model parameters: offset against common mode of one mismatched comparator

.include $MISMATCH_HEADER
.include $SIGNOFF_NETLIST

.option reltol=1e-5

* supplies and clock
* Evaluation m runs from 31.25 ns + m*62.5 ns to the next clock fall.
vsupply supply 0 {vdd}
rsupply supply vdda 1
vclock clock_source 0 pulse(0 {vdd} 31.25n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clock 50

* comparator and its loads
* Placed first, so that it draws the first numbers of the seed.
xdut inp inn clock outp outn vdda 0 comparator
xload_p outp 0 0 vdda vdda load_p sky130_fd_sc_hd__inv_1
xload_n outn 0 0 vdda vdda load_n sky130_fd_sc_hd__inv_1
.ic v(outp)=0 v(outn)={vdd} v(search)=0

* top plates
* Each input is a kit MIM capacitor of the DAC top plate's area, with the switch
* junction and wiring. The plates are driven from 5 ns to 25 ns of each reset
* phase and float through every evaluation, as in hold.
xplate_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=$PLATE_SIDE l=$PLATE_SIDE
xplate_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=$PLATE_SIDE l=$PLATE_SIDE
cswitch_p inp 0 2f
cswitch_n inn 0 2f
cwire_p inp 0 6f
cwire_n inn 0 6f
vtrack track 0 pulse(0 1 5n 0.1n 0.1n 19.9n 62.5n)
splate_p plate_p inp track 0 plate_switch
splate_n plate_n inn track 0 plate_switch
.model plate_switch sw vt=0.5 vh=0 ron=50 roff=1e12

* plate levels
* Cycle 0 leads in at the first common mode, where the first search takes the
* next first_steps cycles. Each later common mode has one search of next_steps
* cycles, set 2 ns into the reset phase of its first cycle.
vcommon common 0 pwl($COMMON_LEVELS)
bplate_p plate_p 0 v = v(common) + v(search)/2
bplate_n plate_n 0 v = v(common) - v(search)/2

* offset searches
* A binary search of the plate difference, one step in each reset phase: down
* when the last decision was inp, up when it was inn. A window of exactly 3 ns
* area feeds the 1 nF integrator 1 ns after each evaluation. The first search
* starts from 0 V and halves its step in each window, and each later search
* starts from the last offset and does the same with its own first step, so
* every search ends on the same last step.
.param first_step = $FIRST_STEP
.param first_steps = $FIRST_STEPS
.param next_step = $NEXT_STEP
.param next_steps = $NEXT_STEPS
vwindow window 0 pwl(0 0 125n 0 126n 0 126.1n 1 129n 1 129.1n 0 187.5n 0 r=125n)
bcount count 0 v = floor((time - 125n)/62.5n)
bstep step 0 v = v(window) * (v(count) < {first_steps} ? {first_step} * pow(0.5, v(count))
+ : {next_step} * pow(0.5, v(count) - {first_steps} - {next_steps}*floor((v(count) - {first_steps})/{next_steps})))
bsearch 0 search i = 1n/3n * v(step) * (1 - 2*u(v(outp) - v(outn)))
csearch search 0 1n
rsearch search 0 1e15

.tran 0.05n $STOP 0 0.5n
.control
set num_threads=1
save common search vdda xdut.latch_p xdut.latch_n
run
rusage time

* late decisions in each search
* An evaluation whose latch nodes are less than half the supply apart 1 ns before
* the clock falls is late. Its output latch may keep the last decision, which
* steps the search the wrong way without any other sign.
let spread = abs(v(xdut.latch_p) - v(xdut.latch_n)) - v(vdda)/2
let j = 0
let first = 1
let last = $FIRST_STEPS
while j < $COMMON_COUNT
  let late = 0
  let m = first
  while m <= last
    let at = 62.5e-9*m + 61.5e-9
    unlet margin
    meas tran margin find spread at=$&at
    if margin < 0
      let late = late + 1
    end
    let m = m + 1
  end
  let comparator_late_{$&j} = late
  print comparator_late_{$&j}
  let first = last + 1
  let last = last + $NEXT_STEPS
  let j = j + 1
end

* offset at the end of each search
* Each is read 4 ns after its search's last step, and the common mode in the
* search's last evaluation.
let j = 0
while j < $COMMON_COUNT
  let at = 62.5e-9*(1 + $FIRST_STEPS + $NEXT_STEPS*j) + 8e-9
  let during = at - 20e-9
  unlet level offset
  meas tran level find v(common) at=$&during
  meas tran offset find v(search) at=$&at
  let comparator_common_{$&j}_v = level
  let comparator_offset_{$&j}_v = offset
  print comparator_common_{$&j}_v comparator_offset_{$&j}_v
  let j = j + 1
end
.endc
.end
