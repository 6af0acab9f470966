* Stand-ins for the core and the control in tests of the kickback measurement.
* The control ends the sample at 375 ns (only where fake_sample is 1) and strobes C1 at 400 ns, the flash at 525 ns and 1212.5 ns and C5
* at 962.5 ns (only where fake_c5 is 1), each for 62.5 ns. The core's inner nodes sit still but for
* three bumps: -fake_vhold on vhold inside the C1 strobe, +fake_r2 on r2
* inside the fine strobe, and 3 mV on s4 between strobes, which must not count.
* vhold falls 10 mV while the sample is still on, which must not count toward the
* residual, and drifts by fake_drift between 800 and 900 ns, which must.
.subckt varlin_control_cosim clk rst_n pd c1 c5 f1 f2 f3 sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ code0 code1 code2 code3 code4 code5 valid vdd vss
vsample sample vss pwl(0 0 250n 0 250.1n {vdd*fake_sample} 375n {vdd*fake_sample} 375.1n 0)
vc1 strobe_c1 vss pwl(0 0 400n 0 400.1n {vdd} 462.5n {vdd} 462.6n 0)
vflash strobe_f vss pwl(0 0 525n 0 525.1n {vdd} 587.5n {vdd} 587.6n 0 1212.5n 0 1212.6n {vdd} 1275n {vdd} 1275.1n 0)
vc5 strobe_c5 vss pwl(0 0 962.5n 0 962.6n {vdd*fake_c5} 1025n {vdd*fake_c5} 1025.1n 0)
.ends varlin_control_cosim

.subckt varlin_core vin vref sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ c1 c5 f1 f2 f3 vdd vss
vhold_source vhold vss pwl(0 0.31 370n 0.31 371n 0.3 420n 0.3 421n {0.3 - fake_vhold} 429n {0.3 - fake_vhold}
+ 430n 0.3 800n 0.3 900n {0.3 + fake_drift})
vs4 s4 vss pwl(0 0.39 700n 0.39 701n 0.393 709n 0.393 710n 0.39)
vr1 r1 vss 0.38
vr2 r2 vss pwl(0 0.385 1230n 0.385 1231n {0.385 + fake_r2} 1239n {0.385 + fake_r2} 1240n 0.385)
vr3 r3 vss 0.395
.ends varlin_core
