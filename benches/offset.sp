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
* The hold side is the 1 pF hold capacitor behind the bridge resistance, and each reference sits
* behind the resistance of its tap. vhold carries the trial offset of F1, so F1 is measured as in
* the converter, with its tap still and the hold side moving. Each other reference carries the
* difference between F1's trial and its own. A planted source adds to the offset of its own
* comparator with its own sign.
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
rt4 searched_c1 t4 3k
rs4 searched_c5 s4 62k
rr1 searched_f1 r1 170k
rr2 searched_f2 r2 170k
rr3 searched_f3 r3 170k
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

.ic v(xbank.xf1.held)=0 v(xbank.xf2.held)=0 v(xbank.xf3.held)=0
.ic v(xbank.xc1.held)=0 v(xbank.xc5.held)=0

.csparam supply = {vdd}
.csparam level = {vcm}

.control
save v(xbank.xc1.decide_p) v(xbank.xc1.decide_n) v(c1)
save v(xbank.xc5.decide_p) v(xbank.xc5.decide_n) v(c5)
save v(xbank.xf1.decide_p) v(xbank.xf1.decide_n) v(f1)
save v(xbank.xf2.decide_p) v(xbank.xf2.decide_n) v(f2)
save v(xbank.xf3.decide_p) v(xbank.xf3.decide_n) v(f3)

foreach name c1 c5 f1 f2 f3
  let low_{$name} = -16e-3
  let high_{$name} = 16e-3
  let failed_{$name} = 0
end

* BISECTION
* Every step decides all five searches from a fresh operating point. A comparator whose latch has
* not decided by the end, or whose output disagrees with its latch, gives no result. Steps of up
* to 0.5 ns after the decision moved no offset by more than the last step of the search.
let step = 0
while step < 9
  let trial_f1 = (low_f1 + high_f1) / 2
  let hold_level = level + trial_f1
  alter vhold_source dc = $&hold_level
  foreach name c1 c5 f1 f2 f3
    let search = trial_f1 - (low_{$name} + high_{$name}) / 2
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
    let middle = (low_{$name} + high_{$name}) / 2
    if split gt 0
      let high_{$name} = middle
    else
      let low_{$name} = middle
    end
  end
  destroy {$run}
  let step = step + 1
end

* RESULTS
* A result against either end of the range means the offset lies outside it. systematic_mv is the
* largest magnitude of the five, so it needs all five.
let found = 0
let systematic_mv = 0
foreach name c1 c5 f1 f2 f3
  let offset = 1000 * (low_{$name} + high_{$name}) / 2
  let usable = (failed_{$name} eq 0) and (abs(offset) lt 15.9)
  if usable
    echo "offset_{$name}_mv = $&offset"
    let found = found + 1
    if abs(offset) gt systematic_mv
      let systematic_mv = abs(offset)
    end
  end
end

let offset = 1000 * (low_f1 + high_f1) / 2
if (failed_f1 eq 0) and (abs(offset) lt 15.9)
  echo "offset_mv = $&offset"
end
if found = 5
  echo "systematic_mv = $&systematic_mv"
end
.endc

.end
