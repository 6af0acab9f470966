VARLIN latency from the end of the sample to the latched code
.include spice/varlin_core.spice
.include spice/varlin_cosim.spice
.include spice/varlin_control_cosim.spice
.include benches/environment.inc

* THERMISTOR
* 0 C, then the centre of code 59 (1.7 mV under S4), then 80 C, then the centre
* of code 4. Each move happens while the conversion before it holds, so the
* fine references of codes 59 and 4 start from the far end of the range.
vtemperature temperature 0 pwl(0 0 700n 0 720n {code_temp(59)} 1700n {code_temp(59)} 1720n 80
+ 2700n 80 2720n {code_temp(4)})
vpowerdown pd_source 0 0

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin_cosim

* Default tolerance, as in the conversion bench, where reltol=1e-4 gave the same code at
* all 17 temperatures and three corners.
.options reltol=1e-3
.tran 0.1n 4400n 0 1n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd) v(xdut.sample)

.control
run
let half = 0.5*v(vdd)[0]
let code_now = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)

* conversions 2 to 4, each from the fall of sample to valid
meas tran sample_end2 when v(xdut.sample)=$&half fall=2
meas tran valid2 when v(valid)=$&half rise=2
let at2 = valid2 + 20n
meas tran result2 find code_now at=$&at2

meas tran sample_end3 when v(xdut.sample)=$&half fall=3
meas tran valid3 when v(valid)=$&half rise=3
let at3 = valid3 + 20n
meas tran result3 find code_now at=$&at3

meas tran sample_end4 when v(xdut.sample)=$&half fall=4
meas tran valid4 when v(valid)=$&half rise=4
let at4 = valid4 + 20n
meas tran result4 find code_now at=$&at4

let latency = 1e9*(valid2 - sample_end2)
let latency3 = 1e9*(valid3 - sample_end3)
let latency4 = 1e9*(valid4 - sample_end4)
if latency3 gt latency
  let latency = latency3
end
if latency4 gt latency
  let latency = latency4
end

* the figure stands only when every code is right
if (result2 eq 59) and (result3 eq 63) and (result4 eq 4)
  echo "latency_ns = $&latency"
else
  echo "wrong code: no latency"
end
.endc
.end
