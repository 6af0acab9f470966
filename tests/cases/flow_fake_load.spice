* Stand-in for the gate-level macro in tests of the current measurements. It draws
* fake_supply from vdd, or fake_held_supply from 1700 ns, and fake_reference from vref
* (in amperes). Its sample node is high from 281 to 406 ns and, when fake_samples is 2,
* again from 1281 to 1406 ns. Its code is fake_code from 1281 ns, and each switched output
* leaks to ground through fake_leak, or gated_seg3 alone through fake_seg3_leak to
* fake_seg3_level volts.
.subckt varlin vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd vss
rreference vref vss {0.5/fake_reference}
.func step(t0) {time > t0 ? 1 : 0}
bsupply vdd vss i = {fake_supply + (fake_held_supply - fake_supply)*step(1700n)}
bsample sample vss v = {vdd*(step(281n) - step(406n) + (fake_samples > 1.5)*(step(1281n) - step(1406n)))}
rvalid valid vss 1G
.func bit(k) {vdd*step(1281n)*(floor(fake_code/2^k) - 2*floor(fake_code/2^(k + 1)))}
bcode0 code0 vss v = {bit(0)}
bcode1 code1 vss v = {bit(1)}
bcode2 code2 vss v = {bit(2)}
bcode3 code3 vss v = {bit(3)}
bcode4 code4 vss v = {bit(4)}
bcode5 code5 vss v = {bit(5)}
rgated_sample gated_sample vss {fake_leak}
rgated_ladder_en gated_ladder_en vss {fake_leak}
rgated_strobe_c1 gated_strobe_c1 vss {fake_leak}
rgated_strobe_c5 gated_strobe_c5 vss {fake_leak}
rgated_strobe_f gated_strobe_f vss {fake_leak}
rgated_seg0 gated_seg0 vss {fake_leak}
rgated_seg1 gated_seg1 vss {fake_leak}
rgated_seg2 gated_seg2 vss {fake_leak}
rgated_seg3 gated_seg3 seg3_level {fake_seg3_leak}
vseg3_level seg3_level vss {fake_seg3_level}
rgated_seg4 gated_seg4 vss {fake_leak}
rgated_seg5 gated_seg5 vss {fake_leak}
rgated_seg6 gated_seg6 vss {fake_leak}
rgated_seg7 gated_seg7 vss {fake_leak}
rgated_fsel0 gated_fsel0 vss {fake_leak}
rgated_fsel1 gated_fsel1 vss {fake_leak}
rgated_fsel2 gated_fsel2 vss {fake_leak}
rgated_fsel3 gated_fsel3 vss {fake_leak}
rgated_fsel4 gated_fsel4 vss {fake_leak}
rgated_valid gated_valid vss {fake_leak}
rgated_load gated_load vss {fake_leak}
rvdd_seq vdd_seq vss 1G
rvin vin vss 1G
rclk clk vss 1G
rrst rst_n vss 1G
rpd pd vss 1G
.ends varlin
