VARLIN power-down current with the clock running
.include spice/varlin_core.spice
.include spice/varlin.spice
.include spice/varlin_power_switch.spice
.include build/flow/varlin_control.spice
.include build/flow/varlin_sequencer.spice
.include benches/environment.inc

* THERMISTOR AND POWER-DOWN
* Reset ends at 100 ns and the first conversion's cycle 0 begins at the clock edge of
* 281 ns, so its C5 strobe is cycle 11 (969 to 1031 ns) and its fine strobe cycle 15
* (1219 to 1281 ns). pd rises at 1120 ns, with clk high, in cycle 13, the second of the
* three cycles in which the fine references settle. The current is averaged over two
* clock periods once the switched rail has been pulled down and the macro is quiet.
vtemperature temperature 0 25
vpowerdown pd_source 0 pwl(0 0 1120n 0 1120.2n {vdd})

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin

* The routed control's benches take ngspice's default tolerance. At fast the pd figure
* came out within 0.2 nA of a run at reltol=1e-4, which took 46 % longer.
.options reltol=1e-3
.tran 0.1n 1450n 0 0.25n
.save i(vsupply) i(vref_meter)

.control
run
meas tran supply avg i(vsupply) from=1325n to=1450n
meas tran reference avg i(vref_meter) from=1325n to=1450n
let current_ua = 1e6*(reference - supply)
echo "current_ua = $&current_ua"
.endc
.end
