.subckt varlin_core vin vref sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ c1 c5 f1 f2 f3 vdd vss

* SAMPLE AND HOLD
xsh vin vhold sample vdd vss varlin_sample_hold

* LADDERS
xbreak vref ladder_en t0 t1 t2 t3 t4 t5 t6 t7 t8 vss varlin_break_ladder
xsub vl vu s1 s2 s3 s4 s5 s6 s7 vss varlin_sub_ladder

* MULTIPLEXERS
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 s1 s2 s3 s5 s6 s7
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ vl vu r1 r2 r3 vdd vss varlin_mux_tree

* COMPARATORS
xbank vhold t4 s4 r1 r2 r3 strobe_c1 strobe_c5 strobe_f c1 c5 f1 f2 f3 vdd vss
+ varlin_comparator_bank

* WIRE LOADS
* Estimates for first-cut routing between the blocks, about 0.2 fF/um of Metal2
* to Metal3. The wires inside the comparator bank are estimated there.
cw_vhold vhold vss 30f   $ estimate: 150 um from the sample-and-hold to the bank
cw_t4 t4 vss 15f         $ estimate: 70 um from the ladder to the bank
cw_s4 s4 vss 20f         $ estimate: 100 um from the sub ladder to the bank
cw_r1 r1 vss 15f         $ estimate: 70 um from the mux to the bank
cw_r2 r2 vss 15f         $ estimate: 70 um from the mux to the bank
cw_r3 r3 vss 15f         $ estimate: 70 um from the mux to the bank
cw_vl vl vss 10f         $ estimate: 50 um from the mux to the sub ladder
cw_vu vu vss 10f         $ estimate: 50 um from the mux to the sub ladder

* BREAK TAPS TO THE MUX
* The break ladder lies beside the vref pin and the mux under r1 to r3, so each tap
* crosses most of the analog row to reach its segment and flash switches.
cw_t0 t0 vss 16f         $ estimate: 80 um from the ladder to the mux
cw_t1 t1 vss 17f         $ estimate: 87 um from the ladder to the mux
cw_t2 t2 vss 19f         $ estimate: 95 um from the ladder to the mux
cw_t3 t3 vss 20f         $ estimate: 102 um from the ladder to the mux
cw_t4_mux t4 vss 22f     $ estimate: 110 um from the ladder to the mux, beside cw_t4 to the bank
cw_t5 t5 vss 23f         $ estimate: 117 um from the ladder to the mux
cw_t6 t6 vss 25f         $ estimate: 125 um from the ladder to the mux
cw_t7 t7 vss 26f         $ estimate: 132 um from the ladder to the mux
cw_t8 t8 vss 28f         $ estimate: 140 um from the ladder to the mux

* FINE TAPS TO THE MUX
* The sub ladder's low end faces the mux, so s5 to s7 have the longest runs.
cw_s1 s1 vss 6f          $ estimate: 35 um from the sub ladder to the mux
cw_s2 s2 vss 8f          $ estimate: 47 um from the sub ladder to the mux
cw_s3 s3 vss 11f         $ estimate: 58 um from the sub ladder to the mux
cw_s5 s5 vss 15f         $ estimate: 82 um from the sub ladder to the mux
cw_s6 s6 vss 17f         $ estimate: 93 um from the sub ladder to the mux
cw_s7 s7 vss 19f         $ estimate: 105 um from the sub ladder to the mux

* SELECTS
* seg and fsel come down the bank's r3 end from the always-on control to the mux.
* The tops add no load of their own on these nets.
cw_seg0 seg0 vss 50f     $ estimate: 275 um from the control to the mux
cw_seg1 seg1 vss 50f     $ estimate: 275 um from the control to the mux
cw_seg2 seg2 vss 50f     $ estimate: 275 um from the control to the mux
cw_seg3 seg3 vss 50f     $ estimate: 275 um from the control to the mux
cw_seg4 seg4 vss 50f     $ estimate: 275 um from the control to the mux
cw_seg5 seg5 vss 50f     $ estimate: 275 um from the control to the mux
cw_seg6 seg6 vss 50f     $ estimate: 275 um from the control to the mux
cw_seg7 seg7 vss 50f     $ estimate: 275 um from the control to the mux
cw_fsel0 fsel0 vss 50f   $ estimate: 275 um from the control to the mux
cw_fsel1 fsel1 vss 50f   $ estimate: 275 um from the control to the mux
cw_fsel2 fsel2 vss 50f   $ estimate: 275 um from the control to the mux
cw_fsel3 fsel3 vss 50f   $ estimate: 275 um from the control to the mux
cw_fsel4 fsel4 vss 50f   $ estimate: 275 um from the control to the mux
.ends varlin_core
