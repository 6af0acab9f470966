VARLIN conversion 1 mV on the unsafe side of one code edge after the far end of the range
.include spice/varlin_core.spice
.include spice/varlin_cosim.spice
.include spice/varlin_control_cosim.spice
.include benches/environment.inc

* TEST POINT
* edge names the lower edge of a code, so 8k is the break at 10k C and 8k + 4 is s4 of segment
* k. The first conversion is at the end of the range farther from the edge in voltage.
.param edge_segment = {floor(edge/8)}
.param edge_step = {edge - 8*edge_segment}
.param edge_ratio = {ratio(10*edge_segment)
+ + edge_step/8*(ratio(10*edge_segment + 10) - ratio(10*edge_segment))}
.param tfar = {edge_ratio - ratio(0) > ratio(80) - edge_ratio ? 0 : 80}

* UNSAFE SIDE
* A reference that rises into place reads the input high while it lags, so the point goes
* below its tap, and above it where the reference falls. The coarse references and s4 move
* with the far conversion, rising from 0 C and falling from 80 C. Once C5 has decided, r1 and
* r2 rise from their park on vl onto s1, s2, s5 or s6, and r3 falls from vu onto s3 or s7.
.param fine_rises = {abs(edge_step - 3) > 0.5 && abs(edge_step - 7) > 0.5 ? 1 : 0}
.param below = {abs(edge_step) < 0.5 || abs(edge_step - 4) < 0.5 ? (tfar < 40 ? 1 : 0) : fine_rises}
.param test_ratio = {edge_ratio + (below > 0.5 ? -1m : 1m)/vref}
.param tsense = {temp_of_ratio(test_ratio)}
vtemperature temperature 0 pwl(0 {tfar} 700n {tfar} 720n {tsense})

* IDEAL CODE
.param ideal_code = {converter_code(test_ratio)}
.csparam expected = {ideal_code}
.csparam test_mv = {1000*vref*test_ratio}
.csparam far = {tfar}

* Default tolerance, as in the conversion bench. KLU gave the same codes and figures at
* slow and tt in 13 to 17 % less CPU time.
.options reltol=1e-3
.options klu
.include benches/two_conversions.inc

* SAMPLED REFERENCES
* The bank is simulated as extracted, flat, so a comparator's inner node xf1.inn_s is
* xf1_inn_s. signoff maps those names only where the deck itself places the bank.
.save v(xdut.strobe_c1) v(xdut.strobe_c5) v(xdut.strobe_f)
+ v(xdut.fsel0) v(xdut.fsel1) v(xdut.fsel2) v(xdut.fsel3)
+ v(xdut.xcore.t1) v(xdut.xcore.t2) v(xdut.xcore.t3) v(xdut.xcore.t4) v(xdut.xcore.t5)
+ v(xdut.xcore.t6) v(xdut.xcore.t7) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3)
+ v(xdut.xcore.s5) v(xdut.xcore.s6) v(xdut.xcore.s7) v(xdut.xcore.vl) v(xdut.xcore.vu)
+ v(xdut.xcore.xbank.xc1_inn_s) v(xdut.xcore.xbank.xc5_inn_s) v(xdut.xcore.xbank.xf1_inn_s)
+ v(xdut.xcore.xbank.xf2_inn_s) v(xdut.xcore.xbank.xf3_inn_s)

.control
echo "far_c = $&far"
echo "test_mv = $&test_mv"
echo "ideal_code = $&expected"
let code_error_lsb = abs(code - expected)
echo "code_error_lsb = $&code_error_lsb"

* REFERENCE LAG
* Each comparator's sampled reference (inn_s, behind its input filter and sampling switch)
* at the rise of its strobe in the second conversion, against the settled value of the tap
* that feeds it. A tap's settled value is its value at the latest moment before the strobe
* at which no select, strobe or switch moves and no DC current changes:
* - t4 and the coarse taps: just before the edge that ends C1's strobe and selects the
*   coarse references. The mux draws no DC current, so the taps keep that value.
* - the fine taps at the fine strobe: just before the edge that ends C5's strobe and moves
*   r1 to r3 onto their fine taps, after five cycles on the segment.
* - s4 at C5's strobe: the mean of vl and vu at that strobe, since s4 is the centre of eight
*   equal units that carry no DC load. No quiet moment follows it before the hop.
* The figure thus holds settling alone, not the static errors of the taps themselves.
* A failed measure keeps its old value, so every time and voltage starts out negative.
let c1_on = -1
let c1_off = -1
let coarse_on = -1
let c5_on = -1
let c5_off = -1
let fine_on = -1
meas tran c1_on when v(xdut.strobe_c1)=$&half rise=2
meas tran c1_off when v(xdut.strobe_c1)=$&half fall=2
meas tran coarse_on when v(xdut.strobe_f)=$&half rise=3
meas tran c5_on when v(xdut.strobe_c5)=$&half rise=2
meas tran c5_off when v(xdut.strobe_c5)=$&half fall=2
meas tran fine_on when v(xdut.strobe_f)=$&half rise=4
let found = (c1_on gt 0) and (c1_off gt c1_on) and (coarse_on gt c1_off)
let found = found and (c5_on gt coarse_on) and (c5_off gt c5_on) and (fine_on gt c5_off)
let lag_mv = -1

