.subckt varlin_core vin vref sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3
+ c1 c5 f1 f2 f3 vdd vss

* SAMPLE AND HOLD
xsh vin vhold sample vdd vss varlin_sample_hold

* LADDERS
xbreak vref ladder_en t0 t1 t2 t3 t4 t5 t6 t7 t8 vss varlin_break_ladder
xsub vl vu s1 s2 s3 s4 s5 s6 s7 vss varlin_sub_ladder

* MULTIPLEXERS
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 s1 s2 s3 s5 s6 s7
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3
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
.ends varlin_core
