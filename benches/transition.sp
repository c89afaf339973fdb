* Hoysar MSB transition testbench

* Top plates float near 1 V through every decision, so the default tolerance
* (1 mV) blurs a threshold by tenths of an LSB.
.option reltol=1e-4

.param vcm = 0.9

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic vddd 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10

* 16 MHz clock through 50 ohm
vclock clocksource 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclock clocksource clk 50

* reset, released between the second and third clock edges
* Conversion n starts at 207.5 ns + n us, as in the converter bench.
vreset rst_n 0 pwl(0 0 110n 0 110.2n {vdd})

* input level through 50 ohm
* The control section sets vlevel in cycle 15 of each conversion, while the
* switch is off, for the next one. The 1 ns filter gives the step a real edge.
vlevel levelsource 0 dc 0
rlevel levelsource level 1k
clevel level 0 1p
bsourcep sourcep 0 v = {vcm} + v(level)/2
bsourcen sourcen 0 v = {vcm} - v(level)/2
rinp sourcep vinp 50
rinn sourcen vinn 50

* converter under test
xadc vinp vinn vref clk sample conv
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ compp compn clkl vdda 0 hoysar
.include $ROOT/circuit/hoysar.sp

* comparator output into the logic
xcompinverter compn 0 0 vddd vddd compa sky130_fd_sc_hd__inv_1
xcompload compp 0 0 vddd vddd compload sky130_fd_sc_hd__inv_1

* logic bridges
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p
abridgein [clkl rst_n compa] [clk_d rst_d comp_d] to_logic

* SAR logic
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

* The run stops long before its end, when every search has closed.
.tran 0.5n 120u 0 2n
.control
set num_threads=1
save code

* search settings
* Gain conversions at +0.4 V, 0 V and -0.4 V give the LSB and a first guess of
* each transition. A search brackets T(k), the input at which the code reaches k,
* to within `resolution` LSB. A conversion of a search from below must follow one
* whose code is below k, and from above one whose code is k or more; otherwise a
* conditioning conversion at -0.4 V or +0.4 V goes first. Searches from above
* start on the bracket found from below, so agreeing approaches cost two
* conversions each.
let gain_level = 0.4
let resolution = 0.05
let first_window = 2
let second_window = 0.25
let most = 90
let gain_levels = gain_level*(1 - vector(3))
let low = 0*vector(3)
let high = 0*vector(3)
let low_known = 0*vector(3)
let high_known = 0*vector(3)

* stop in cycle 15 of each conversion, after its code is out
let n = 1
let stop_time = 1180n
stop when time > $&stop_time
run

let last = length(time) - 1
let previous_code = floor(v(code)[last] + 0.5)
echo "conversion 0: level 0 uV, code $&previous_code, dropped"

let phase = 0
let pointer = 0
let failed = 0
while phase < 3
  * choose the next conversion
  let act = 1
  let role = 0
  if phase = 0
    let level = gain_levels[n - 1]
  else
    * next open search, in turn
    let tries = 0
    let chosen = -1
    while tries < 3 & chosen < 0
      let j = pointer
      if phase = 2
        let j = 2 - pointer
      end
      let width = high[j] - low[j]
      if width > resolution*lsb | low_known[j] = 0 | high_known[j] = 0
        let chosen = j
      else
        let pointer = pointer + 1
        if pointer > 2
          let pointer = 0
        end
        let tries = tries + 1
      end
    end
    if chosen < 0
      * every search of this phase has closed
      let act = 0
      if phase = 1
        let low_known = 0*vector(3)
        let high_known = 0*vector(3)
        let pointer = 0
      end
      let phase = phase + 1
    else
      let j = chosen
      let k = 511 + j
      let wrong_side = 0
      if phase = 1 & previous_code >= k
        let wrong_side = 1
        let level = -gain_level
      end
      if phase = 2 & previous_code < k
        let wrong_side = 1
        let level = gain_level
      end
      if wrong_side = 1
        let role = 1
      else
        let role = 2
        let width = high[j] - low[j]
        let kind = 0
        let level = (low[j] + high[j])/2
        if width <= resolution*lsb
          if low_known[j] = 0
            let kind = 1
            let level = low[j]
          else
            let kind = 2
            let level = high[j]
          end
        end
      end
    end
  end

  if act = 1
    * convert the chosen level
    if n > most
      echo "error: the searches did not close within $&most conversions"
      let failed = 1
      break
    end
    alter vlevel dc = $&level
    delete all
    let stop_time = 1180n + n*1u
    stop when time > $&stop_time
    resume
    let last = length(time) - 1
    let code_now = floor(v(code)[last] + 0.5)
    let level_uv = level*1e6

    * record it and move the search
    if role = 0
      echo "conversion $&n: level $&level_uv uV, code $&code_now, gain"
      if n = 1
        let code_first = code_now
      end
      if n = 2
        let code_second = code_now
      end
      if n = 3
        let code_minus = code_now
        let code_plus = code_first
        let code_zero = code_second
        let span = code_plus - code_minus
        if span < 200
          echo "error: the gain conversions span only $&span codes"
          let failed = 1
          break
        end
        let lsb = 2*gain_level/span
        let j = 0
        while j < 3
          let centre = (511 + j - code_zero - 0.5)*lsb
          let low[j] = centre - first_window*lsb/2
          let high[j] = centre + first_window*lsb/2
          let j = j + 1
        end
        let phase = 1
      end
    end
    if role = 1
      echo "conversion $&n: level $&level_uv uV, code $&code_now, conditioning"
    end
    if role = 2
      if phase = 1
        echo "conversion $&n: level $&level_uv uV, code $&code_now, search $&k below"
        let window = first_window*lsb
      else
        echo "conversion $&n: level $&level_uv uV, code $&code_now, search $&k above"
        let window = second_window*lsb
      end
      let reached = 0
      if code_now >= k
        let reached = 1
      end
      if kind = 0
        if reached = 1
          let high[j] = level
          let high_known[j] = 1
        else
          let low[j] = level
          let low_known[j] = 1
        end
      end
      if kind = 1
        if reached = 1
          let high[j] = low[j]
          let high_known[j] = 1
          let low[j] = low[j] - window
        else
          let low_known[j] = 1
        end
      end
      if kind = 2
        if reached = 1
          let high_known[j] = 1
        else
          let low[j] = high[j]
          let low_known[j] = 1
          let high[j] = high[j] + window
        end
      end
      let pointer = pointer + 1
      if pointer > 2
        let pointer = 0
      end
    end
    let previous_code = code_now
    let n = n + 1
  end
end
rusage time

if failed = 0
  let lsb_uv = lsb*1e6
  echo "gain_lsb_uv = $&lsb_uv"
  let conversions = n
  echo "conversions = $&conversions"
end
.endc
.end
