VARLIN first conversion of one thermistor temperature after reset
.include spice/varlin_core.spice
.include spice/varlin_cosim.spice
.include spice/varlin_control_cosim.spice
.include benches/environment.inc

* THERMISTOR
* The operating point is taken with the control in reset, so the ground switch is open, the
* break taps sit near vref and the flash references and segment ends float down to a few
* tens of mV. The first conversion after reset starts from there, further from its
* references than a conversion at the far end of the range would leave it.
vtemperature temperature 0 {tsense}
vtsense tsense_value 0 {tsense}
.save v(tsense_value)

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin_cosim
vpowerdown pd_source 0 0

* The conversion runs take ngspice's default tolerance. At reltol=1e-4 they gave the same
* code at all 17 temperatures and three corners, and took about 45 % longer.
.options reltol=1e-3

* The first valid comes near 1281 ns.
.tran 0.1n 1320n 0 2n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd)

* FIRST VALID CODE
* Each measure starts from a value that fails the test, which a failed measure keeps.
.control
run
let half = 0.5*v(vdd)[0]
let code_now = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)

let valid_first = -1
meas tran valid_first when v(valid)=$&half rise=1
let code = -1
if valid_first gt 0
  let at_first = valid_first + 20n
  meas tran code find code_now at=$&at_first
end

if code ge 0
  let error_c = abs((code + 0.5)*1.25 - v(tsense_value)[0])
  echo "error_c = $&error_c"
else
  echo "conversion: no valid code within the run, so no error is given"
end
.endc
.end
