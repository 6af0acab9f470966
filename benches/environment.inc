* BRIDGE EQUATIONS
* Thermistor (R25 10 kOhm, B 3950 K) over 5.3 kOhm, fed from the reference.
.func rtherm(t) {10k*exp(3950*(1/(t + 273.15) - 1/298.15))}
.func ratio(t) {5.3k/(rtherm(t) + 5.3k)}
.func temp_of_ratio(x) {1/(ln(5.3k*(1/x - 1)/10k)/3950 + 1/298.15) - 273.15}
* Temperature at the centre of a code, from the break taps and the uniform sub-segments.
.func code_ratio(c) {ratio(10*floor(c/8)) + (c - 8*floor(c/8) + 0.5)/8*(ratio(10*floor(c/8) + 10) - ratio(10*floor(c/8)))}
.func code_temp(c) {temp_of_ratio(code_ratio(c))}
* The piecewise-linear converter's own code of a bridge ratio: the segment between the
* break ratios, then eight uniform sub-segments.
.func segment_of(x) {(x >= ratio(10) ? 1 : 0) + (x >= ratio(20) ? 1 : 0) + (x >= ratio(30) ? 1 : 0)
+ + (x >= ratio(40) ? 1 : 0) + (x >= ratio(50) ? 1 : 0) + (x >= ratio(60) ? 1 : 0) + (x >= ratio(70) ? 1 : 0)}
.func converter_code(x) {8*segment_of(x)
+ + floor(8*(x - ratio(10*segment_of(x)))/(ratio(10*segment_of(x) + 10) - ratio(10*segment_of(x))))}

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref_board 2
vref_meter vref_board vref 0

* BRIDGE
* The node temperature carries the thermistor's temperature in volts (1 V = 1 C).
rthermistor vref_board vin r = {rtherm(v(temperature))}
rbridge vin 0 5.3k

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})
rreset reset_source rst_n 1k
rpowerdown pd_source pd 1k

* OUTPUT LOADS
* Estimates of a register input and its wire in the loop's logic.
cload0 code0 0 5f
cload1 code1 0 5f
cload2 code2 0 5f
cload3 code3 0 5f
cload4 code4 0 5f
cload5 code5 0 5f
cloadv valid 0 5f
