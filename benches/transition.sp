* Hoysar MSB transition testbench

* Top plates float near 1 V through every decision, so the default tolerance
* (1 mV) blurs a threshold by tenths of an LSB.
.option reltol=1e-4

* KLU solves this circuit's matrix faster than the default sparse solver.
.option klu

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

* With history = 1, every level that the T512 search probes is converted again
* once the searches close, until each has followed a code ending in 1 and one
* ending in 0. A late MSB decision repeats the comparator's last decision, which
* is bit 0 of the code before. A late decision can also keep a search from
* closing, so a failed search still goes on to the histories.
.param history = 0
.csparam history = {history}
.control
set num_threads=1
* ngspice drops trtol to 1 for the whole circuit when an XSPICE device is present; xtrtol sets it
set xtrtol=5
save code

* search settings
* Conversions at +0.4 V and -0.4 V give the LSB. A search brackets T(k), the
* input at which the code reaches k, to within `resolution` LSB from below
* (every conversion follows a code below k) and from above (a code of k or
* more). Search s = 2*(k - 511) + side holds a measured bound on each side of
* T(k) and a guessed window.
* The last code puts every level on one side for the next conversion, so the
* next conversion goes to the first open search of T512, T511 and T513 on that
* side, and a conditioning conversion at -0.4 V or +0.4 V is made only when
* none is open. T512 goes first because its bracket places the other two.
* Every search conversion bounds all three levels, each on its own side.
let gain_level = 0.4
let resolution = 0.05
let most = 64

* bounds not measured yet, outside the input range
let unknown = 1

* The dropped conversion's code at 0 V places T512's window, 1.5 LSB wide and
* bisected in five conversions, so no gain conversion at 0 V is made. T511 and
* T513 lie about 1 LSB either side of T512, so their windows are 0.38 LSB wide
* and take three.
let first_window = 0.75
let next_window = 0.19

* A guess that a conversion contradicts moves out by 1/16 LSB, then twice as
* far each time. The approaches differ by a bracket or less at a corner, so
* the widening is small.
let first_widening = 0.0625

let low_measured = 0*vector(6) - unknown
let high_measured = 0*vector(6) + unknown
let low_guess = 0*vector(6)
let high_guess = 0*vector(6)
let widening = 0*vector(6)
let started = 0*vector(3)
let level_order = vector(3)
let level_order[0] = 1
let level_order[1] = 0
let level_order[2] = 2
let search_order = vector(6)
let search_order[0] = 2
let search_order[1] = 3
let search_order[2] = 0
let search_order[3] = 1
let search_order[4] = 4
let search_order[5] = 5

* T512's probed levels, the last code each read and the histories each has had
let probe_level = 0*vector(64)
let probe_code = 0*vector(64)
let probe_after1 = 0*vector(64)
let probe_after0 = 0*vector(64)
let probe_count = 0
let broken = 0
let history_started = 0

* stop in cycle 15 of each conversion, after its code is out
let n = 1
let stop_time = 1180n
stop when time > $&stop_time
run

let last = length(time) - 1
let previous_code = floor(v(code)[last] + 0.5)
let code_dropped = previous_code
echo "conversion 0: level 0 uV, code $&previous_code, dropped"

