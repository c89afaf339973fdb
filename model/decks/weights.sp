* Hoysar model parameters: DAC bit weights on the converter

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic vddd 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10

* 16 MHz clock through 50 ohm
* Conversion c starts (cycle 0) at 207.5 ns + c us, as in the converter bench after
* reset. Its sampling edge is at the start of cycle 4 and decision k falls in cycle
* 3 + k.
vclock clocksource 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclock clocksource clk 50

* conversion sequence
* Every request changes just after the clock edge that starts its cycle, as the
* logic's outputs do: the clock's own 0.1 ns to mid-swing, about 0.2 ns of clkl,
* the logic's 300 ps and the bridge's 100 ps edge. The kit buffers follow.
.param delay = 0.6n
.param edge = 0.1n
.func cycle(c, j) {207.5n + c*1u + j*62.5n + delay}
* bit i moves at the start of cycle 13 - i, after the decision of cycle 12 - i
.func move(c, i) {cycle(c, 13 - i)}

* sample: cycles 0 to 3; conv: cycles 4 to 13
vsamplel samplel 0 pwl(0 0
+ {cycle(0, 0)} 0 {cycle(0, 0) + edge} {vdd} {cycle(0, 4)} {vdd} {cycle(0, 4) + edge} 0
+ {cycle(1, 0)} 0 {cycle(1, 0) + edge} {vdd} {cycle(1, 4)} {vdd} {cycle(1, 4) + edge} 0
+ {cycle(2, 0)} 0 {cycle(2, 0) + edge} {vdd} {cycle(2, 4)} {vdd} {cycle(2, 4) + edge} 0)
vconvl convl 0 pwl(0 0
+ {cycle(0, 4)} 0 {cycle(0, 4) + edge} {vdd} {cycle(0, 14)} {vdd} {cycle(0, 14) + edge} 0
+ {cycle(1, 4)} 0 {cycle(1, 4) + edge} {vdd} {cycle(1, 14)} {vdd} {cycle(1, 14) + edge} 0
+ {cycle(2, 4)} 0 {cycle(2, 4) + edge} {vdd} {cycle(2, 14)} {vdd} {cycle(2, 14) + edge} 0)

* bit paths
* Conversion 1 converts about -alpha*VREF/3, whose bits rise p8, n7, p6, ..., p0;
* conversions 0 and 2 about +alpha*VREF/3, with n8, p7, n6, ..., n0. Every bit is
* released at the start of cycle 1 of the next conversion.
vdp8l dp8l 0 pwl(0 0 {move(1, 8)} 0 {move(1, 8) + edge} {vdd} {cycle(2, 1)} {vdd} {cycle(2, 1) + edge} 0)
vdp6l dp6l 0 pwl(0 0 {move(1, 6)} 0 {move(1, 6) + edge} {vdd} {cycle(2, 1)} {vdd} {cycle(2, 1) + edge} 0)
vdp4l dp4l 0 pwl(0 0 {move(1, 4)} 0 {move(1, 4) + edge} {vdd} {cycle(2, 1)} {vdd} {cycle(2, 1) + edge} 0)
vdp2l dp2l 0 pwl(0 0 {move(1, 2)} 0 {move(1, 2) + edge} {vdd} {cycle(2, 1)} {vdd} {cycle(2, 1) + edge} 0)
vdp0l dp0l 0 pwl(0 0 {move(1, 0)} 0 {move(1, 0) + edge} {vdd} {cycle(2, 1)} {vdd} {cycle(2, 1) + edge} 0)
vdn7l dn7l 0 pwl(0 0 {move(1, 7)} 0 {move(1, 7) + edge} {vdd} {cycle(2, 1)} {vdd} {cycle(2, 1) + edge} 0)
vdn5l dn5l 0 pwl(0 0 {move(1, 5)} 0 {move(1, 5) + edge} {vdd} {cycle(2, 1)} {vdd} {cycle(2, 1) + edge} 0)
vdn3l dn3l 0 pwl(0 0 {move(1, 3)} 0 {move(1, 3) + edge} {vdd} {cycle(2, 1)} {vdd} {cycle(2, 1) + edge} 0)
vdn1l dn1l 0 pwl(0 0 {move(1, 1)} 0 {move(1, 1) + edge} {vdd} {cycle(2, 1)} {vdd} {cycle(2, 1) + edge} 0)
vdn8l dn8l 0 pwl(0 0 {move(0, 8)} 0 {move(0, 8) + edge} {vdd} {cycle(1, 1)} {vdd} {cycle(1, 1) + edge} 0
+ {move(2, 8)} 0 {move(2, 8) + edge} {vdd})
vdn6l dn6l 0 pwl(0 0 {move(0, 6)} 0 {move(0, 6) + edge} {vdd} {cycle(1, 1)} {vdd} {cycle(1, 1) + edge} 0
+ {move(2, 6)} 0 {move(2, 6) + edge} {vdd})
vdn4l dn4l 0 pwl(0 0 {move(0, 4)} 0 {move(0, 4) + edge} {vdd} {cycle(1, 1)} {vdd} {cycle(1, 1) + edge} 0
+ {move(2, 4)} 0 {move(2, 4) + edge} {vdd})
vdn2l dn2l 0 pwl(0 0 {move(0, 2)} 0 {move(0, 2) + edge} {vdd} {cycle(1, 1)} {vdd} {cycle(1, 1) + edge} 0
+ {move(2, 2)} 0 {move(2, 2) + edge} {vdd})
vdn0l dn0l 0 pwl(0 0 {move(0, 0)} 0 {move(0, 0) + edge} {vdd} {cycle(1, 1)} {vdd} {cycle(1, 1) + edge} 0
+ {move(2, 0)} 0 {move(2, 0) + edge} {vdd})
vdp7l dp7l 0 pwl(0 0 {move(0, 7)} 0 {move(0, 7) + edge} {vdd} {cycle(1, 1)} {vdd} {cycle(1, 1) + edge} 0
+ {move(2, 7)} 0 {move(2, 7) + edge} {vdd})
vdp5l dp5l 0 pwl(0 0 {move(0, 5)} 0 {move(0, 5) + edge} {vdd} {cycle(1, 1)} {vdd} {cycle(1, 1) + edge} 0
+ {move(2, 5)} 0 {move(2, 5) + edge} {vdd})
vdp3l dp3l 0 pwl(0 0 {move(0, 3)} 0 {move(0, 3) + edge} {vdd} {cycle(1, 1)} {vdd} {cycle(1, 1) + edge} 0
+ {move(2, 3)} 0 {move(2, 3) + edge} {vdd})
vdp1l dp1l 0 pwl(0 0 {move(0, 1)} 0 {move(0, 1) + edge} {vdd} {cycle(1, 1)} {vdd} {cycle(1, 1) + edge} 0
+ {move(2, 1)} 0 {move(2, 1) + edge} {vdd})

