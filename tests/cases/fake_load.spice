* Stand-in for the macro in tests of the current measurements. It draws
* fake_supply from vdd and fake_reference from vref (in amperes) and pulses
* valid like the stand-in of the conversion benches.
.subckt varlin vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd vss
rsupply vdd vss {1.2/fake_supply}
rreference vref vss {0.5/fake_reference}
.func step(t0) {time > t0 ? 1 : 0}
bvalid valid vss v = {vdd*(step(1300n) - step(1362n) + step(2300n) - step(2362n) + (fake_valids > 2.5)*(step(3300n) - step(3362n)))}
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
