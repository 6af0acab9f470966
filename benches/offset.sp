VARLIN comparator offsets at one input common mode, by bisection of each reference

.param vcm=0.07
.param plant_c1=0
.param plant_c5=0
.param plant_f1=0
.param plant_f2=0
.param plant_f3=0

* SUPPLIES
vsupply vdd 0 {vdd}

* INPUTS
* The hold side is the 1 pF hold capacitor behind the bridge resistance. t4 sits behind the
* break ladder's 6.25 kOhm and s4 behind the sub ladder's centre tap with both segment ends
* (66 kOhm). r1..r3 sit behind the highest taps that the fine flash selects (s5, s6 and s3,
* 62.4, 51.3 and 62.4 kOhm with the segment ends) and a lone NMOS of the flash reference mux.
* vhold carries the trial offset of F1, so F1 is measured as in the converter, with its tap
* still and the hold side moving. Each other reference carries the difference between F1's
* trial and its own. A planted source adds to the offset of its own comparator with its own
* sign.
vhold_source hold_source 0 {vcm}
rhold hold_source vhold 4.6k
chold vhold 0 1p

vref_source ref_source 0 {vcm}
vplant_c1 planted_c1 ref_source {plant_c1}
vplant_c5 planted_c5 ref_source {plant_c5}
vplant_f1 planted_f1 ref_source {plant_f1}
vplant_f2 planted_f2 ref_source {plant_f2}
vplant_f3 planted_f3 ref_source {plant_f3}
vsearch_c1 searched_c1 planted_c1 0
vsearch_c5 searched_c5 planted_c5 0
vsearch_f1 searched_f1 planted_f1 0
vsearch_f2 searched_f2 planted_f2 0
vsearch_f3 searched_f3 planted_f3 0
rt4 searched_c1 t4 6.25k
rs4 searched_c5 s4 66k
rr1 searched_f1 tap_r1 62.4k
rr2 searched_f2 tap_r2 51.3k
rr3 searched_f3 tap_r3 62.4k
xmux_r1 tap_r1 vdd r1 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmux_r2 tap_r2 vdd r2 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmux_r3 tap_r3 vdd r3 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
ctap_s4 s4 0 40f
ctap_r1 r1 0 40f
ctap_r2 r2 0 40f
ctap_r3 r3 0 40f

* STROBE
* The strobe comes from a source with 150 ps edges through two inverters of stdcell size.
.subckt strobe_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends strobe_inverter

vstrobe strobe_source 0 pulse(0 {vdd} 0.5n 150p 150p 40n 80n)
xstrobe_1 strobe_source strobe_mid vdd 0 strobe_inverter
xstrobe_2 strobe_mid strobe vdd 0 strobe_inverter

* BANK
* All five comparators fire on the one strobe, so each step decides every search at once.
xbank vhold t4 s4 r1 r2 r3 strobe strobe strobe c1 c5 f1 f2 f3 vdd 0 varlin_comparator_bank

* LATCH STATE
* The latches start from held_start, the decision that the previous conversion left.
.param held_start = 0
.ic v(xbank.xf1.held)={held_start*vdd} v(xbank.xf2.held)={held_start*vdd} v(xbank.xf3.held)={held_start*vdd}
.ic v(xbank.xc1.held)={held_start*vdd} v(xbank.xc5.held)={held_start*vdd}

* The operating point always needs gmin stepping here, so the direct attempt is skipped.
.options noopiter

* DECISION WATCH
* decided turns positive once every latch has split by more than 0.85 vdd and every output lies
* on the side of mid-rail that its latch chose, a little past the test that each step applies at
* its end (0.8 vdd). Each step's transient stops there, because the timepoints after the decision
* were about a quarter of each step's.
.func settled(decide_p, decide_n, output) {min(abs(decide_p - decide_n)/vdd - 0.85, (decide_p - decide_n)*(output - vdd/2)/(vdd*vdd))}
bdecided decided 0 v = {min(min(min(settled(v(xbank.xc1.decide_p), v(xbank.xc1.decide_n), v(c1)),
+ settled(v(xbank.xc5.decide_p), v(xbank.xc5.decide_n), v(c5))),
+ min(settled(v(xbank.xf1.decide_p), v(xbank.xf1.decide_n), v(f1)),
+ settled(v(xbank.xf2.decide_p), v(xbank.xf2.decide_n), v(f2)))),
+ settled(v(xbank.xf3.decide_p), v(xbank.xf3.decide_n), v(f3)))}

