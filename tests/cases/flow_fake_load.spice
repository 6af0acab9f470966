* Stand-in for the gate-level macro in tests of the current measurements. It draws
* fake_supply from vdd and fake_reference from vref (in amperes), and its sample node
* is high from 281 to 406 ns and, when fake_samples is 2, again from 1281 to 1406 ns.
.subckt varlin vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd vss
rsupply vdd vss {1.2/fake_supply}
rreference vref vss {0.5/fake_reference}
.func step(t0) {time > t0 ? 1 : 0}
bsample sample vss v = {vdd*(step(281n) - step(406n) + (fake_samples > 1.5)*(step(1281n) - step(1406n)))}
rvalid valid vss 1G
rcode0 code0 vss 1G
rcode1 code1 vss 1G
rcode2 code2 vss 1G
rcode3 code3 vss 1G
rcode4 code4 vss 1G
rcode5 code5 vss 1G
rvin vin vss 1G
rclk clk vss 1G
rrst rst_n vss 1G
rpd pd vss 1G
.ends varlin
