* Hoysar converter testbench

* Top plates float near 1 V through every decision, and the default tolerance
* (1 mV) blurs a threshold by tenths of an LSB. With tolcheck = 1 the transient
* is repeated at a tenfold tighter tolerance and every code compared.
.option reltol=1e-4

* KLU solves this circuit's matrix faster than the default sparse solver.
.option klu

.param tolcheck = 0
.csparam tolcheck = {tolcheck}

* record or part of it
* Part 0 is the whole record of 16 conversions. Parts 1 to 8 convert two of
* them each, so that the tolerance check runs as eight short runs.
.param part = 0
.param first = {part > 0 ? 2*(part - 1) : 0}
.param count = {part > 0 ? 2 : 16}
.param tstop = {0.25u + (count + 1)*1u}
.csparam part = {part}
.csparam first = {first}
.csparam count = {count}
.csparam tstop = {tstop}

* eight DC levels, each converted twice, the second 0.5 LSB higher
.param vcm = 0.9
.param halflsb = 0.835m
.param lev0 = -0.7
.param lev1 = -0.5
.param lev2 = -0.3
.param lev3 = -0.1
.param lev4 = 0.1
.param lev5 = 0.3
.param lev6 = 0.5
.param lev7 = 0.7

* supplies
* The logic supply feeds only the logic's buffers, so it stays out of the power figure.
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic vddd 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10

* 16 MHz clock through 50 ohm
vclock clocksource 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclock clocksource clk 50

* reset, released between the second and third clock edges
* Cycle 0 of the first conversion then starts at 207.5 ns, and conversion n
* at 207.5 ns + n us. Its sampling edge follows 250 ns later.
vreset rst_n 0 pwl(0 0 110n 0 110.2n {vdd})

* input levels through 50 ohm
* Conversion c of the record (0 to 15) takes level(c), applied in cycle 15 of the
* conversion before it while the switch is off. The dropped conversion after
* reset takes the level of the conversion before the first one, so a part of the
* record sees the same history as the whole.
.func plain(c) {c < 2 ? lev0 : c < 4 ? lev1 : c < 6 ? lev2 : c < 8 ? lev3
+ : c < 10 ? lev4 : c < 12 ? lev5 : c < 14 ? lev6 : lev7}
.func level(c) {plain(min(max(c, 0), 15)) + (min(max(c, 0), 15) - 2*floor(min(max(c, 0), 15)/2))*halflsb}
vinp sourcep 0 pwl(0 {vcm+level(first-1)/2}
+ 1187.5n {vcm+level(first-1)/2} 1188.5n {vcm+level(first)/2}
+ 2187.5n {vcm+level(first)/2} 2188.5n {vcm+level(first+1)/2}
+ 3187.5n {vcm+level(first+1)/2} 3188.5n {vcm+level(first+2)/2}
+ 4187.5n {vcm+level(first+2)/2} 4188.5n {vcm+level(first+3)/2}
+ 5187.5n {vcm+level(first+3)/2} 5188.5n {vcm+level(first+4)/2}
+ 6187.5n {vcm+level(first+4)/2} 6188.5n {vcm+level(first+5)/2}
+ 7187.5n {vcm+level(first+5)/2} 7188.5n {vcm+level(first+6)/2}
+ 8187.5n {vcm+level(first+6)/2} 8188.5n {vcm+level(first+7)/2}
+ 9187.5n {vcm+level(first+7)/2} 9188.5n {vcm+level(first+8)/2}
+ 10187.5n {vcm+level(first+8)/2} 10188.5n {vcm+level(first+9)/2}
+ 11187.5n {vcm+level(first+9)/2} 11188.5n {vcm+level(first+10)/2}
+ 12187.5n {vcm+level(first+10)/2} 12188.5n {vcm+level(first+11)/2}
+ 13187.5n {vcm+level(first+11)/2} 13188.5n {vcm+level(first+12)/2}
+ 14187.5n {vcm+level(first+12)/2} 14188.5n {vcm+level(first+13)/2}
+ 15187.5n {vcm+level(first+13)/2} 15188.5n {vcm+level(first+14)/2}
+ 16187.5n {vcm+level(first+14)/2} 16188.5n {vcm+level(first+15)/2})
vinn sourcen 0 pwl(0 {vcm-level(first-1)/2}
+ 1187.5n {vcm-level(first-1)/2} 1188.5n {vcm-level(first)/2}
+ 2187.5n {vcm-level(first)/2} 2188.5n {vcm-level(first+1)/2}
+ 3187.5n {vcm-level(first+1)/2} 3188.5n {vcm-level(first+2)/2}
+ 4187.5n {vcm-level(first+2)/2} 4188.5n {vcm-level(first+3)/2}
+ 5187.5n {vcm-level(first+3)/2} 5188.5n {vcm-level(first+4)/2}
+ 6187.5n {vcm-level(first+4)/2} 6188.5n {vcm-level(first+5)/2}
+ 7187.5n {vcm-level(first+5)/2} 7188.5n {vcm-level(first+6)/2}
+ 8187.5n {vcm-level(first+6)/2} 8188.5n {vcm-level(first+7)/2}
+ 9187.5n {vcm-level(first+7)/2} 9188.5n {vcm-level(first+8)/2}
+ 10187.5n {vcm-level(first+8)/2} 10188.5n {vcm-level(first+9)/2}
+ 11187.5n {vcm-level(first+9)/2} 11188.5n {vcm-level(first+10)/2}
+ 12187.5n {vcm-level(first+10)/2} 12188.5n {vcm-level(first+11)/2}
+ 13187.5n {vcm-level(first+11)/2} 13188.5n {vcm-level(first+12)/2}
+ 14187.5n {vcm-level(first+12)/2} 14188.5n {vcm-level(first+13)/2}
+ 15187.5n {vcm-level(first+13)/2} 15188.5n {vcm-level(first+14)/2}
+ 16187.5n {vcm-level(first+14)/2} 16188.5n {vcm-level(first+15)/2})
rinp sourcep vinp 50
rinn sourcen vinn 50

