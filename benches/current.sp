VARLIN supply and reference current at 1 MS/s
.include spice/varlin_core.spice
.include spice/varlin.spice
.include spice/varlin_power_switch.spice
.include build/flow/varlin_control.spice
.include build/flow/varlin_sequencer.spice
.include benches/environment.inc

* THERMISTOR
vtemperature temperature 0 25
vpowerdown pd_source 0 0

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin

* The routed control's benches take ngspice's default tolerance. At fast the pd figure
* came out within 0.2 nA of a run at reltol=1e-4, which took 46 % longer.
.options reltol=1e-3
.tran 0.1n 1420n 0 0.25n
.save i(vsupply) i(vref_meter) v(xdut.sample) v(vdd)

* Average over one whole conversion, from the end of the first sample phase to the end
* of the second, which spans exactly 16 cycles with one of every strobe and code load.
.control
run
let half = 0.5*v(vdd)[0]
meas tran window_start when v(xdut.sample)=$&half fall=1
meas tran window_end when v(xdut.sample)=$&half fall=2
meas tran supply avg i(vsupply) from=$&window_start to=$&window_end
meas tran reference avg i(vref_meter) from=$&window_start to=$&window_end
let current_ua = 1e6*(reference - supply)
echo "current_ua = $&current_ua"
.endc
.end
