VARLIN supply and reference current at 1 MS/s
.include spice/varlin_core.spice
.include spice/varlin.spice
.include build/control/varlin_control_gates.spice
.include benches/environment.inc

* THERMISTOR
vtemperature temperature 0 25
vpowerdown pd_source 0 0

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin

.tran 0.1n 3400n 0 0.25n
.save i(vsupply) i(vref_meter) v(valid) v(vdd)

* Average over two whole conversions, from the first valid edge to the third.
.control
run
let half = 0.5*v(vdd)[0]
meas tran window_start when v(valid)=$&half rise=1
meas tran window_end when v(valid)=$&half rise=3
meas tran supply avg i(vsupply) from=$&window_start to=$&window_end
meas tran reference avg i(vref_meter) from=$&window_start to=$&window_end
let current_ua = 1e6*(reference - supply)
echo "current_ua = $&current_ua"
.endc
.end
