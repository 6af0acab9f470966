VARLIN kickback on the hold node and the references at each strobe
.include spice/varlin_core.spice
.include spice/varlin_control_cosim.spice
.include benches/environment.inc

* THERMISTOR
* The rows run at 0 and 80 C, the bottom and top segments. The top one has the smallest LSB.
.param tsense = 80
vtemperature temperature 0 {tsense}
vpowerdown pd_source 0 0

* MACRO
* Core and control are placed apart here so that the strobes can be probed.
xcore vin vref sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ c1 c5 f1 f2 f3 vdd 0 varlin_core
xcontrol clk rst_n pd c1 c5 f1 f2 f3 sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ code0 code1 code2 code3 code4 code5 valid vdd 0 varlin_control_cosim

* RESET STATE
* After reset every switch onto vhold, the segment ends and the flash references is open,
* so those nodes float. At slow their leakage is too small for gmin stepping to find an
* operating point, so they start from their discharged state. The latches then settle
* to one state or the other and are written at their first strobe.
.ic v(xcore.vhold)=0 v(xcore.vl)=0 v(xcore.vu)=0 v(xcore.r1)=0 v(xcore.r2)=0 v(xcore.r3)=0
.ic v(xcore.s1)=0 v(xcore.s2)=0 v(xcore.s3)=0 v(xcore.s4)=0 v(xcore.s5)=0 v(xcore.s6)=0 v(xcore.s7)=0

.tran 0.05n 1300n 0 0.25n
.save v(strobe_c1) v(strobe_c5) v(strobe_f) v(sample) v(vdd)
+ v(xcore.vhold) v(xcore.s4) v(xcore.r1) v(xcore.r2) v(xcore.r3)

* Each window runs from the strobe's rise to just before its fall, since the
* references are switched on purpose at the edge that ends the strobe.
.control
run
let half = 0.5*v(vdd)[0]
let worst = 0

* A failed measure keeps its old value, so every strobe time starts out negative.
let c1_on = -1
let c1_off = -1
let coarse_on = -1
let coarse_off = -1
let c5_on = -1
let c5_off = -1
let fine_on = -1
let fine_off = -1
meas tran c1_on when v(strobe_c1)=$&half rise=1
meas tran c1_off when v(strobe_c1)=$&half fall=1
meas tran coarse_on when v(strobe_f)=$&half rise=1
meas tran coarse_off when v(strobe_f)=$&half fall=1
meas tran c5_on when v(strobe_c5)=$&half rise=1
meas tran c5_off when v(strobe_c5)=$&half fall=1
meas tran fine_on when v(strobe_f)=$&half rise=2
meas tran fine_off when v(strobe_f)=$&half fall=2

foreach window c1 coarse c5 fine
  let start = {$window}_on - 0.5n
  let stop = {$window}_off - 0.3n
  foreach node vhold s4 r1 r2 r3
    meas tran base_{$window}_{$node} find v(xcore.{$node}) at=$&start
    meas tran high_{$window}_{$node} max v(xcore.{$node}) from=$&start to=$&stop
    meas tran low_{$window}_{$node} min v(xcore.{$node}) from=$&start to=$&stop
    let up = high_{$window}_{$node} - base_{$window}_{$node}
    let down = base_{$window}_{$node} - low_{$window}_{$node}
    if up gt worst
      let worst = up
    end
    if down gt worst
      let worst = down
    end
  end
end

* HOLD RESIDUAL
* vhold 1 ns after the hold edge, once the sample-and-hold's own step has passed,
* against vhold just before the fine strobe, with every strobe and switch in between.
let hold_edge = -1
meas tran hold_edge when v(sample)=$&half fall=1
let after_hold = hold_edge + 1n
let before_fine = fine_on - 0.5n
meas tran vhold_held find v(xcore.vhold) at=$&after_hold
meas tran vhold_fine find v(xcore.vhold) at=$&before_fine
let residual_mv = 1000*abs(vhold_fine - vhold_held)

let found = (c1_on gt 0) and (c1_off gt c1_on) and (coarse_on gt 0) and (coarse_off gt coarse_on)
let found = found and (c5_on gt 0) and (c5_off gt c5_on) and (fine_on gt 0) and (fine_off gt fine_on)
let peak_mv = 1000*worst
if found
  echo "peak_mv = $&peak_mv"
  if (hold_edge gt 0) and (hold_edge lt c1_on)
    echo "residual_mv = $&residual_mv"
  else
    echo "no hold edge before C1: no residual"
  end
else
  echo "a strobe is missing: no figure"
end
.endc
.end
