VARLIN conversion of one thermistor temperature after a far one
.include spice/varlin_core.spice
.include spice/varlin_cosim.spice
.include spice/varlin_control_cosim.spice
.include benches/environment.inc

* THERMISTOR
* The thermistor sits at the far end of the range for the first conversion and
* moves to tsense while that conversion holds.
.param tfar = {tsense < 40 ? 80 : 0}
vtemperature temperature 0 pwl(0 {tfar} 700n {tfar} 720n {tsense})
vtsense tsense_value 0 {tsense}
.save v(tsense_value)

* The conversion runs take ngspice's default tolerance. At reltol=1e-4 they gave the same
* code at all 17 temperatures and three corners, and took about 45 % longer.
.options reltol=1e-3
.include benches/two_conversions.inc

.control
let error_c = abs((code + 0.5)*1.25 - v(tsense_value)[0])
echo "error_c = $&error_c"
.endc
.end
