* Stand-in for the macro in tests of the step bench. Its codes and valid pulses are those of
* fake_macro.spice. Inside it the strobes, selects, taps and sampled nodes carry the step
* bench's names. In the second conversion C1 strobes at 1400 ns, the coarse flash at 1500 ns,
* C5 at 1700 ns (if fake_c5_strobe) and the fine flash at 1900 ns (if fake_fine_strobe), each
* for 30 to 60 ns, and the first conversion is the same 1000 ns earlier. fake_half picks t5 to
* t7 over t1 to t3 and fake_c5 picks s5 to s7 over s1 to s3, and fake_garble raises both fine
* selects. Each sampled node holds its settled tap plus its fake_lag_* within 5 ns of its
* strobe, and 10 mV more elsewhere. The taps move 2 mV after their quiet moment, and vl and vu
* move 5 ns before C5's strobe, so a reading at the wrong moment changes the figure.
.subckt varlin_cosim vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd vss
.func step(t0) {time > t0 ? 1 : 0}
.func fake_code() {fake_code1*step(1280n) + (fake_code2 - fake_code1)*step(2280n)
+ + (fake_code3 - fake_code2)*step(3280n) + (fake_code4 - fake_code3)*step(4280n)}
.func bit(k) {vdd*(floor(fake_code()/2^k) - 2*floor(fake_code()/2^(k + 1)))}
.func pulse_at(t0) {step(t0) - step(t0 + 62n)}
.func pulses(first, count) {(count > 0.5)*pulse_at(first) + (count > 1.5)*pulse_at(first + 1u)}
b0 code0 vss v = {bit(0)}
b1 code1 vss v = {bit(1)}
b2 code2 vss v = {bit(2)}
b3 code3 vss v = {bit(3)}
b4 code4 vss v = {bit(4)}
b5 code5 vss v = {bit(5)}
bvalid valid vss v = {vdd*pulses(1280n, fake_valids)}
rvin vin vss 1G
rvref vref vss 1G
rclk clk vss 1G
rrst rst_n vss 1G
rpd pd vss 1G

* STROBES AND SELECTS
vc1 strobe_c1 vss pwl(0 0 400n 0 400.1n {vdd} 430n {vdd} 430.1n 0 1400n 0 1400.1n {vdd} 1430n {vdd} 1430.1n 0)
vflash strobe_f vss pwl(0 0 500n 0 500.1n {vdd} 560n {vdd} 560.1n 0 900n 0 900.1n {vdd} 960n {vdd} 960.1n 0
+ 1500n 0 1500.1n {vdd} 1560n {vdd} 1560.1n 0 1900n 0 1900.1n {vdd*fake_fine_strobe} 1960n {vdd*fake_fine_strobe}
+ 1960.1n 0)
vc5 strobe_c5 vss pwl(0 0 700n 0 700.1n {vdd} 760n {vdd} 760.1n 0
+ 1700n 0 1700.1n {vdd*fake_c5_strobe} 1760n {vdd*fake_c5_strobe} 1760.1n 0)
vfsel0 fsel0 vss pwl(0 0 1430n 0 1430.1n {vdd*(1 - fake_half)} 1700n {vdd*(1 - fake_half)} 1700.1n 0)
vfsel1 fsel1 vss pwl(0 0 1430n 0 1430.1n {vdd*fake_half} 1700n {vdd*fake_half} 1700.1n 0)
vfsel2 fsel2 vss pwl(0 0 1760n 0 1760.1n {vdd*(1 - fake_c5 + fake_garble)} 2000n {vdd*(1 - fake_c5 + fake_garble)} 2000.1n 0)
vfsel3 fsel3 vss pwl(0 0 1760n 0 1760.1n {vdd*fake_c5} 2000n {vdd*fake_c5} 2000.1n 0)

xcore varlin_step_core
.ends varlin_cosim

.func coarse_tap(k) {0.05*k}
.func fine_tap(k) {0.3 + 0.005*k}

.subckt varlin_step_core
* TAPS
vt1 t1 0 pwl(0 {coarse_tap(1)} 1430n {coarse_tap(1)} 1431n {coarse_tap(1) - 2m})
vt2 t2 0 pwl(0 {coarse_tap(2)} 1430n {coarse_tap(2)} 1431n {coarse_tap(2) - 2m})
vt3 t3 0 pwl(0 {coarse_tap(3)} 1430n {coarse_tap(3)} 1431n {coarse_tap(3) - 2m})
vt4 t4 0 pwl(0 {coarse_tap(4)} 1430n {coarse_tap(4)} 1431n {coarse_tap(4) - 2m})
vt5 t5 0 pwl(0 {coarse_tap(5)} 1430n {coarse_tap(5)} 1431n {coarse_tap(5) - 2m})
vt6 t6 0 pwl(0 {coarse_tap(6)} 1430n {coarse_tap(6)} 1431n {coarse_tap(6) - 2m})
vt7 t7 0 pwl(0 {coarse_tap(7)} 1430n {coarse_tap(7)} 1431n {coarse_tap(7) - 2m})
vs1 s1 0 pwl(0 {fine_tap(1)} 1760n {fine_tap(1)} 1761n {fine_tap(1) - 2m})
vs2 s2 0 pwl(0 {fine_tap(2)} 1760n {fine_tap(2)} 1761n {fine_tap(2) - 2m})
vs3 s3 0 pwl(0 {fine_tap(3)} 1760n {fine_tap(3)} 1761n {fine_tap(3) - 2m})
vs5 s5 0 pwl(0 {fine_tap(5)} 1760n {fine_tap(5)} 1761n {fine_tap(5) - 2m})
vs6 s6 0 pwl(0 {fine_tap(6)} 1760n {fine_tap(6)} 1761n {fine_tap(6) - 2m})
vs7 s7 0 pwl(0 {fine_tap(7)} 1760n {fine_tap(7)} 1761n {fine_tap(7) - 2m})
vvl vl 0 pwl(0 0.29 1694n 0.29 1695n 0.3)
vvu vu 0 pwl(0 0.36 1694n 0.36 1695n 0.34)
xbank varlin_step_bank
.ends varlin_step_core

.func held(t0, level) {(abs(time - t0) < 5n ? level : level + 10m)}

.subckt varlin_step_bank
* SAMPLED NODES
bc1 xc1_inn_s 0 v = {held(1400n, 0.2 + fake_lag_c1)}
bc5 xc5_inn_s 0 v = {held(1700n, 0.32 + fake_lag_c5)}
bf1 xf1_inn_s 0 v = {(time < 1700n)*held(1500n, 0.05*(1 + 4*fake_half) + fake_lag_coarse1)
+ + (time >= 1700n)*held(1900n, 0.3 + 0.005*(1 + 4*fake_c5) + fake_lag_fine1)}
bf2 xf2_inn_s 0 v = {(time < 1700n)*held(1500n, 0.05*(2 + 4*fake_half) + fake_lag_coarse2)
+ + (time >= 1700n)*held(1900n, 0.3 + 0.005*(2 + 4*fake_c5) + fake_lag_fine2)}
bf3 xf3_inn_s 0 v = {(time < 1700n)*held(1500n, 0.05*(3 + 4*fake_half) + fake_lag_coarse3)
+ + (time >= 1700n)*held(1900n, 0.3 + 0.005*(3 + 4*fake_c5) + fake_lag_fine3)}
.ends varlin_step_bank
