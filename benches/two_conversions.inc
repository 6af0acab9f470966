* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin_cosim
vpowerdown pd_source 0 0

.tran 0.1n 2320n 0 2n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd) v(temperature)

* FAR CODE, THEN THE CODE UNDER TEST
.control
run
let half = 0.5*v(vdd)[0]
let code_now = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)

meas tran valid_far when v(valid)=$&half rise=1
let at_far = valid_far + 20n
meas tran code_far find code_now at=$&at_far

meas tran valid_test when v(valid)=$&half rise=2
let at_test = valid_test + 20n
meas tran code find code_now at=$&at_test
.endc
