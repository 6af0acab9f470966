* Stand-in for the macro in tests of the wake bench, on the bench's own timeline of
* two releases (124.5 and 377.1 ns) with pd rising again at 200 ns.
* After release k the switched rail reaches vdd at fake_railk and awake rises at
* fake_awakek, both falling when pd rises. Code fake_code is loaded with a valid pulse
* 62 ns long at fake_valid. With fake_rail_down at 0 the rail stays up through the
* power-down between the releases.
.func step(t0) {time > t0 ? 1 : 0}
.func window(t0, t1) {step(t0) - step(t1)}
.func bit(k) {(floor(fake_code/2^k) - 2*floor(fake_code/2^(k + 1)))*step(fake_valid)}

.subckt varlin vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd vss
b0 code0 vss v = {vdd*bit(0)}
b1 code1 vss v = {vdd*bit(1)}
b2 code2 vss v = {vdd*bit(2)}
b3 code3 vss v = {vdd*bit(3)}
b4 code4 vss v = {vdd*bit(4)}
b5 code5 vss v = {vdd*bit(5)}
bvalid valid vss v = {vdd*window(fake_valid, fake_valid + 62n)}
brail vdd_seq vss v = {vdd*(window(fake_rail1, 200.1n) + step(fake_rail2)
+ + (1 - fake_rail_down)*window(200.1n, fake_rail2))}
bawake awake vss v = {vdd*(window(fake_awake1, 200.1n) + step(fake_awake2))}
rsample sample vss 1G
rstrobe_c1 strobe_c1 vss 1G
rstrobe_c5 strobe_c5 vss 1G
rstrobe_f strobe_f vss 1G
rvin vin vss 1G
rvref vref vss 1G
rclk clk vss 1G
rrst rst_n vss 1G
rpd pd vss 1G
.ends varlin
