VARLIN wake from power-down to the first valid code
.include spice/varlin_core.spice
.include spice/varlin_cosim.spice
.include spice/varlin_control_cosim.spice
.include benches/environment.inc

* THERMISTOR AND POWER-DOWN
* One conversion at 0 C, power-down in the middle of the next one, and the
* thermistor moves to the centre of code 59 while the macro sleeps. pd falls
* between clock edges, and the first valid code after it must be 59.
vtemperature temperature 0 pwl(0 0 1700n 0 1720n {code_temp(59)})
vpowerdown pd_source 0 pwl(0 0 1500n 0 1500.2n {vdd} 2010n {vdd} 2010.2n 0)

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin_cosim

.tran 0.1n 4150n 0 1n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd) v(pd)

.control
run
let half = 0.5*v(vdd)[0]
let code_now = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)

meas tran release when v(pd)=$&half fall=1
meas tran first_valid when v(valid)=$&half rise=1 td=$&release
let at_valid = first_valid + 20n
meas tran code_after find code_now at=$&at_valid
let wake = 1e9*(first_valid - release)

if code_after eq 59
  echo "wake_ns = $&wake"
else
  echo "old or wrong code after wake: no figure"
end
.endc
.end
