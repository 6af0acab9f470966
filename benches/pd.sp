VARLIN power-down current with the clock running
.include spice/varlin_core.spice
.include spice/varlin.spice
.include build/control/varlin_control_gates.spice
.include benches/environment.inc

* THERMISTOR AND POWER-DOWN
* pd rises while the fine references settle, in the middle of the first
* conversion, and the current is averaged once the macro has gone quiet.
vtemperature temperature 0 25
vpowerdown pd_source 0 pwl(0 0 1010n 0 1010.2n {vdd})

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin

.tran 0.1n 1800n 0 0.25n
.save i(vsupply) i(vref_meter)

.control
run
meas tran supply avg i(vsupply) from=1300n to=1800n
meas tran reference avg i(vref_meter) from=1300n to=1800n
let current_ua = 1e6*(reference - supply)
echo "current_ua = $&current_ua"
.endc
.end