* logic output buffers
xbsample samplel 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xbconv convl 0 0 vddd vddd conv sky130_fd_sc_hd__buf_2
xbdp8 dp8l 0 0 vddd vddd dacp8 sky130_fd_sc_hd__buf_2
xbdp7 dp7l 0 0 vddd vddd dacp7 sky130_fd_sc_hd__buf_2
xbdp6 dp6l 0 0 vddd vddd dacp6 sky130_fd_sc_hd__buf_2
xbdp5 dp5l 0 0 vddd vddd dacp5 sky130_fd_sc_hd__buf_2
xbdp4 dp4l 0 0 vddd vddd dacp4 sky130_fd_sc_hd__buf_2
xbdp3 dp3l 0 0 vddd vddd dacp3 sky130_fd_sc_hd__buf_2
xbdp2 dp2l 0 0 vddd vddd dacp2 sky130_fd_sc_hd__buf_2
xbdp1 dp1l 0 0 vddd vddd dacp1 sky130_fd_sc_hd__buf_2
xbdp0 dp0l 0 0 vddd vddd dacp0 sky130_fd_sc_hd__buf_2
xbdn8 dn8l 0 0 vddd vddd dacn8 sky130_fd_sc_hd__buf_2
xbdn7 dn7l 0 0 vddd vddd dacn7 sky130_fd_sc_hd__buf_2
xbdn6 dn6l 0 0 vddd vddd dacn6 sky130_fd_sc_hd__buf_2
xbdn5 dn5l 0 0 vddd vddd dacn5 sky130_fd_sc_hd__buf_2
xbdn4 dn4l 0 0 vddd vddd dacn4 sky130_fd_sc_hd__buf_2
xbdn3 dn3l 0 0 vddd vddd dacn3 sky130_fd_sc_hd__buf_2
xbdn2 dn2l 0 0 vddd vddd dacn2 sky130_fd_sc_hd__buf_2
xbdn1 dn1l 0 0 vddd vddd dacn1 sky130_fd_sc_hd__buf_2
xbdn0 dn0l 0 0 vddd vddd dacn0 sky130_fd_sc_hd__buf_2

* input levels through 50 ohm
* Each level is applied in cycle 15 of the conversion before, while the switches hold.
.param vcm = 0.9
.param level = 0.286
vinp sourcep 0 pwl(0 {vcm+level/2} 1187.5n {vcm+level/2} 1188.5n {vcm-level/2}
+ 2187.5n {vcm-level/2} 2188.5n {vcm+level/2})
vinn sourcen 0 pwl(0 {vcm-level/2} 1187.5n {vcm-level/2} 1188.5n {vcm+level/2}
+ 2187.5n {vcm+level/2} 2188.5n {vcm-level/2})
rinp sourcep vinp 50
rinn sourcen vinn 50

* converter under test
xadc vinp vinn vref clk sample conv
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ compp compn clkl vdda 0 hoysar
.include $ROOT/circuit/hoysar.sp

* comparator output loads, as into the logic
xcompinverter compn 0 0 vddd vddd compa sky130_fd_sc_hd__inv_1
xcompload compp 0 0 vddd vddd compload sky130_fd_sc_hd__inv_1

.tran 0.5n 3055n 0 2n
.control
set num_threads=1
save xadc.topp xadc.topn xadc.phic supply reference
run
rusage time

* read every decision instant of conversions 1 and 2
* The instant is 0.2 ns before phic rises through 10 % of the supply, so the
* evaluation's kick has not started. Evaluation k of the run is the k-th rise,
* ten to a conversion.
let low = 0.1*v(supply)[0]
let held = v(xadc.topp) - v(xadc.topn)
let k = 1
while k < 11
  let first = 10 + k
  let second = 20 + k
  unlet rise_low rise_high held_low held_high
  meas tran rise_low when v(xadc.phic)=$&low rise=$&first
  meas tran rise_high when v(xadc.phic)=$&low rise=$&second
  let instant_low = rise_low - 0.2n
  let instant_high = rise_high - 0.2n
  meas tran held_low find held at=$&instant_low
  meas tran held_high find held at=$&instant_high
  let weights_low_$&k = held_low
  let weights_high_$&k = held_high
  let weights_instant_$&k = instant_low
  print weights_low_$&k weights_high_$&k weights_instant_$&k
  let k = k + 1
end
let reference_v = v(reference)[0]
print reference_v
.endc
.end
