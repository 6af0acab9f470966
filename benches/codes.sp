VARLIN conversion of the centre of one code after 0 C
.include spice/varlin_core.spice
.include spice/varlin_cosim.spice
.include spice/varlin_control_cosim.spice
.include benches/environment.inc

* THERMISTOR
* The centre of code sits between two fine references, so any swapped or
* misplaced fine tap gives another code.
vtemperature temperature 0 pwl(0 0 700n 0 720n {code_temp(target)})
vtarget target_value 0 {target}
.save v(target_value)

* Default tolerance, as in the conversion bench, where reltol=1e-4 gave the same code at
* all 17 temperatures and three corners.
.options reltol=1e-3
.include benches/two_conversions.inc

.control
let code_error_lsb = abs(code - v(target_value)[0])
echo "code_error_lsb = $&code_error_lsb"
.endc
.end