* The nodes are saved in the netlist, because reset drops the saves and stops of the control section.
.save v(xbank.xc1.decide_p) v(xbank.xc1.decide_n) v(c1)
.save v(xbank.xc5.decide_p) v(xbank.xc5.decide_n) v(c5)
.save v(xbank.xf1.decide_p) v(xbank.xf1.decide_n) v(f1)
.save v(xbank.xf2.decide_p) v(xbank.xf2.decide_n) v(f2)
.save v(xbank.xf3.decide_p) v(xbank.xf3.decide_n) v(f3)
.save v(decided)

* Bisections of the first window, to a last interval of 16 mV / 2^bisections.
.param bisections = 6
.csparam bisections = {bisections}
.csparam supply = {vdd}
.csparam level = {vcm}

.control
* SEARCH
* Each threshold is bisected 6 times over a window of 16 mV with the latches holding a low
* decision, to a last interval of 250 uV. The first window is +-8 mV, about 3.5 times the largest
* offset sigma of the clean-clone runs (2.24 mV). A comparator that decided the same way at every
* step of its window may lie beyond it, and is bisected again over the 16 mV beyond, which keep the
* window's last interval, to +-40 mV, while the others are parked 1 mV below their last interval.
* Beyond 40 mV it gives no result.
* Two steps then decide at the two ends of the last interval with the latches holding a high
* decision. A comparator without hysteresis decides low at the lower end and high at the upper
* one, and then both thresholds lie in the one interval. A comparator that crosses an end is
* searched on over the 1 mV beyond it, first one interval out, because hysteresis is usually that
* small, then by bisection, and a larger hysteresis gives no result. Every step decides all five
* comparators from a fresh operating point. A comparator whose latch has not decided by the end,
* or whose output disagrees with its latch, gives no result.
stop when v(decided) gt 0
let span = 16e-3
let reach = 40e-3
let interval = span / 2^bisections
let window = 1e-3
foreach name c1 c5 f1 f2 f3
  let bottom_{$name} = -span / 2
  let top_{$name} = span / 2
  let low_{$name} = bottom_{$name}
  let high_{$name} = top_{$name}
  let bisecting_{$name} = 1
  let shift_{$name} = 0
  let failed_{$name} = 0
  let outside_{$name} = 0
end

