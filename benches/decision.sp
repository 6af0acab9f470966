VARLIN comparator bank decision time at 1 mV overdrive and 0.40 V common mode

.param vcm=0.40
.param overdrive=1m
.param period=100n
.param on_time=30n

* SUPPLIES
vsupply vdd 0 {vdd}

* INPUTS
* The hold side is the 1 pF hold capacitor behind the bridge resistance, and each reference sits
* behind the source of the converter: t4 behind the break ladder's 6.25 kOhm, s4 behind the sub
* ladder's centre tap with both segment ends (66 kOhm), and r1..r3 behind the highest taps that
* the fine flash selects (62.4, 51.3 and 62.4 kOhm) and a lone NMOS of the flash reference mux.
* The hold source steps 10 ns after a strobe, when every input switch is open, and has 90 ns to
* settle before the next one, about 12 time constants of the hold side with the bank's sampling
* capacitors. A longer period did not move the figure.
vhold_source hold_source 0 pwl(0 {vcm - overdrive} 15n {vcm - overdrive} 15.2n {vcm + overdrive}
+ {period + 15n} {vcm + overdrive} {period + 15.2n} {vcm - overdrive})
rhold hold_source vhold 4.6k
chold vhold 0 1p

vref_source ref_source 0 {vcm}
rr1 ref_source tap_r1 62.4k
rr2 ref_source tap_r2 51.3k
rr3 ref_source tap_r3 62.4k
xmux_r1 tap_r1 vdd r1 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmux_r2 tap_r2 vdd r2 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmux_r3 tap_r3 vdd r3 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
rs4 ref_source s4 66k
rt4 ref_source t4 6.25k
ctap_r1 r1 0 40f
ctap_r2 r2 0 40f
ctap_r3 r3 0 40f
ctap_s4 s4 0 40f

* STROBE
* A source with 150 ps edges drives two inverters of stdcell size. The first strobe only sets
* every latch low, the second decides +1 mV and the third -1 mV.
.subckt strobe_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends strobe_inverter

vstrobe strobe_source 0 pulse(0 {vdd} 5n 150p 150p {on_time} {period})
xstrobe_1 strobe_source strobe_mid vdd 0 strobe_inverter
xstrobe_2 strobe_mid strobe vdd 0 strobe_inverter

* BANK
* All five comparators fire on the one strobe, so every decision is timed from the same edge.
xbank vhold t4 s4 r1 r2 r3 strobe strobe strobe c1 c5 f1 f2 f3 vdd 0 varlin_comparator_bank

* OUTPUT LOADS
cload_c1 c1 0 5f                                                       $ estimate, one register input and its wire
cload_c5 c5 0 5f
cload_f1 f1 0 5f
cload_f2 f2 0 5f
cload_f3 f3 0 5f

.csparam stop_time = {2 * period + on_time + 10n}

.control
save v(strobe) v(c1) v(c5) v(f1) v(f2) v(f3) v(vdd)

* The 0.1 ns step limit keeps the figure within 0.2% of a 50 ps one at slow, in half the time.
* At 20 ps the slow run stops on a time step too small.
tran 0.1n $&stop_time

let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]

* STROBE EDGES
* A failed measure keeps its old value, so every time starts out negative and every final level
* high.
let up_start = -1
let up_end = -1
let down_start = -1
let down_end = -1
meas tran up_start when v(strobe)=$&half rise=2
meas tran up_end when v(strobe)=$&half fall=2
meas tran down_start when v(strobe)=$&half rise=3
meas tran down_end when v(strobe)=$&half fall=3
let found = (up_start gt 0) and (up_end gt up_start) and (down_start gt up_end) and (down_end gt down_start)

* DECISIONS
* A rising crossing within the second strobe and a falling one within the third show that each
* output went the way of its overdrive, and the level at the end shows that it stayed there.
let worst = 0
foreach output c1 c5 f1 f2 f3
  let rise_{$output} = -1
  let fall_{$output} = -1
  let last_{$output} = v(vdd)[0]
  if found
    meas tran rise_{$output} when v({$output})=$&half rise=1 from=$&up_start to=$&up_end
    meas tran fall_{$output} when v({$output})=$&half fall=1 from=$&down_start to=$&down_end
    meas tran last_{$output} find v({$output}) at=$&down_end
  end
  let found = found and (rise_{$output} gt 0) and (fall_{$output} gt 0) and (last_{$output} lt low)
  let rise_time = rise_{$output} - up_start
  let fall_time = fall_{$output} - down_start
  if rise_time gt worst
    let worst = rise_time
  end
  if fall_time gt worst
    let worst = fall_time
  end
end

* RESULT
let decision_ns = 1e9 * worst
if found
  echo "decision_ns = $&decision_ns"
else
  echo "an output decided the wrong way or not within its strobe: no figure"
end
.endc

.end
