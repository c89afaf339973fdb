* Hoysar model parameters: sampler transfer and feedthrough

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic vddd 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10

* input levels through 50 ohm
* Sample k tracks from (k + 1) us and is taken near (k + 1.25) us. Its level is set
* at (k + 0.9) us, after the tenth decision instant of the sample before.
* Sample 0 leads in. Samples 1 to 9 step from -0.8 V to +0.8 V differential.
* Sample 10 starts at 0 V and steps up by 0.4 V 100 ns after its edge, while the
* switches hold; sample 11 starts at 0.4 V and steps back down.
.param vcm = 0.9
vinp sourcep 0 pwl(0 {vcm-0.4}
+ 2.9u {vcm-0.4} 2.901u {vcm-0.3}
+ 3.9u {vcm-0.3} 3.901u {vcm-0.2}
+ 4.9u {vcm-0.2} 4.901u {vcm-0.1}
+ 5.9u {vcm-0.1} 5.901u {vcm}
+ 6.9u {vcm} 6.901u {vcm+0.1}
+ 7.9u {vcm+0.1} 7.901u {vcm+0.2}
+ 8.9u {vcm+0.2} 8.901u {vcm+0.3}
+ 9.9u {vcm+0.3} 9.901u {vcm+0.4}
+ 10.9u {vcm+0.4} 10.901u {vcm}
+ 11.35u {vcm} 11.351u {vcm+0.2}
+ 12.35u {vcm+0.2} 12.351u {vcm})
vinn sourcen 0 pwl(0 {vcm+0.4}
+ 2.9u {vcm+0.4} 2.901u {vcm+0.3}
+ 3.9u {vcm+0.3} 3.901u {vcm+0.2}
+ 4.9u {vcm+0.2} 4.901u {vcm+0.1}
+ 5.9u {vcm+0.1} 5.901u {vcm}
+ 6.9u {vcm} 6.901u {vcm-0.1}
+ 7.9u {vcm-0.1} 7.901u {vcm-0.2}
+ 8.9u {vcm-0.2} 8.901u {vcm-0.3}
+ 9.9u {vcm-0.3} 9.901u {vcm-0.4}
+ 10.9u {vcm-0.4} 10.901u {vcm}
+ 11.35u {vcm} 11.351u {vcm-0.2}
+ 12.35u {vcm-0.2} 12.351u {vcm})
rinp sourcep vinp 50
rinn sourcen vinn 50

* clock held low
* Only the 1 MS/s sampling edges switch, so the comparator stays in reset.
vclock clocksource 0 0
rclock clocksource clk 50

* sampling request
vsample samplesource 0 pulse(0 {vdd} 1u 0.2n 0.2n 250n 1u)
xbsample samplesource 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xbconv 0 0 0 vddd vddd conv sky130_fd_sc_hd__buf_2

* MSB of both sides
* Raised 62.5 ns after each sampling edge, as after the first decision, and
* released 62.5 ns after the next track starts, as the logic does.
vmsb msbsource 0 pulse(0 {vdd} 1.3127u 0.2n 0.2n 749.8n 1u)
xbdp8 msbsource 0 0 vddd vddd dacp8 sky130_fd_sc_hd__buf_2
xbdn8 msbsource 0 0 vddd vddd dacn8 sky130_fd_sc_hd__buf_2
xbdp7 0 0 0 vddd vddd dacp7 sky130_fd_sc_hd__buf_2
xbdp6 0 0 0 vddd vddd dacp6 sky130_fd_sc_hd__buf_2
xbdp5 0 0 0 vddd vddd dacp5 sky130_fd_sc_hd__buf_2
xbdp4 0 0 0 vddd vddd dacp4 sky130_fd_sc_hd__buf_2
xbdp3 0 0 0 vddd vddd dacp3 sky130_fd_sc_hd__buf_2
xbdp2 0 0 0 vddd vddd dacp2 sky130_fd_sc_hd__buf_2
xbdp1 0 0 0 vddd vddd dacp1 sky130_fd_sc_hd__buf_2
xbdp0 0 0 0 vddd vddd dacp0 sky130_fd_sc_hd__buf_2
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
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ compp compn clkl vdda 0 hoysar
.include $ROOT/circuit/hoysar.sp

* comparator output loads
xloadp compp 0 0 vddd vddd loadp sky130_fd_sc_hd__inv_1
xloadn compn 0 0 vddd vddd loadn sky130_fd_sc_hd__inv_1

.tran 1n 12.85u 0 5n
.control
set num_threads=1
save xadc.topp xadc.topn xadc.phis sourcep sourcen supply
run
rusage time

* read each sample
* The sampling edge is the fall of phis through half the supply. The held
* difference is read at the first decision instant, 31.25 ns after it.
let half = v(supply)[0]/2
let held = v(xadc.topp) - v(xadc.topn)
let source = v(sourcep) - v(sourcen)
let k = 1
while k < 12
  let fall = k + 1
  unlet edge held_first source_first
  meas tran edge when v(xadc.phis)=$&half fall=$&fall
  let first = edge + 31.25n
  meas tran held_first find held at=$&first
  meas tran source_first find source at=$&edge
  let sampler_source_$&k = source_first
  let sampler_held_$&k = held_first
  print sampler_source_$&k sampler_held_$&k
  let k = k + 1
end

* drift while the switches hold
* From 98 ns after the edge, just before the steps of samples 10 and 11, to the
* tenth decision instant, 593.75 ns after the edge. Samples 5 (0 V) and 7 (0.4 V)
* hold the same levels with no step.
compose drifted values 5 7 10 11
let j = 0
while j < 4
  let k = drifted[j]
  let fall = k + 1
  unlet edge held_before held_tenth source_before source_tenth
  meas tran edge when v(xadc.phis)=$&half fall=$&fall
  let before = edge + 98n
  let tenth = edge + 593.75n
  meas tran held_before find held at=$&before
  meas tran held_tenth find held at=$&tenth
  meas tran source_before find source at=$&before
  meas tran source_tenth find source at=$&tenth
  let sampler_drift_$&k = held_tenth - held_before
  let sampler_step_$&k = source_tenth - source_before
  print sampler_drift_$&k sampler_step_$&k
  let j = j + 1
end
.endc
.end
