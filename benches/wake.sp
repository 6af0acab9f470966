VARLIN wake from power-down to the first valid code
.include spice/varlin_core.spice
.include spice/varlin.spice
.include spice/varlin_power_switch.spice
.include build/flow/varlin_control.spice
.include build/flow/varlin_sequencer.spice
.include benches/environment.inc

* THERMISTOR AND POWER-DOWN
* The macro leaves reset in power-down, with code 0 in its register, which is also the
* code of 0 C. The thermistor moves to the centre of code 59 while the macro sleeps,
* and pd falls at 115 ns with clk high, so the clock stop passes a runt first edge.
* The first valid code after the release must be 59.
vtemperature temperature 0 pwl(0 0 102n 0 110n {code_temp(59)})
vpowerdown pd_source 0 pwl(0 {vdd} 115n {vdd} 115.2n 0)

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin

* At slow the operating point with the switched rail down finds no solution unless every
* node has a shunt to ground. At 100 GOhm each carries 10 pA a volt, which moves the hold
* node by 4 uV in a microsecond. 1 TOhm was enough for the first routed netlists only.
.options rshunt=1e11
.tran 0.1n 1320n 0 1n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd) v(pd) v(clk)
+ v(xdut.vdd_seq) v(xdut.awake) v(xdut.sample) v(xdut.strobe_c1) v(xdut.strobe_c5) v(xdut.strobe_f)

.control
run
let half = 0.5*v(vdd)[0]
let rail_level = 0.95*v(vdd)[0]
let code_now = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)

meas tran release when v(pd)=$&half fall=1
meas tran clock_at_release find v(clk) at=$&release
meas tran first_valid when v(valid)=$&half rise=1 td=$&release
let at_valid = first_valid + 20n
meas tran code_after find code_now at=$&at_valid
let wake = 1e9*(first_valid - release)

* The switched rail must be up before the synchronizer lets the sequencer go.
meas tran rail_up when v(xdut.vdd_seq)=$&rail_level rise=1 td=$&release
meas tran awake_rise when v(xdut.awake)=$&half rise=1 td=$&release
let rail_lead = 1e9*(awake_rise - rail_up)
echo "rail_lead_ns = $&rail_lead"

if clock_at_release lt half
  echo "pd fell with clk low: no figure"
else
  if code_after eq 59
    echo "wake_ns = $&wake"
  else
    echo "old or wrong code after wake: no figure"
  end
end

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata wake_waveforms.txt v(clk) v(pd) v(xdut.vdd_seq) v(xdut.awake) v(xdut.sample) v(xdut.strobe_c1) v(xdut.strobe_c5) v(xdut.strobe_f) v(valid)
.endc
.end