if found
  let coarse_quiet = c1_off - 0.5n
  let fine_quiet = c5_off - 0.5n
  foreach select 0 1 2 3
    let fsel{$select}_coarse = -1
    let fsel{$select}_fine = -1
    meas tran fsel{$select}_coarse find v(xdut.fsel{$select}) at=$&coarse_on
    meas tran fsel{$select}_fine find v(xdut.fsel{$select}) at=$&fine_on
  end
  let coarse_high = fsel1_coarse gt half
  let fine_high = fsel3_fine gt half
  let found = ((fsel0_coarse gt half) ne coarse_high) and (fsel0_coarse ge 0) and (fsel1_coarse ge 0)
  let found = found and ((fsel2_fine gt half) ne fine_high) and (fsel2_fine ge 0) and (fsel3_fine ge 0)

  * Each tap and sampled node, at its moment
  let c1_held = -1
  let t4_settled = -1
  let c5_held = -1
  let c5_low = -1
  let c5_high = -1
  meas tran c1_held find v(xdut.xcore.xbank.xc1_inn_s) at=$&c1_on
  meas tran t4_settled find v(xdut.xcore.t4) at=$&coarse_quiet
  meas tran c5_held find v(xdut.xcore.xbank.xc5_inn_s) at=$&c5_on
  meas tran c5_low find v(xdut.xcore.vl) at=$&c5_on
  meas tran c5_high find v(xdut.xcore.vu) at=$&c5_on
  let found = found and (c1_held gt 0) and (t4_settled gt 0) and (c5_held gt 0)
  let found = found and (c5_low gt 0) and (c5_high gt 0)
  foreach flash 1 2 3
    let upper = $flash + 4
    let coarse_held_{$flash} = -1
    let coarse_low_{$flash} = -1
    let coarse_high_{$flash} = -1
    let fine_held_{$flash} = -1
    let fine_low_{$flash} = -1
    let fine_high_{$flash} = -1
    meas tran coarse_held_{$flash} find v(xdut.xcore.xbank.xf{$flash}_inn_s) at=$&coarse_on
    meas tran coarse_low_{$flash} find v(xdut.xcore.t{$flash}) at=$&coarse_quiet
    meas tran coarse_high_{$flash} find v(xdut.xcore.t$&upper) at=$&coarse_quiet
    meas tran fine_held_{$flash} find v(xdut.xcore.xbank.xf{$flash}_inn_s) at=$&fine_on
    meas tran fine_low_{$flash} find v(xdut.xcore.s{$flash}) at=$&fine_quiet
    meas tran fine_high_{$flash} find v(xdut.xcore.s$&upper) at=$&fine_quiet
    let found = found and (coarse_held_{$flash} gt 0) and (coarse_low_{$flash} gt 0)
    let found = found and (coarse_high_{$flash} gt 0) and (fine_held_{$flash} gt 0)
    let found = found and (fine_low_{$flash} gt 0) and (fine_high_{$flash} gt 0)
  end
end

* Largest lag
if found
  let lag_mv = 1000*abs(c1_held - t4_settled)
  echo "lag of C1 on t4: $&lag_mv mV"
  let lag_now = 1000*abs(c5_held - 0.5*(c5_low + c5_high))
  echo "lag of C5 on s4: $&lag_now mV"
  if lag_now gt lag_mv
    let lag_mv = lag_now
  end
  foreach flash 1 2 3
    let settled = coarse_low_{$flash} + coarse_high*(coarse_high_{$flash} - coarse_low_{$flash})
    let lag_now = 1000*abs(coarse_held_{$flash} - settled)
    echo "lag of F{$flash} at the coarse strobe: $&lag_now mV"
    if lag_now gt lag_mv
      let lag_mv = lag_now
    end
    let settled = fine_low_{$flash} + fine_high*(fine_high_{$flash} - fine_low_{$flash})
    let lag_now = 1000*abs(fine_held_{$flash} - settled)
    echo "lag of F{$flash} at the fine strobe: $&lag_now mV"
    if lag_now gt lag_mv
      let lag_mv = lag_now
    end
  end
  echo "reference_lag_mv = $&lag_mv"
else
  echo "a strobe, select or node is missing: no reference lag"
end
.endc
.end
