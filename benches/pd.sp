VARLIN power-down current with the clock running
.include spice/varlin_core.spice
.include spice/varlin.spice
.include spice/varlin_power_switch.spice
.include build/flow/varlin_control.spice
.include build/flow/varlin_sequencer.spice
.include benches/environment.inc

* THERMISTOR AND POWER-DOWN
* The thermistor sits at the centre of code 63, so the first conversion leaves ones in
* the code register, where the kit's flops leak most. Reset ends at 100 ns and the first
* conversion's cycle 0 begins at the clock edge of 281 ns, so the code loads at the edge
* of 1281 ns. pd rises at 1300 ns, with clk high, in the first track cycle of the second
* conversion.
vtemperature temperature 0 {code_temp(63)}
vpowerdown pd_source 0 pwl(0 0 1300n 0 1300.2n {vdd})

* SWITCHED OUTPUTS
* After a long sleep the outputs of the switched domain sit wherever leakage takes them,
* so the current is taken in two states, each averaged over two clock periods. From
* 1505 ns, once the rail is clamped and the macro is quiet, they are left to the clamp.
* From 1630 ns each is pulled to mid-rail through 10 kOhm, where any always-on gate that
* read one other than its isolation AND would conduct, and the held state is averaged
* from 1735 ns. The held outputs lift the clamped rail through the sequencer's output
* PMOS, which cuts the header's off current, so either state can be the worse.
* A held net needs its pull below and its name in held_nets of the control section.
.param hold_resistance = 10k
.func hold_on(t) {t < 1630n ? 0 : (t > 1640n ? 1 : (t - 1630n)/10n)}
.param hold_off = 1e-9
vmiddle middle 0 {vdd/2}
.subckt hold net middle
rpull middle net r = {hold_resistance/(hold_off + hold_on(time))}
.ends hold
xhold_sample xdut.gated_sample middle hold
xhold_ladder_en xdut.gated_ladder_en middle hold
xhold_strobe_c1 xdut.gated_strobe_c1 middle hold
xhold_strobe_c5 xdut.gated_strobe_c5 middle hold
xhold_strobe_f xdut.gated_strobe_f middle hold
xhold_seg0 xdut.gated_seg0 middle hold
xhold_seg1 xdut.gated_seg1 middle hold
xhold_seg2 xdut.gated_seg2 middle hold
xhold_seg3 xdut.gated_seg3 middle hold
xhold_seg4 xdut.gated_seg4 middle hold
xhold_seg5 xdut.gated_seg5 middle hold
xhold_seg6 xdut.gated_seg6 middle hold
xhold_seg7 xdut.gated_seg7 middle hold
xhold_fsel0 xdut.gated_fsel0 middle hold
xhold_fsel1 xdut.gated_fsel1 middle hold
xhold_fsel2 xdut.gated_fsel2 middle hold
xhold_fsel3 xdut.gated_fsel3 middle hold
xhold_fsel4 xdut.gated_fsel4 middle hold
xhold_valid xdut.gated_valid middle hold
xhold_load xdut.gated_load middle hold

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin

* The routed control's benches take ngspice's default tolerance. At fast the pd figure
* came out within 0.2 nA of a run at reltol=1e-4, which took 46 % longer. KLU gave both
* states' currents to five digits in 19 % less CPU time.
.options reltol=1e-3 klu
.tran 0.1n 1860n 0 0.25n
.save i(vsupply) i(vref_meter) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.vdd_seq)

* Each figure stands only when the register holds code 63 through both windows, which also
* shows that the run reached its end, and the state's own condition holds. Held, every
* switched output must sit between 40 and 60 % of vdd. They settle near 42 % rather than at
* half, because the clamped rail (0.16 V at fast) draws them down through the output PMOS.
* Left to the clamp, every switched output must stay within 5 % of vdd of ground, far below
* the threshold of the always-on gates they reach. They sit a few tens of mV below ground
* there (down to -50 mV at fast), likely coupled down as the rail collapses.
* Each measure starts from a value that fails the test, which a failed measure keeps.
.control
set held_nets = ( gated_sample gated_ladder_en gated_strobe_c1 gated_strobe_c5 gated_strobe_f gated_seg0 gated_seg1 gated_seg2 gated_seg3 gated_seg4 gated_seg5 gated_seg6 gated_seg7 gated_fsel0 gated_fsel1 gated_fsel2 gated_fsel3 gated_fsel4 gated_valid gated_load )
foreach net $held_nets
  save v(xdut.$net)
end
run
let half = 0.5*v(vdd)[0]

* CODE REGISTER
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  let bit_low = 0
  meas tran bit_low min v($bit) from=1505n to=1860n
  if bit_low gt half
    let code = code + weight
  end
  let weight = 2*weight
end

* SWITCHED OUTPUTS
let clamped_low = v(vdd)[0]
let clamped_high = -v(vdd)[0]
let held_low = v(vdd)[0]
let held_high = -v(vdd)[0]
foreach net $held_nets
  let net_clamped_low = -v(vdd)[0]
  let net_clamped_high = v(vdd)[0]
  let net_low = 0
  let net_high = v(vdd)[0]
  meas tran net_clamped_low min v(xdut.$net) from=1505n to=1630n
  meas tran net_clamped_high max v(xdut.$net) from=1505n to=1630n
  meas tran net_low min v(xdut.$net) from=1735n to=1860n
  meas tran net_high max v(xdut.$net) from=1735n to=1860n
  if net_clamped_low lt clamped_low
    let clamped_low = net_clamped_low
  end
  if net_clamped_high gt clamped_high
    let clamped_high = net_clamped_high
  end
  if net_low lt held_low
    let held_low = net_low
  end
  if net_high gt held_high
    let held_high = net_high
  end
end

* CURRENTS
meas tran clamped_supply avg i(vsupply) from=1505n to=1630n
meas tran clamped_reference avg i(vref_meter) from=1505n to=1630n
meas tran held_supply avg i(vsupply) from=1735n to=1860n
meas tran held_reference avg i(vref_meter) from=1735n to=1860n
let clamped_rail = v(vdd)[0]
let held_rail = v(vdd)[0]
meas tran clamped_rail max v(xdut.vdd_seq) from=1505n to=1630n
meas tran held_rail max v(xdut.vdd_seq) from=1735n to=1860n

echo "code = $&code"
echo "clamped_low_v = $&clamped_low"
echo "clamped_high_v = $&clamped_high"
echo "held_low_v = $&held_low"
echo "held_high_v = $&held_high"
echo "clamped_rail_v = $&clamped_rail"
echo "held_rail_v = $&held_rail"
let clamped_ok = code eq 63 and clamped_low gt -0.05*v(vdd)[0] and clamped_high lt 0.05*v(vdd)[0]
let held_ok = code eq 63 and held_low gt 0.4*v(vdd)[0] and held_high lt 0.6*v(vdd)[0]
if clamped_ok
  let clamped_ua = 1e6*(clamped_reference - clamped_supply)
  echo "clamped_ua = $&clamped_ua"
else
  echo "pd: the register does not hold code 63 or a switched output is away from ground when left to the clamp"
end
if held_ok
  let held_ua = 1e6*(held_reference - held_supply)
  echo "held_ua = $&held_ua"
else
  echo "pd: the register does not hold code 63 or a switched output is off mid-rail when held"
end
if clamped_ok and held_ok
  let current_ua = held_ua
  if clamped_ua gt held_ua
    let current_ua = clamped_ua
  end
  echo "current_ua = $&current_ua"
else
  echo "pd: one state's condition fails, so no current is given"
end
.endc
.end