* Stage 0 bisects with the latches low, 1 and 2 decide at the ends of the last interval with them
* high, 3 tries one interval out and 4 bisects the 1 mV beyond.
let stage = 0
let pass_step = 0
let searching = 1
while searching
  if stage = 1
    alterparam held_start = 1
    reset
    stop when v(decided) gt 0
  end
  foreach name c1 c5 f1 f2 f3
    if stage = 0
      let trial_{$name} = (low_{$name} + high_{$name}) / 2
      let bisecting = bisecting_{$name}
      if bisecting eq 0
        let trial_{$name} = low_{$name} - window
      end
    end
    if stage = 1
      let trial_{$name} = low_{$name}
    end
    if stage = 2
      let trial_{$name} = high_{$name}
    end
    if stage = 3
      let trial_{$name} = first_{$name}
    end
    if stage = 4
      let trial_{$name} = (low_after_high_{$name} + high_after_high_{$name}) / 2
    end
  end
  let hold_level = level + trial_f1
  alter vhold_source dc = $&hold_level
  foreach name c1 c5 f1 f2 f3
    let search = trial_f1 - trial_{$name}
    alter vsearch_{$name} dc = $&search
  end
  tran 100p 20n 0 0.5n
  set run = $curplot
  setplot const
  let last = length({$run}.time) - 1

  * The latch nodes are named in full, because the extracted bank renames inner nets and a name
  * built from a loop variable would not be renamed with them.
  let split_c1 = {$run}.v(xbank.xc1.decide_p)[last] - {$run}.v(xbank.xc1.decide_n)[last]
  let split_c5 = {$run}.v(xbank.xc5.decide_p)[last] - {$run}.v(xbank.xc5.decide_n)[last]
  let split_f1 = {$run}.v(xbank.xf1.decide_p)[last] - {$run}.v(xbank.xf1.decide_n)[last]
  let split_f2 = {$run}.v(xbank.xf2.decide_p)[last] - {$run}.v(xbank.xf2.decide_n)[last]
  let split_f3 = {$run}.v(xbank.xf3.decide_p)[last] - {$run}.v(xbank.xf3.decide_n)[last]
  foreach name c1 c5 f1 f2 f3
    let split = split_{$name}
    let output = {$run}.v({$name})[last]
    if abs(split) lt 0.8 * supply
      let failed_{$name} = 1
    end
    if (split gt 0) ne (output gt supply / 2)
      let failed_{$name} = 1
    end
    let high_decision = split gt 0
    let bisecting = bisecting_{$name}
    if stage = 0
      if bisecting
        if high_decision
          let high_{$name} = trial_{$name}
        else
          let low_{$name} = trial_{$name}
        end
      end
    end
    if stage = 1
      let high_at_low_{$name} = high_decision
    end
    if stage = 2
      let high_at_low = high_at_low_{$name}
      let low_at_high = 1 - high_decision
      if high_at_low and low_at_high
        let failed_{$name} = 1
      end
      let low_after_high_{$name} = low_{$name}
      let high_after_high_{$name} = high_{$name}
      let first_{$name} = (low_{$name} + high_{$name}) / 2
      let outside_{$name} = high_at_low or low_at_high
      if high_at_low
        let low_after_high_{$name} = low_{$name} - window
        let high_after_high_{$name} = low_{$name}
        let first_{$name} = low_{$name} - interval
      end
      if low_at_high
        let low_after_high_{$name} = high_{$name}
        let high_after_high_{$name} = high_{$name} + window
        let first_{$name} = high_{$name} + interval
      end
    end
    let moved = 0
    if stage > 2
      let moved = outside_{$name}
    end
    if moved
      if high_decision
        let high_after_high_{$name} = trial_{$name}
      else
        let low_after_high_{$name} = trial_{$name}
      end
    end
  end
  destroy {$run}

  * NEXT STAGE
  * A window ends beyond its threshold when every step decided one way. The next window out keeps
  * the last interval of this one, where the threshold may still lie, and is not searched back.
  let finished = stage
  if stage = 0
    let pass_step = pass_step + 1
  end
  if pass_step = bisections
    let pass_step = 0
    let stage = 1
    foreach name c1 c5 f1 f2 f3
      let bisecting = bisecting_{$name}
      if bisecting
        let bisecting_{$name} = 0
        let above = (high_{$name} eq top_{$name}) and (shift_{$name} ge 0)
        let below = (low_{$name} eq bottom_{$name}) and (shift_{$name} le 0)
        if above or below
          let shift_{$name} = above - below
          let bottom_{$name} = bottom_{$name} + shift_{$name} * (span - interval)
          let top_{$name} = top_{$name} + shift_{$name} * (span - interval)
          let low_{$name} = bottom_{$name}
          let high_{$name} = top_{$name}
          let edge = abs(top_{$name} + bottom_{$name}) / 2 + span / 2
          if edge gt reach + interval
            let failed_{$name} = 1
          else
            let bisecting_{$name} = 1
            let stage = 0
          end
        end
      end
    end
  end
  if finished > 0
    let stage = stage + 1
  end
  if stage > 4
    let stage = 4
  end
  if finished > 1
    let searching = 0
    foreach name c1 c5 f1 f2 f3
      let wide = outside_{$name} and (high_after_high_{$name} - low_after_high_{$name} gt 1.01 * interval)
      if wide
        let searching = 1
      end
    end
  end
end

* RESULTS
* A comparator's offset is
* the centre of its two thresholds. systematic_mv is the largest threshold magnitude of the five
* after either decision, so it needs all five.
let found = 0
let systematic_mv = 0
let hysteresis_mv = 0
let spread = 1000 * window - 0.05
foreach name c1 c5 f1 f2 f3
  let after_low = 1000 * (low_{$name} + high_{$name}) / 2
  let after_high = 1000 * (low_after_high_{$name} + high_after_high_{$name}) / 2
  let usable = (failed_{$name} eq 0) and (abs(after_high - after_low) lt spread)
  let usable_{$name} = usable
  if usable
    let offset = (after_low + after_high) / 2
    echo "offset_{$name}_mv = $&offset"
    echo "offset_{$name}_after_low_mv = $&after_low"
    echo "offset_{$name}_after_high_mv = $&after_high"
    let found = found + 1
    if abs(after_low) gt systematic_mv
      let systematic_mv = abs(after_low)
    end
    if abs(after_high) gt systematic_mv
      let systematic_mv = abs(after_high)
    end
    if abs(after_high - after_low) gt hysteresis_mv
      let hysteresis_mv = abs(after_high - after_low)
    end
  end
end

if usable_f1
  let offset = 1000 * (low_f1 + high_f1 + low_after_high_f1 + high_after_high_f1) / 4
  echo "offset_mv = $&offset"
end
if found = 5
  echo "systematic_mv = $&systematic_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc

.end
