.subckt varlin_cosim vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd vss
xcore vin vref sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ c1 c5 f1 f2 f3 vdd vss varlin_core
xcontrol clk rst_n pd c1 c5 f1 f2 f3 sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ code0 code1 code2 code3 code4 code5 valid vdd vss varlin_control_cosim
.ends varlin_cosim
