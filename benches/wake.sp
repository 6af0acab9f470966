VARLIN wake from power-down to the first valid code at two release phases
.include spice/varlin_core.spice
.include spice/varlin.spice
.include spice/varlin_power_switch.spice
.include build/flow/varlin_control.spice
.include build/flow/varlin_sequencer.spice
.include benches/environment.inc

* RELEASE PHASES
* clk falls at 125.1 ns and every 62.5 ns after. pd is released twice:
*   runt    runt_lead before the fall at 125.1 ns, so the first edge is a runt
*   low     2 ns after the fall at 375.1 ns, the longest wait for a clk edge
* pd rises again at 200 ns, after awake and before the sequencer's first edge, so the
* first release stops at awake and the second runs to its first valid code. From
* awake to valid every release takes the same count of clk edges, so the runt wake
* time is its release to awake plus the second's awake to valid.
* A third release, 10 ns before a clk fall, was dropped. At every corner its wake time
* lay 50.5 ns under the low release's and its rail lead about 9 ns over the runt's.
* At slow the runt clocked the synchronizer with pd released 0.40 ns before the fall
* and did not at 0.35 ns. The other corners' gates are faster, so 0.6 ns keeps the
* runt case everywhere with 0.2 ns to spare.
.param runt_lead = 0.6n
.param runt_release = {125.1n - runt_lead}

* THERMISTOR AND POWER-DOWN
* The macro leaves reset in power-down with code 0. The thermistor moves to the
* centre of code 59 while the macro sleeps, and the first valid code must be 59.
vtemperature temperature 0 pwl(0 0 102n 0 110n {code_temp(59)})
vpowerdown pd_source 0 pwl(0 {vdd} {runt_release - 0.1n} {vdd} {runt_release + 0.1n} 0 200n 0 200.2n {vdd}
+ 377n {vdd} 377.2n 0)

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin

* At slow the operating point with the switched rail down finds no solution unless every
* node has a shunt to ground. At 100 GOhm each carries 10 pA a volt, which moves the hold
* node by 4 uV in a microsecond. 1 TOhm was enough for the first routed netlists only.
.options rshunt=1e11

* KLU takes the matrix factoring from about a sixth of this deck's time to a twentieth,
* with the same figures.
.options klu

* With a 1 ns maximum step, runs at slow that released pd 0.35 and 0.8 ns before the
* clk fall stopped on a time step too small while the rail came up. 0.5 ns runs at every
* corner, about 10 % faster than 0.25 ns, with the same wake times and rail leads within
* 0.03 ns.
.tran 0.1n 1570n 0 0.5n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd) v(pd) v(clk)
+ v(xdut.vdd_seq) v(xdut.awake) v(xdut.sample) v(xdut.strobe_c1) v(xdut.strobe_c5) v(xdut.strobe_f)

.control
run
let half = 0.5*v(vdd)[0]
let rail_level = 0.95*v(vdd)[0]
let rail_off = 0.1*v(vdd)[0]
let code_now = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)

* EACH RELEASE
* Each phase is searched from its own start, and every measure is reset before it is
* taken, because a failed measure keeps the value of the phase before. A release
* counts only with clk in its phase, the rail down, and awake and the rail up before
* pd rises again. The last release must give code 59 at its first valid.
let phase = 0
let complete = 1
foreach name runt low
  let phase = phase + 1
  let search_from = (phase eq 1)*100n + (phase eq 2)*300n
  let search_to = (phase eq 1)*200n + (phase eq 2)*1570n
  let clock_high = phase lt 2

  let release = -1
  let rail_up = -1
  let awake_rise = -1
  let clock_at_release = -1
  let rail_at_release = v(vdd)[0]
  meas tran release when v(pd)=$&half fall=1 td=$&search_from
  if release gt search_from
    meas tran clock_at_release find v(clk) at=$&release
    meas tran rail_at_release find v(xdut.vdd_seq) at=$&release
    meas tran rail_up when v(xdut.vdd_seq)=$&rail_level rise=1 td=$&release
    meas tran awake_rise when v(xdut.awake)=$&half rise=1 td=$&release
  end
  let in_phase = (clock_high and (clock_at_release gt half)) or (not clock_high and (clock_at_release gt -half) and (clock_at_release lt half))
  let timed = (release gt search_from) and (rail_at_release lt rail_off) and (rail_up gt release) and (awake_rise gt release) and (awake_rise lt search_to)
  if in_phase and timed
    let release_{$name} = release
    let awake_{$name} = awake_rise
    let rail_lead = 1e9*(awake_rise - rail_up)
    let rail_lead_{$name} = rail_lead
    echo "rail_lead_{$name}_ns = $&rail_lead"
  else
    let complete = 0
    echo "release $name out of phase or an edge missing"
  end
end

* FIRST VALID CODE
let first_valid = -1
let code_after = -1
if complete
  meas tran first_valid when v(valid)=$&half rise=1 td=$&awake_low
  if first_valid gt awake_low
    let at_valid = first_valid + 20n
    meas tran code_after find code_now at=$&at_valid
  end
end

* FIGURES
* Only when both releases and the first valid code gave their figures.
if complete and (code_after eq 59)
  let awake_to_valid = first_valid - awake_low
  let wake_runt = 1e9*(awake_runt - release_runt + awake_to_valid)
  let wake_low = 1e9*(first_valid - release_low)
  echo "wake_runt_ns = $&wake_runt"
  echo "wake_low_ns = $&wake_low"
  let wake_worst = (wake_runt + wake_low + abs(wake_runt - wake_low))/2
  let lead_least = (rail_lead_runt + rail_lead_low - abs(rail_lead_runt - rail_lead_low))/2
  echo "wake_ns = $&wake_worst"
  echo "rail_lead_ns = $&lead_least"
else
  echo "a release gave no figure, or old or wrong code $&code_after after wake: no wake_ns or rail_lead_ns"
end

* WAVEFORMS FOR THE DATASHEET
* Both releases. The wake diagram draws the last, which runs to valid.
set wr_singlescale
set wr_vecnames
wrdata wake_waveforms.txt v(clk) v(pd) v(xdut.vdd_seq) v(xdut.awake) v(xdut.sample) v(xdut.strobe_c1) v(xdut.strobe_c5) v(xdut.strobe_f) v(valid)
.endc
.end
