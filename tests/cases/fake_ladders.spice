* Stand-ins for the ladders and the multiplexers in tests of the loading
* bench. Each break tap is the bridge voltage behind fake_tap<k> Ohm (plus
* fake_offset on t3), each segment switch is fake_on Ohm, and the sub ladder
* is eight equal resistors of fake_sub Ohm in all.
.func rtherm(t) {10k*exp(3950*(1/(t + 273.15) - 1/298.15))}
.func ratio(t) {5.3k/(rtherm(t) + 5.3k)}

.subckt varlin_break_ladder vref en t0 t1 t2 t3 t4 t5 t6 t7 t8 vss
etap0 source0 vss vref vss {ratio(0)}
rtap0 source0 t0 {fake_tap0}
etap1 source1 vss vref vss {ratio(10)}
rtap1 source1 t1 {fake_tap1}
etap2 source2 vss vref vss {ratio(20)}
rtap2 source2 t2 {fake_tap2}
etap3 source3 vss vref vss {ratio(30) + fake_offset/0.5}
rtap3 source3 t3 {fake_tap3}
etap4 source4 vss vref vss {ratio(40)}
rtap4 source4 t4 {fake_tap4}
etap5 source5 vss vref vss {ratio(50)}
rtap5 source5 t5 {fake_tap5}
etap6 source6 vss vref vss {ratio(60)}
rtap6 source6 t6 {fake_tap6}
etap7 source7 vss vref vss {ratio(70)}
rtap7 source7 t7 {fake_tap7}
etap8 source8 vss vref vss {ratio(80)}
rtap8 source8 t8 {fake_tap8}
rstring vref foot 25k
rfoot foot vss 1
.ends varlin_break_ladder

.subckt varlin_mux_tree t0 t1 t2 t3 t4 t5 t6 t7 t8 s1 s2 s3 s5 s6 s7
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ vl vu r1 r2 r3 vdd vss
slow0 t0 vl seg0 vss segment_switch
shigh0 t1 vu seg0 vss segment_switch
slow1 t1 vl seg1 vss segment_switch
shigh1 t2 vu seg1 vss segment_switch
slow2 t2 vl seg2 vss segment_switch
shigh2 t3 vu seg2 vss segment_switch
slow3 t3 vl seg3 vss segment_switch
shigh3 t4 vu seg3 vss segment_switch
slow4 t4 vl seg4 vss segment_switch
shigh4 t5 vu seg4 vss segment_switch
slow5 t5 vl seg5 vss segment_switch
shigh5 t6 vu seg5 vss segment_switch
slow6 t6 vl seg6 vss segment_switch
shigh6 t7 vu seg6 vss segment_switch
slow7 t7 vl seg7 vss segment_switch
shigh7 t8 vu seg7 vss segment_switch
.model segment_switch sw vt=0.6 vh=0.01 ron={fake_on} roff=1e15
rr1 r1 vss 1G
rr2 r2 vss 1G
rr3 r3 vss 1G
rvl vl vss 1e15
rvu vu vss 1e15
.ends varlin_mux_tree

.subckt varlin_sub_ladder vl vu s1 s2 s3 s4 s5 s6 s7 vss
runit1 vl s1 {fake_sub/8}
runit2 s1 s2 {fake_sub/8}
runit3 s2 s3 {fake_sub/8}
runit4 s3 s4 {fake_sub/8}
runit5 s4 s5 {fake_sub/8}
runit6 s5 s6 {fake_sub/8}
runit7 s6 s7 {fake_sub/8}
runit8 s7 vu {fake_sub/8}
.ends varlin_sub_ladder
