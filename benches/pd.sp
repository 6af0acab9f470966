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
* conversion. The current is averaged over two clock periods from 1505 ns, once the
* switched rail has been pulled down and the macro is quiet.
vtemperature temperature 0 {code_temp(63)}
vpowerdown pd_source 0 pwl(0 0 1300n 0 1300.2n {vdd})

* SWITCHED OUTPUTS AT MID-RAIL
* After a long sleep the outputs of the switched domain float wherever leakage takes them.
* From 1400 ns, with the rail clamped, each is pulled to mid-rail through 10 kOhm, where
* any always-on gate that read one other than its isolation AND would conduct.
.param hold_resistance = 10k
vmiddle middle_source 0 pwl(0 0 1400n 0 1410n {vdd/2})
rhold_sample middle_source xdut.gated_sample {hold_resistance}
rhold_ladder_en middle_source xdut.gated_ladder_en {hold_resistance}
rhold_strobe_c1 middle_source xdut.gated_strobe_c1 {hold_resistance}
rhold_strobe_c5 middle_source xdut.gated_strobe_c5 {hold_resistance}
rhold_strobe_f middle_source xdut.gated_strobe_f {hold_resistance}
rhold_seg0 middle_source xdut.gated_seg0 {hold_resistance}
rhold_seg1 middle_source xdut.gated_seg1 {hold_resistance}
rhold_seg2 middle_source xdut.gated_seg2 {hold_resistance}
rhold_seg3 middle_source xdut.gated_seg3 {hold_resistance}
rhold_seg4 middle_source xdut.gated_seg4 {hold_resistance}
rhold_seg5 middle_source xdut.gated_seg5 {hold_resistance}
rhold_seg6 middle_source xdut.gated_seg6 {hold_resistance}
rhold_seg7 middle_source xdut.gated_seg7 {hold_resistance}
rhold_fsel0 middle_source xdut.gated_fsel0 {hold_resistance}
rhold_fsel1 middle_source xdut.gated_fsel1 {hold_resistance}
rhold_fsel2 middle_source xdut.gated_fsel2 {hold_resistance}
rhold_fsel3 middle_source xdut.gated_fsel3 {hold_resistance}
rhold_fsel4 middle_source xdut.gated_fsel4 {hold_resistance}
rhold_valid middle_source xdut.gated_valid {hold_resistance}
rhold_load middle_source xdut.gated_load {hold_resistance}

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin

* The routed control's benches take ngspice's default tolerance. At fast the pd figure
* came out within 0.2 nA of a run at reltol=1e-4, which took 46 % longer.
.options reltol=1e-3
.tran 0.1n 1630n 0 0.25n
.save i(vsupply) i(vref_meter) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.vdd_seq) v(xdut.gated_sample) v(xdut.gated_ladder_en) v(xdut.gated_strobe_c1)
+ v(xdut.gated_strobe_c5) v(xdut.gated_strobe_f) v(xdut.gated_seg0) v(xdut.gated_seg1)
+ v(xdut.gated_seg2) v(xdut.gated_seg3) v(xdut.gated_seg4) v(xdut.gated_seg5) v(xdut.gated_seg6)
+ v(xdut.gated_seg7) v(xdut.gated_fsel0) v(xdut.gated_fsel1) v(xdut.gated_fsel2) v(xdut.gated_fsel3)
+ v(xdut.gated_valid) v(xdut.gated_load)

* The figure stands only when the register holds code 63 and every switched output sits
* between 40 and 60 % of vdd through the window, since otherwise it measures neither case.
* The held outputs lift the clamped rail (0.16 V at fast) through the sequencer's output
* PMOS, so they settle near 42 % of vdd rather than at half.
* Each measure starts from a value that fails the test, which a failed measure keeps.
.control
run
let half = 0.5*v(vdd)[0]
meas tran supply avg i(vsupply) from=1505n to=1630n
meas tran reference avg i(vref_meter) from=1505n to=1630n
meas tran rail max v(xdut.vdd_seq) from=1505n to=1630n

let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  let bit_low = 0
  meas tran bit_low min v($bit) from=1505n to=1630n
  if bit_low > half
    let code = code + weight
  end
  let weight = 2*weight
end

let held_low = v(vdd)[0]
let held_high = 0
foreach net gated_sample gated_ladder_en gated_strobe_c1 gated_strobe_c5 gated_strobe_f gated_seg0 gated_seg1 gated_seg2 gated_seg3 gated_seg4 gated_seg5 gated_seg6 gated_seg7 gated_fsel0 gated_fsel1 gated_fsel2 gated_fsel3 gated_valid gated_load
  let net_low = 0
  let net_high = v(vdd)[0]
  meas tran net_low min v(xdut.$net) from=1505n to=1630n
  meas tran net_high max v(xdut.$net) from=1505n to=1630n
  if net_low < held_low
    let held_low = net_low
  end
  if net_high > held_high
    let held_high = net_high
  end
end

echo "code = $&code"
echo "held_low_v = $&held_low"
echo "held_high_v = $&held_high"
echo "rail_v = $&rail"
if code = 63 & held_low > 0.4*v(vdd)[0] & held_high < 0.6*v(vdd)[0]
  let current_ua = 1e6*(reference - supply)
  echo "current_ua = $&current_ua"
else
  echo "pd: the register does not hold code 63 or a switched output is off mid-rail, so no current is given"
end
.endc
.end
