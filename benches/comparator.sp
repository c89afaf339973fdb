* Comparator decision testbench

.option reltol=1e-5

* supplies and clock
vsupply supply 0 {vdd}
rsupply supply vdda 1
vclock clock_source 0 pulse(0 {vdd} 31.25n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clock 50

* inputs
* Eight decisions of +/-0.2 mV in turn, four at 0.9 V and four at 1.35 V common mode.
* Each input changes in the middle of a reset phase and reaches the comparator through
* 50 ohm and a 4 pF top plate.
vinp inp_source 0 pwl(0 0.8999 10n 0.8999 11n 0.8999 72.5n 0.8999 73.5n 0.9001 135n 0.9001 136n 0.8999
+ 197.5n 0.8999 198.5n 0.9001 260n 0.9001 261n 1.3499 322.5n 1.3499 323.5n 1.3501 385n 1.3501 386n 1.3499
+ 447.5n 1.3499 448.5n 1.3501)
vinn inn_source 0 pwl(0 0.9001 10n 0.9001 11n 0.9001 72.5n 0.9001 73.5n 0.8999 135n 0.8999 136n 0.9001
+ 197.5n 0.9001 198.5n 0.8999 260n 0.8999 261n 1.3501 322.5n 1.3501 323.5n 1.3499 385n 1.3499 386n 1.3501
+ 447.5n 1.3501 448.5n 1.3499)
rinp inp_source inp 50
rinn inn_source inn 50
ctop_p inp 0 4p
ctop_n inn 0 4p

* comparator and its loads
xdut inp inn clock outp outn vdda 0 comparator
xload_p outp 0 0 vdda vdda load_p sky130_fd_sc_hd__inv_1
xload_n outn 0 0 vdda vdda load_n sky130_fd_sc_hd__inv_1
.ic v(outp)=0 v(outn)={vdd}

.tran 0.05n 530n 0 0.1n
.control
set num_threads=1
save clock outp outn supply vsupply#branch
run

* check every decision and time those that toggle the outputs
let rail = v(supply)[0]
let half = rail/2
compose expected values 0 1 0 1 0 1 0 1
let errors = 0
let worst_low = 0
let worst_high = 0
let k = 0
while k < 8
  let edge = 31.35e-9 + 62.5e-9*k
  let late = edge + 30e-9
  meas tran level find v(outp) at=$&late
  let wanted = expected[k]
  let got = 0
  if level > half
    let got = 1
  end
  if got <> wanted
    let errors = errors + 1
  end
  if k > 0
    meas tran toggle when v(outp)=$&half cross=1 td=$&edge
    let delay = (toggle - edge)*1e9
    if delay < 0 | delay > 30
      let errors = errors + 1
    end
    if k < 4 & delay > worst_low
      let worst_low = delay
    end
    if k > 3 & delay > worst_high
      let worst_high = delay
    end
  end
  let k = k + 1
end
echo "decision_errors = $&errors"
echo "decision_ns_cm090 = $&worst_low"
echo "decision_ns_cm135 = $&worst_high"
let decision = worst_low
if worst_high > worst_low
  let decision = worst_high
end
echo "decision_ns = $&decision"

* supply current over one period with a decision, at each common mode
meas tran current_low avg i(vsupply) from=156.25n to=218.75n
meas tran current_high avg i(vsupply) from=406.25n to=468.75n
let supply_low = -current_low*1e6
let supply_high = -current_high*1e6
let power = supply_high*rail
if supply_low > supply_high
  let power = supply_low*rail
end
echo "supply_ua_cm090 = $&supply_low"
echo "supply_ua_cm135 = $&supply_high"
echo "power_uw = $&power"
.endc
.end
