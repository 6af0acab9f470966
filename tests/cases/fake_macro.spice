* Stand-in for the macro in tests of the bench measurements. It puts out
* fake_code1 to fake_code4 with a valid pulse at 1280, 2280, 3280 and 4280 ns
* (fake_valids pulses in all), and its sample node falls at 380, 1380, 2380
* and 3380 ns. The valid pulse of conversion fake_slow (1 to 4, or 0 for none)
* comes 50 ns late.
.subckt varlin_cosim vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd vss
.func step(t0) {time > t0 ? 1 : 0}
.func fake_code() {fake_code1*step(1280n) + (fake_code2 - fake_code1)*step(2280n)
+ + (fake_code3 - fake_code2)*step(3280n) + (fake_code4 - fake_code3)*step(4280n)}
.func bit(k) {vdd*(floor(fake_code()/2^k) - 2*floor(fake_code()/2^(k + 1)))}
* A B-source compares parameters as floats, so equality is taken within 0.5.
.func late(k) {50n*(abs(fake_slow - k) < 0.5)}
.func pulse_at(t0) {step(t0) - step(t0 + 62n)}
.func pulses(first, count) {(count > 0.5)*pulse_at(first + late(1)) + (count > 1.5)*pulse_at(first + 1u + late(2))
+ + (count > 2.5)*pulse_at(first + 2u + late(3)) + (count > 3.5)*pulse_at(first + 3u + late(4))}
b0 code0 vss v = {bit(0)}
b1 code1 vss v = {bit(1)}
b2 code2 vss v = {bit(2)}
b3 code3 vss v = {bit(3)}
b4 code4 vss v = {bit(4)}
b5 code5 vss v = {bit(5)}
bvalid valid vss v = {vdd*pulses(1280n, fake_valids)}
bsample sample vss v = {vdd*(step(255n) - step(380n) + step(1255n) - step(1380n) + step(2255n) - step(2380n)
+ + step(3255n) - step(3380n))}
rvin vin vss 1G
rvref vref vss 1G
rclk clk vss 1G
rrst rst_n vss 1G
rpd pd vss 1G
.ends varlin_cosim

* The gate-level macro as the wake bench sees it: the same outputs, with the switched
* rail reaching vdd at fake_rail and awake rising at fake_awake.
.subckt varlin vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd vss
xcosim vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd vss varlin_cosim
brail vdd_seq vss v = {vdd*(time > fake_rail ? 1 : 0)}
bawake awake vss v = {vdd*(time > fake_awake ? 1 : 0)}
rsample sample vss 1G
rstrobe_c1 strobe_c1 vss 1G
rstrobe_c5 strobe_c5 vss 1G
rstrobe_f strobe_f vss 1G
.ends varlin
