* Hoysar sampler testbench

* supplies
* The logic supply feeds only the kit buffers, so it stays out of the analog figures.
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic vddd 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10

* input tone
* -0.5 dBFS of 1.6 Vppd, 57 cycles in 128 samples at 1 MS/s
.param vcm = 0.9
vinp sourcep 0 sin({vcm} 0.377615 445.3125k 0 0 0)
vinn sourcen 0 sin({vcm} -0.377615 445.3125k 0 0 0)
rinp sourcep vinp 50
rinn sourcen vinn 50

* clock held low
* Only the 1 MS/s sampling edges switch, so the comparator stays in reset.
vclock clocksource 0 0
rclock clocksource clk 50

* sampling request
* Tracks for 250 ns of every microsecond; the sampling edge is near 1.2503 us plus k us.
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

* KLU solves the matrix faster than the default sparse solver, with the same held values.
.option klu
.tran 1n 137u 0 5n
.control
set num_threads=1
save xadc.topp xadc.topn
run

* read the held difference
* first: the MSB decision instant, 31.25 ns after the sampling edge
* tenth: the last decision instant, 593.75 ns after it
let count = 128
let held = v(xadc.topp) - v(xadc.topn)
* every decision instant, 62.5 ns apart, for the drift over all ten
let first = vector(count)
let tenth = vector(count)
let every = vector(count*10)
let k = 0
while k < count
  let t1 = 9.2815e-6 + k*1e-6
  let t10 = 9.84375e-6 + k*1e-6
  unlet held1 held10
  meas tran held1 find held at=$&t1
  meas tran held10 find held at=$&t10
  let first[k] = held1
  let tenth[k] = held10
  let j = 0
  while j < 10
    let tj = t1 + j*(t10 - t1)/9
    unlet heldj
    meas tran heldj find held at=$&tj
    let every[k*10 + j] = heldj
    let j = j + 1
  end
  let k = k + 1
end
let tran1.first = first
let tran1.tenth = tenth
let tran1.every = every
* each record in a plot of its own: wrdata cuts a vector to its plot's first one
setplot new
let held_first = tran1.first
let held_tenth = tran1.tenth
wrdata held_first.txt held_first
wrdata held_tenth.txt held_tenth
setplot new
let held_every = tran1.every
wrdata held_every.txt held_every
echo "samples_written = 128"
.endc
.end
