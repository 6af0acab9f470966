VARLIN sub ladder load on the break ladder

.param segment = -1

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 5     ; estimate of the reference driver's output resistance

* CONTROLS
* Each select is a register output, modelled by its source and output resistance.
vladder_en en_drive 0 {vdd}
rladder_en en_drive ladder_en 1k
vseg0 seg0_drive 0 {segment == 0 ? vdd : 0}
vseg1 seg1_drive 0 {segment == 1 ? vdd : 0}
vseg2 seg2_drive 0 {segment == 2 ? vdd : 0}
vseg3 seg3_drive 0 {segment == 3 ? vdd : 0}
vseg4 seg4_drive 0 {segment == 4 ? vdd : 0}
vseg5 seg5_drive 0 {segment == 5 ? vdd : 0}
vseg6 seg6_drive 0 {segment == 6 ? vdd : 0}
vseg7 seg7_drive 0 {segment == 7 ? vdd : 0}
vfsel2 fsel2_drive 0 {segment >= 0 ? vdd : 0}
rseg0 seg0_drive seg0 1k
rseg1 seg1_drive seg1 1k
rseg2 seg2_drive seg2 1k
rseg3 seg3_drive seg3 1k
rseg4 seg4_drive seg4 1k
rseg5 seg5_drive seg5 1k
rseg6 seg6_drive seg6 1k
rseg7 seg7_drive seg7 1k
rfsel0 0 fsel0 1k
rfsel1 0 fsel1 1k
rfsel2 fsel2_drive fsel2 1k
rfsel3 0 fsel3 1k
rfsel4 0 fsel4 1k

* BLOCKS
xbreak vref ladder_en t0 t1 t2 t3 t4 t5 t6 t7 t8 0 varlin_break_ladder
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 s1 s2 s3 s5 s6 s7
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ vl vu r1 r2 r3 vdd 0 varlin_mux_tree
xsub vl vu s1 s2 s3 s4 s5 s6 s7 0 varlin_sub_ladder

* COMPARATOR LOADS
csample_t4 t4 0 150f    ; estimate of the C1 sampling node
csample_s4 s4 0 150f    ; estimate of the C5 sampling node
csample_r1 r1 0 150f    ; estimate of the F1 sampling node
csample_r2 r2 0 150f    ; estimate of the F2 sampling node
csample_r3 r3 0 150f    ; estimate of the F3 sampling node

.control
* BRIDGE SLOPES
* The chord of the bridge curve across each 10 C segment, per volt of vref,
* with R25 = 10 kOhm, B = 3950 K and Rf = 5.3 kOhm.
let temps = vector(9) * 10
let bridge = 5.3e3 / (10e3 * exp(3950 * (1 / (temps + 273.15) - 1 / 298.15)) + 5.3e3)

* OPEN TAPS
op
setplot const
let open = vector(9)
let open[0] = op1.v(t0)
let open[1] = op1.v(t1)
let open[2] = op1.v(t2)
let open[3] = op1.v(t3)
let open[4] = op1.v(t4)
let open[5] = op1.v(t5)
let open[6] = op1.v(t6)
let open[7] = op1.v(t7)
let open[8] = op1.v(t8)
let reference = op1.v(vref_source)
let ground_switch_ohm = op1.v(xbreak.foot) / (-op1.i(vreference))
let ideal = reference * bridge
let good = 1
if maximum(abs(open - ideal)) > 2m
  echo "loading: the open taps are more than 2 mV off the bridge curve"
  let good = 0
end

* EACH SEGMENT
let worst = -1
let worst_segment = -1
let k = 0
while k < 8
  alterparam segment = $&k
  reset
  op
  let loaded = vector(9)
  let loaded[0] = v(t0)
  let loaded[1] = v(t1)
  let loaded[2] = v(t2)
  let loaded[3] = v(t3)
  let loaded[4] = v(t4)
  let loaded[5] = v(t5)
  let loaded[6] = v(t6)
  let loaded[7] = v(t7)
  let loaded[8] = v(t8)
  let low = const.k
  let high = const.k + 1
  * A stale plot from a failed run would show the previous segment on vl and vu.
  if abs(v(vl) - loaded[low]) > 5m
    echo "loading: vl does not follow the low tap of segment $&k"
    let const.good = 0
  end
  if abs(v(vu) - loaded[high]) > 5m
    echo "loading: vu does not follow the high tap of segment $&k"
    let const.good = 0
  end
  let low_shift = loaded[low] - const.open[low]
  let high_shift = loaded[high] - const.open[high]
  let slope = (const.ideal[high] - const.ideal[low]) / 10
  let near_low = abs(0.875 * low_shift + 0.125 * high_shift) / slope
  let near_high = abs(0.125 * low_shift + 0.875 * high_shift) / slope
  let error = near_low
  if near_high > near_low
    let error = near_high
  end
  if error > const.worst
    let const.worst = error
    let const.worst_segment = const.k
  end
  let const.k = const.k + 1
end

* RESULT
setplot const
if good > 0.5
  let error_c = worst
  print ground_switch_ohm
  print worst_segment
  print error_c
else
  echo "loading: no figure"
end
.endc

.end
