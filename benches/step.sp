VARLIN conversion 1 mV on the unsafe side of one break after the far end of the range
.include spice/varlin_core.spice
.include spice/varlin_cosim.spice
.include spice/varlin_control_cosim.spice
.include benches/environment.inc

* THERMISTOR
* The first conversion is at the end of the range farther from the break in voltage, so the
* coarse references make their longest step. From 0 C they rise into place and a lagging one
* reads the input high, so the point under test is 1 mV below the break. From 80 C they fall,
* and it is 1 mV above.
.param below = {ratio(tbreak) - ratio(0) > ratio(80) - ratio(tbreak) ? 1 : 0}
.param tfar = {below > 0.5 ? 0 : 80}
.param test_ratio = {ratio(tbreak) + (below > 0.5 ? -1m : 1m)/vref}
.param tsense = {temp_of_ratio(test_ratio)}
vtemperature temperature 0 pwl(0 {tfar} 700n {tfar} 720n {tsense})

* IDEAL CODE
.param ideal_code = {converter_code(test_ratio)}
.csparam expected = {ideal_code}
.csparam test_mv = {1000*vref*test_ratio}
.csparam far = {tfar}

* Default tolerance, as in the conversion bench.
.options reltol=1e-3
.include benches/two_conversions.inc

.control
echo "far_c = $&far"
echo "test_mv = $&test_mv"
echo "ideal_code = $&expected"
let code_error_lsb = abs(code - expected)
echo "code_error_lsb = $&code_error_lsb"
.endc
.end
