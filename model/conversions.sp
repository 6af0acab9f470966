VARLIN conversions of the 17 test temperatures back to back, for the model comparison
.include spice/varlin_core.spice
.include spice/varlin_cosim.spice
.include spice/varlin_control_cosim.spice
.include benches/environment.inc

* THERMISTOR
* 0 to 80 C in steps of 5 C, one conversion each. Each step is taken while the
* conversion before it holds, 300 ns after its track, as in the conversion bench.
vtemperature temperature 0 pwl(0 0 700n 0 720n 5 1700n 5 1720n 10 2700n 10 2720n 15 3700n 15 3720n
+ 20 4700n 20 4720n 25 5700n 25 5720n 30 6700n 30 6720n 35 7700n 35 7720n 40 8700n 40 8720n 45 9700n
+ 45 9720n 50 10700n 50 10720n 55 11700n 55 11720n 60 12700n 60 12720n 65 13700n 65 13720n 70 14700n
+ 70 14720n 75 15700n 75 15720n 80)
vpowerdown pd_source 0 0

* MACRO
xdut vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd 0 varlin_cosim

* The conversions take ngspice's default tolerance, as in the conversion bench, where it
* gave the same codes as reltol=1e-4 at every temperature and corner.
.options reltol=1e-3

* The 17th valid comes at about 17.28 us.
.tran 0.1n 17320n 0 2n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd) v(temperature) i(vsupply) i(vref_meter)

.control
run
set wr_singlescale
set wr_vecnames
wrdata conversions.data v(temperature) v(valid) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vsupply) i(vref_meter)
.endc

.end
