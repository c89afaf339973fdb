* SAR logic co-simulation smoke test

* Test deck only: the DAC and comparator below are behavioural stand-ins that
* close the loop around the logic, so that known inputs give known codes.

.param avref = 0.855
.param lsb = {2*avref/1024}
.param vcm = 0.9
.param code1 = 700
.param code2 = 37
.param code3 = 1000

* supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1

* 16 MHz clock through 50 ohm
vclock clocksource 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclock clocksource clk 50
xclockbuffer clk 0 0 vdd vdd clkl sky130_fd_sc_hd__buf_2
cclockwire clkl 0 20f

* reset, released between the second and third clock edges
vreset rst_n 0 pwl(0 0 110n 0 110.2n {vdd})

* differential input, middle of each code, changed in cycle 0 of each conversion
vinputp vinp 0 pwl(0 {vcm+(code1-511.5)*lsb/2}
+ 1237.5n {vcm+(code1-511.5)*lsb/2} 1238n {vcm+(code2-511.5)*lsb/2}
+ 2237.5n {vcm+(code2-511.5)*lsb/2} 2238n {vcm+(code3-511.5)*lsb/2})
vinputn vinn 0 pwl(0 {vcm-(code1-511.5)*lsb/2}
+ 1237.5n {vcm-(code1-511.5)*lsb/2} 1238n {vcm-(code2-511.5)*lsb/2}
+ 2237.5n {vcm-(code2-511.5)*lsb/2} 2238n {vcm-(code3-511.5)*lsb/2})

* stand-in DAC top plates, monotonic upward
btopp topp 0 v = v(vinp) + {avref/512/vdd} * (256*v(dp8) + 128*v(dp7) + 64*v(dp6)
+ + 32*v(dp5) + 16*v(dp4) + 8*v(dp3) + 4*v(dp2) + 2*v(dp1) + v(dp0))
btopn topn 0 v = v(vinn) + {avref/512/vdd} * (256*v(dn8) + 128*v(dn7) + 64*v(dn6)
+ + 32*v(dn5) + 16*v(dn4) + 8*v(dn3) + 4*v(dn2) + 2*v(dn1) + v(dn0))

* stand-in comparator
bcompp compp 0 v = {vdd/2} * (1 + tanh((v(topp) - v(topn)) / 0.1m))
bcompn compn 0 v = {vdd/2} * (1 - tanh((v(topp) - v(topn)) / 0.1m))

* comparator output into the logic
* compn through an inverter gives comp, and compp carries the same load.
xcompinverter compn 0 0 vdd vdd compa sky130_fd_sc_hd__inv_1
xcompload compp 0 0 vdd vdd compload sky130_fd_sc_hd__inv_1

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
* Each buffer drives a kit inverter and its wire, estimated at 10 fF.
xbsample samplel 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbconv convl 0 0 vdd vdd conv sky130_fd_sc_hd__buf_2
xbdp8 dp8l 0 0 vdd vdd dp8 sky130_fd_sc_hd__buf_2
xbdp7 dp7l 0 0 vdd vdd dp7 sky130_fd_sc_hd__buf_2
xbdp6 dp6l 0 0 vdd vdd dp6 sky130_fd_sc_hd__buf_2
xbdp5 dp5l 0 0 vdd vdd dp5 sky130_fd_sc_hd__buf_2
xbdp4 dp4l 0 0 vdd vdd dp4 sky130_fd_sc_hd__buf_2
xbdp3 dp3l 0 0 vdd vdd dp3 sky130_fd_sc_hd__buf_2
xbdp2 dp2l 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbdp1 dp1l 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbdp0 dp0l 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_2
xbdn8 dn8l 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
xbdn7 dn7l 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
xbdn6 dn6l 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
xbdn5 dn5l 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
xbdn4 dn4l 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
xbdn3 dn3l 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
xbdn2 dn2l 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbdn1 dn1l 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbdn0 dn0l 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2
csample sample 0 10f
cconv conv 0 10f
cdp8 dp8 0 10f
cdp7 dp7 0 10f
cdp6 dp6 0 10f
cdp5 dp5 0 10f
cdp4 dp4 0 10f
cdp3 dp3 0 10f
cdp2 dp2 0 10f
cdp1 dp1 0 10f
cdp0 dp0 0 10f
cdn8 dn8 0 10f
cdn7 dn7 0 10f
cdn6 dn6 0 10f
cdn5 dn5 0 10f
cdn4 dn4 0 10f
cdn3 dn3 0 10f
cdn2 dn2 0 10f
cdn1 dn1 0 10f
cdn0 dn0 0 10f

* output code and ideal code as voltages
bcode code 0 v = (512*v(data9) + 256*v(data8) + 128*v(data7) + 64*v(data6) + 32*v(data5)
+ + 16*v(data4) + 8*v(data3) + 4*v(data2) + 2*v(data1) + v(data0)) / {vdd}
bideal ideal 0 v = floor((v(vinp) - v(vinn)) / {lsb} + 512)

.tran 0.5n 3.3u

.control
set num_threads=1
save vdd clkl sample conv valid code ideal dp8 dn8
run
rusage time

* Check each conversion
* Its valid must rise 0 to 5 ns after the clock edge that starts cycle 14,
* counted from the second edge after reset release. The code is read 20 ns
* later. Old vectors are removed first, because a failed meas keeps them.
let half_supply = v(vdd)[0] / 2
let errors = 0
let k = 1
repeat 3
  unlet valid_time code_read ideal_read
  meas tran valid_time when v(valid)=$&half_supply rise=$&k
  let valid_delay = valid_time - (1082.5n + (k - 1) * 1u)
  let at_time = valid_time + 20n
  meas tran code_read find v(code) at=$&at_time
  meas tran ideal_read find v(ideal) at=$&at_time
  let code_value = floor(code_read + 0.5)
  let ideal_value = floor(ideal_read + 0.5)
  let delay_ps = floor(valid_delay * 1e12 + 0.5)
  echo "conversion $&k: code $&code_value, ideal $&ideal_value, valid $&delay_ps ps after its edge"
  echo "code = $&code_value"
  if code_value ne ideal_value
    let errors = errors + 1
  end
  if valid_delay < 0 or valid_delay > 5n
    let errors = errors + 1
  end
  let k = k + 1
end
echo "conversion_errors = $&errors"
.endc
.end