let failed = 0
let finished = 0
while finished = 0
  * choose the next conversion
  let role = 0
  if n = 1
    let level = gain_level
  end
  if n = 2
    let level = -gain_level
  end
  if n > 2
    let open_count = 0
    let s = 0
    while s < 6
      if high_measured[s] - low_measured[s] > resolution*lsb
        let open_count = open_count + 1
      end
      let s = s + 1
    end
    let histories = 0
    if open_count = 0 | broken = 1
      if history = 0
        let finished = 1
        break
      end
      let histories = 1
    end

    if histories = 1
      * allow each probe a conditioning conversion and its own, and four more
      if history_started = 0
        let history_most = n + 2*probe_count + 4
        let history_started = 1
      end

      * count the probes that lack the history the last code gives, and the other
      let bit = previous_code - 2*floor(previous_code/2)
      let lack_same = 0
      let lack_other = 0
      let i = 0
      while i < probe_count
        if bit*probe_after1[i] + (1 - bit)*probe_after0[i] = 0
          let lack_same = lack_same + 1
        end
        if (1 - bit)*probe_after1[i] + bit*probe_after0[i] = 0
          let lack_other = lack_other + 1
        end
        let i = i + 1
      end
      if lack_same + lack_other = 0
        let finished = 1
        break
      end

      * Take a probe that lacks this history, preferring one whose last code
      * leaves the history that more probes still lack.
      let wanted = 1 - bit
      if lack_same > 1
        let wanted = bit
      end
      let chosen = -1
      let fallback = -1
      let i = 0
      while i < probe_count
        if bit*probe_after1[i] + (1 - bit)*probe_after0[i] = 0
          if fallback < 0
            let fallback = i
          end
          if chosen < 0 & probe_code[i] - 2*floor(probe_code[i]/2) = wanted
            let chosen = i
          end
        end
        let i = i + 1
      end
      if chosen < 0
        let chosen = fallback
      end

      * Where none lacks it, condition on a level whose last code ends in the
      * other bit, a probe first, then a gain level.
      if chosen < 0
        let i = 0
        while i < probe_count & chosen < 0
          if probe_code[i] - 2*floor(probe_code[i]/2) = 1 - bit
            let chosen = i
          end
          let i = i + 1
        end
      end
      if chosen >= 0
        let role = 3
        let level = probe_level[chosen]
      else
        let role = 4
        if code_plus - 2*floor(code_plus/2) = 1 - bit
          let level = gain_level
        else
          if code_minus - 2*floor(code_minus/2) = 1 - bit
            let level = -gain_level
          else
            let needed = 1 - bit
            echo "error: no level read a code ending in $&needed, so the T512 probes cannot get both histories"
            let failed = 1
            break
          end
        end
      end
    end

    if histories = 0
      * first open search on the side that the last code gives
      let chosen = -1
      let position = 0
      while position < 3 & chosen < 0
        let j = level_order[position]
        let s = 2*j
        if previous_code >= 511 + j
          let s = s + 1
        end
        if high_measured[s] - low_measured[s] > resolution*lsb
          let chosen = s
        end
        let position = position + 1
      end

      if chosen < 0
        * condition toward the first open search
        let role = 1
        let position = 0
        let s = -1
        while position < 6 & s < 0
          let target = search_order[position]
          if high_measured[target] - low_measured[target] > resolution*lsb
            let s = target
          end
          let position = position + 1
        end
        let level = -gain_level
        if s - 2*floor(s/2) = 1
          let level = gain_level
        end
      else
        let role = 2
        let s = chosen
        let j = floor(s/2)
        let side = s - 2*j
        let k = 511 + j

        * open a level's window on its first conversion
        if started[j] = 0
          if j = 1
            let centre = (511.5 - code_dropped)*lsb
            let half = first_window*lsb
          else
            * about T512, from its narrower window
            let target = 2
            let best = 2*unknown
            while target < 4
              let low = low_measured[target]
              if low_guess[target] > low
                let low = low_guess[target]
              end
              let high = high_measured[target]
              if high_guess[target] < high
                let high = high_guess[target]
              end
              if high - low < best
                let best = high - low
                let centre = (low + high)/2 + (j - 1)*lsb
              end
              let target = target + 1
            end
            let half = next_window*lsb
          end
          let target = 2*j
          while target < 2*j + 2
            let low_guess[target] = centre - half
            let high_guess[target] = centre + half
            let widening[target] = first_widening*lsb
            if low_measured[target] >= high_guess[target]
              let high_guess[target] = low_measured[target] + widening[target]
              let widening[target] = 2*widening[target]
            end
            if high_measured[target] <= low_guess[target]
              let low_guess[target] = high_measured[target] - widening[target]
              let widening[target] = 2*widening[target]
            end
            let target = target + 1
          end
          let started[j] = 1
        end

        * bisect the window, or convert at a guessed end once it is narrow enough
        let low = low_measured[s]
        let low_guessed = 0
        if low_guess[s] > low
          let low = low_guess[s]
          let low_guessed = 1
        end
        let high = high_measured[s]
        let high_guessed = 0
        if high_guess[s] < high
          let high = high_guess[s]
          let high_guessed = 1
        end
        let level = (low + high)/2
        if high - low <= resolution*lsb
          * From above, the end expected to read k or more goes first, and from
          * below the other, so that the same search can follow.
          if side = 1
            let level = low
            if high_guessed = 1
              let level = high
            end
          else
            let level = high
            if low_guessed = 1
              let level = low
            end
          end
        end
      end
    end
  end

  * convert the chosen level
  if n > most & history_started = 0
    echo "error: the searches did not close within $&most conversions"
    let failed = 1
    if history = 0
      break
    end
    let broken = 1
    continue
  end
  if history_started = 1
    if n > history_most
      echo "error: the T512 probes did not get both histories within $&history_most conversions"
      let failed = 1
      break
    end
  end
  alter vlevel dc = $&level
  delete all
  let stop_time = 1180n + n*1u
  stop when time > $&stop_time
  resume
  let last = length(time) - 1
  let code_now = floor(v(code)[last] + 0.5)
  let level_uv = level*1e6

  * record it
  if role = 0
    echo "conversion $&n: level $&level_uv uV, code $&code_now, gain"
    if n = 1
      let code_plus = code_now
    end
    if n = 2
      let code_minus = code_now
      let span = code_plus - code_now
      if span < 200
        echo "error: the gain conversions span only $&span codes"
        let failed = 1
        break
      end
      let lsb = 2*gain_level/span
    end
  end
  if role = 1
    echo "conversion $&n: level $&level_uv uV, code $&code_now, conditioning"
  end
  if role = 2
    if side = 0
      echo "conversion $&n: level $&level_uv uV, code $&code_now, search $&k below"
    else
      echo "conversion $&n: level $&level_uv uV, code $&code_now, search $&k above"
    end
    let aimed = k

    * bound every level on the side that the code before gives
    let j = 0
    while j < 3
      let target = 2*j
      if previous_code >= 511 + j
        let target = target + 1
      end
      if code_now >= 511 + j
        if level < high_measured[target]
          let high_measured[target] = level
        end
      else
        if level > low_measured[target]
          let low_measured[target] = level
        end
      end
      if low_measured[target] >= high_measured[target]
        let k_failed = 511 + j
        echo "error: the search for T($&k_failed) is not monotonic"
        let failed = 1
      end

      if started[j] = 1
        * move a contradicted guess out
        if low_measured[target] >= high_guess[target]
          let high_guess[target] = low_measured[target] + widening[target]
          let widening[target] = 2*widening[target]
        end
        if high_measured[target] <= low_guess[target]
          let low_guess[target] = high_measured[target] - widening[target]
          let widening[target] = 2*widening[target]
        end

        * This side's window is the other side's guess, where the two agree.
        let other = 4*j + 1 - target
        let low = low_measured[target]
        if low_guess[target] > low
          let low = low_guess[target]
        end
        let high = high_measured[target]
        if high_guess[target] < high
          let high = high_guess[target]
        end
        let other_low = low_measured[other]
        if low > other_low
          let other_low = low
        end
        let other_high = high_measured[other]
        if high < other_high
          let other_high = high
        end
        if other_low < other_high
          let low_guess[other] = low
          let high_guess[other] = high
        end
      end
      let j = j + 1
    end
    if failed = 1 & history = 0
      break
    end
    if failed = 1
      let broken = 1
    end
  end
  if role = 3
    echo "conversion $&n: level $&level_uv uV, code $&code_now, history"
  end
  if role = 4
    echo "conversion $&n: level $&level_uv uV, code $&code_now, conditioning"
  end

  * note the history of a probed level
  if history = 1
    let found = -1
    let i = 0
    while i < probe_count
      if abs(probe_level[i] - level) < 1e-12
        let found = i
      end
      let i = i + 1
    end
    if found < 0 & role = 2
      if aimed = 512
        let found = probe_count
        let probe_level[found] = level
        let probe_count = probe_count + 1
      end
    end
    if found >= 0
      if previous_code - 2*floor(previous_code/2) = 1
        let probe_after1[found] = 1
      else
        let probe_after0[found] = 1
      end
      let probe_code[found] = code_now
    end
  end
  let previous_code = code_now
  let n = n + 1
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
