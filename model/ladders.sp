VARLIN break ladder open and loaded by the sub ladder at each segment

* SUPPLY AND REFERENCE
* Each ladder has its own ideal reference at the vref pin, so the nine copies do
* not load one another.
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vladder_en en_drive 0 {vdd}
rladder_en en_drive ladder_en 1k    ; register output resistance

* OPEN LADDER
xopen vref ladder_en open_t0 open_t1 open_t2 open_t3 open_t4 open_t5 open_t6 open_t7 open_t8 0 varlin_break_ladder

* LOADED LADDERS
* The sub ladder sits straight across segment k, without the multiplexer, so a wiring
* slip in the multiplexer is left out of the model and shows against the circuit.
xload0 vref ladder_en load0_t0 load0_t1 load0_t2 load0_t3 load0_t4 load0_t5 load0_t6 load0_t7 load0_t8 0 varlin_break_ladder
xsub0 load0_t0 load0_t1 load0_s1 load0_s2 load0_s3 load0_s4 load0_s5 load0_s6 load0_s7 0 varlin_sub_ladder
xload1 vref ladder_en load1_t0 load1_t1 load1_t2 load1_t3 load1_t4 load1_t5 load1_t6 load1_t7 load1_t8 0 varlin_break_ladder
xsub1 load1_t1 load1_t2 load1_s1 load1_s2 load1_s3 load1_s4 load1_s5 load1_s6 load1_s7 0 varlin_sub_ladder
xload2 vref ladder_en load2_t0 load2_t1 load2_t2 load2_t3 load2_t4 load2_t5 load2_t6 load2_t7 load2_t8 0 varlin_break_ladder
xsub2 load2_t2 load2_t3 load2_s1 load2_s2 load2_s3 load2_s4 load2_s5 load2_s6 load2_s7 0 varlin_sub_ladder
xload3 vref ladder_en load3_t0 load3_t1 load3_t2 load3_t3 load3_t4 load3_t5 load3_t6 load3_t7 load3_t8 0 varlin_break_ladder
xsub3 load3_t3 load3_t4 load3_s1 load3_s2 load3_s3 load3_s4 load3_s5 load3_s6 load3_s7 0 varlin_sub_ladder
xload4 vref ladder_en load4_t0 load4_t1 load4_t2 load4_t3 load4_t4 load4_t5 load4_t6 load4_t7 load4_t8 0 varlin_break_ladder
xsub4 load4_t4 load4_t5 load4_s1 load4_s2 load4_s3 load4_s4 load4_s5 load4_s6 load4_s7 0 varlin_sub_ladder
xload5 vref ladder_en load5_t0 load5_t1 load5_t2 load5_t3 load5_t4 load5_t5 load5_t6 load5_t7 load5_t8 0 varlin_break_ladder
xsub5 load5_t5 load5_t6 load5_s1 load5_s2 load5_s3 load5_s4 load5_s5 load5_s6 load5_s7 0 varlin_sub_ladder
xload6 vref ladder_en load6_t0 load6_t1 load6_t2 load6_t3 load6_t4 load6_t5 load6_t6 load6_t7 load6_t8 0 varlin_break_ladder
xsub6 load6_t6 load6_t7 load6_s1 load6_s2 load6_s3 load6_s4 load6_s5 load6_s6 load6_s7 0 varlin_sub_ladder
xload7 vref ladder_en load7_t0 load7_t1 load7_t2 load7_t3 load7_t4 load7_t5 load7_t6 load7_t7 load7_t8 0 varlin_break_ladder
xsub7 load7_t7 load7_t8 load7_s1 load7_s2 load7_s3 load7_s4 load7_s5 load7_s6 load7_s7 0 varlin_sub_ladder

.control
op
print all
.endc

.end
