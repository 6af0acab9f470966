VARLIN comparator offset at one input common mode, by bisection of the hold-side input

.param vcm=0.07
.param vtest=0
.param vdiff=0

* SUPPLIES
vsupply vdd 0 {vdd}

* INPUTS
* The hold side is the 1 pF hold capacitor behind the bridge resistance, and each reference sits
* behind the resistance of a sub-ladder tap. vtest is planted in series with the reference of F1,
* so it adds to the measured offset with its own sign.
vhold_source hold_source 0 {vcm+vdiff}
rhold hold_source vhold 4.6k
chold vhold 0 1p

vref_source ref_source 0 {vcm}
vplant ref_planted ref_source {vtest}
rr1 ref_planted r1 170k
rr2 ref_source r2 170k
rr3 ref_source r3 170k
rs4 ref_source s4 62k
rt4 ref_source t4 3k
ctap_r1 r1 0 40f
ctap_r2 r2 0 40f
ctap_r3 r3 0 40f
ctap_s4 s4 0 40f

* STROBE
* The flash strobe comes from a source with 150 ps edges through two inverters of stdcell size.
.subckt strobe_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends strobe_inverter

vstrobe strobe_source 0 pulse(0 {vdd} 0.5n 150p 150p 40n 80n)
xstrobe_1 strobe_source strobe_mid vdd 0 strobe_inverter
xstrobe_2 strobe_mid strobe_f vdd 0 strobe_inverter
vidle idle 0 0

* BANK
* F1 is measured. F2 and F3 fire with it on the same strobe, and C1 and C5 stay idle.
xbank vhold t4 s4 r1 r2 r3 idle idle strobe_f c1 c5 f1 f2 f3 vdd 0 varlin_comparator_bank

.ic v(xbank.xf1.held)=0 v(xbank.xf2.held)=0 v(xbank.xf3.held)=0
.ic v(xbank.xc1.held)=0 v(xbank.xc5.held)=0

.csparam supply = {vdd}

.control
let low = -16e-3
let high = 16e-3
let step = 0
let failed = 0
save v(xbank.xf1.decide_p) v(xbank.xf1.decide_n) v(f1)

* BISECTION
* Every step is a fresh decision from the operating point at the new input. A step whose latch
* has not decided by the end, or whose output disagrees with the latch, voids the search.
while step < 11
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 100p 20n
  set run = $curplot
  setplot const
  let last = length({$run}.time) - 1
  let decide_p = {$run}.v(xbank.xf1.decide_p)[last]
  let decide_n = {$run}.v(xbank.xf1.decide_n)[last]
  let output = {$run}.v(f1)[last]
  destroy {$run}
  if abs(decide_p - decide_n) < 0.8 * supply
    let failed = 1
  end
  if (decide_p > decide_n) ne (output > supply / 2)
    let failed = 1
  end
  if failed = 1
    break
  end
  if decide_p > decide_n
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* RESULT
* A result against either end of the range means the offset lies outside it.
let offset_mv = 1000 * (low + high) / 2
if failed = 0
  if abs(offset_mv) < 15.9
    echo "offset_mv = $&offset_mv"
  end
end
.endc

.end