* converter under test
xadc vinp vinn vref clk sample conv
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ compp compn clkl vdda 0 hoysar
.include $ROOT/circuit/hoysar.sp

* comparator output into the logic
* compn through a kit inverter gives comp, and compp carries the same load.
xcompinverter compn 0 0 vddd vddd compa sky130_fd_sc_hd__inv_1
xcompload compp 0 0 vddd vddd compload sky130_fd_sc_hd__inv_1

* logic bridges
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p
abridgein [clkl rst_n compa] [clk_d rst_d comp_d] to_logic

* SAR logic
* The output delay stands for the clock-to-output delay of a kit flip-flop.
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_logic.so" delay=300p
acore [clk_d rst_d comp_d]
+ [sample_d conv_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d]
+ sar_logic
abridgeout [sample_d conv_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d]
+ [samplel convl dp8l dp7l dp6l dp5l dp4l dp3l dp2l dp1l dp0l
+ dn8l dn7l dn6l dn5l dn4l dn3l dn2l dn1l dn0l] from_logic
abridgedata [data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d]
+ [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid] from_logic

* output buffers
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

* output code as a voltage
bcode code 0 v = (512*v(data9) + 256*v(data8) + 128*v(data7) + 64*v(data6) + 32*v(data5)
+ + 16*v(data4) + 8*v(data3) + 4*v(data2) + 2*v(data1) + v(data0)) / {vdd}

.tran 0.5n {tstop} 0 2n
.control
set num_threads=1
* An XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit.
* xtrtol sets it instead; the tolerance check shows that 5 moves no code.
set xtrtol=5
save valid code sourcep sourcen supply reference vsupply#branch vreference#branch

* convert, stopping in cycle 15 of each conversion to print its code
* The code is read 20 ns after valid rises; the input at its sampling edge.
* The first conversion after reset is dropped.
let levels = vector(count)
let inputs = vector(count)
let codes = vector(count)
let k = 0
while k < count
  let stop_time = 2180n + k*1u
  delete all
  stop when time > $&stop_time
  if k = 0
    run
  else
    resume
  end
  let pulse = k + 2
  unlet valid_time code_read input_read
  let input_diff = v(sourcep) - v(sourcen)
  meas tran valid_time when v(valid)=0.9 rise=$&pulse
  let read_time = valid_time + 20n
  let sample_time = 1457.5n + k*1u
  meas tran code_read find v(code) at=$&read_time
  meas tran input_read find input_diff at=$&sample_time
  let global = first + k
  let levels[k] = floor(global/2)
  let inputs[k] = input_read
  let codes[k] = floor(code_read + 0.5)
  let code_now = codes[k]
  let input_mv = input_read*1e3
  let shown = k + 1
  let end_us = tstop*1e6
  let now_us = stop_time*1e6
  echo "conversion $&shown of $&count, $&now_us of $&end_us us: input $&input_mv mV, code $&code_now"
  let k = k + 1
end
delete all
resume
rusage time

* mean analog and reference power over whole conversions
if part = 0
  let supply_draw = -v(supply)*i(vsupply)
  let reference_draw = -v(reference)*i(vreference)
  meas tran supply_power avg supply_draw from=1207.5n to=17207.5n
  meas tran reference_power avg reference_draw from=1207.5n to=17207.5n
  let power = (supply_power + reference_power)*1e6
  echo "power_uw = $&power"
end

let tran1.levels = levels
let tran1.inputs = inputs
let tran1.codes = codes
setplot new
let conversion_level = tran1.levels
let conversion_input = tran1.inputs
let conversion_code = tran1.codes
wrdata conversions.txt conversion_level conversion_input conversion_code
echo "conversions_written = $&count"

* repeat at a tenfold tighter tolerance and compare the codes
* The repeat also takes trtol back to 1, so it checks the truncation tolerance too.
if tolcheck > 0
  option reltol=1e-5
  set xtrtol=1
  tran 0.5n $&tstop 0 2n
  rusage time
  let difference = 0
  let k = 0
  while k < count
    let pulse = k + 2
    unlet valid_time code_read
    meas tran valid_time when v(valid)=0.9 rise=$&pulse
    let read_time = valid_time + 20n
    meas tran code_read find v(code) at=$&read_time
    let tight = floor(code_read + 0.5)
    let loose = tran1.codes[k]
    let global = first + k
    echo "tolerance check, conversion $&global: code $&loose, tenfold tighter $&tight"
    if abs(tight - loose) > difference
      let difference = abs(tight - loose)
    end
    let k = k + 1
  end
  echo "tolerance_code_diff_lsb = $&difference"
end
.endc
.end
