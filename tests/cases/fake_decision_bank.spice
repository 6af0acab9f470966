* Stand-in for the comparator bank in tests of the decision bench. Each comparator takes the
* sign of inp - inn a fixed time after its strobe crosses half the supply, fake_rise later for a
* rising output and fake_fall later for a falling one. Comparators count 1 to 5 as c1, c5, f1,
* f2 and f3: fake_slow adds fake_extra to both delays of one, fake_wrong reverses the sign of
* one, fake_dead makes one never decide and fake_lost makes one rise again 1 ns after it falls
* from 150 ns on, in the bench's last strobe (0 chooses none). Ideal lines delay a copy of the
* strobe, and the output charges toward its decision with a 0.1 ns time constant, so the 50%
* crossing comes 0.07 ns after the delay.
.func chosen(k, pick) {abs(pick - k) < 0.5 ? 1 : 0}

.subckt fake_comparator inp inn strobe out vdd vss rise=1n fall=1n sign=1 lost=0
cstrobe strobe vss 2f
bcopy copy vss v = {v(strobe, vss)}
trise_open copy vss rise_open vss z0=1k td={rise}
rrise_open rise_open vss 1k
trise_shut copy vss rise_shut vss z0=1k td={rise + 0.5n}
rrise_shut rise_shut vss 1k
tfall_open copy vss fall_open vss z0=1k td={fall}
rfall_open fall_open vss 1k
tfall_shut copy vss fall_shut vss z0=1k td={fall + 0.5n}
rfall_shut fall_shut vss 1k
bup vss state i = {1e-2 * u(v(rise_open, vss) - v(vdd, vss)/2) * u(v(vdd, vss)/2 - v(rise_shut, vss))
+ * u(sign * v(inp, inn)) * (v(vdd, vss) - v(state, vss))}
bdown state vss i = {1e-2 * u(v(fall_open, vss) - v(vdd, vss)/2) * u(v(vdd, vss)/2 - v(fall_shut, vss))
+ * u(-sign * v(inp, inn)) * v(state, vss)}
tlost_open copy vss lost_open vss z0=1k td={fall + 1n}
rlost_open lost_open vss 1k
tlost_shut copy vss lost_shut vss z0=1k td={fall + 1.5n}
rlost_shut lost_shut vss 1k
blost vss state i = {1e-2 * lost * u(time - 150n) * u(v(lost_open, vss) - v(vdd, vss)/2)
+ * u(v(vdd, vss)/2 - v(lost_shut, vss)) * (v(vdd, vss) - v(state, vss))}
cstate state vss 1p
rstate state vss 1T
bout out vss v = {v(state, vss)}
.ends fake_comparator

.subckt varlin_comparator_bank vhold t4 s4 r1 r2 r3 strobe_c1 strobe_c5 strobe_f c1 c5 f1 f2 f3 vdd vss
xc1 vhold t4 strobe_c1 c1 vdd vss fake_comparator
+ rise={fake_rise + chosen(1, fake_slow)*fake_extra + chosen(1, fake_dead)*1u}
+ fall={fake_fall + chosen(1, fake_slow)*fake_extra + chosen(1, fake_dead)*1u} sign={1 - 2*chosen(1, fake_wrong)}
+ lost={chosen(1, fake_lost)}
xc5 vhold s4 strobe_c5 c5 vdd vss fake_comparator
+ rise={fake_rise + chosen(2, fake_slow)*fake_extra + chosen(2, fake_dead)*1u}
+ fall={fake_fall + chosen(2, fake_slow)*fake_extra + chosen(2, fake_dead)*1u} sign={1 - 2*chosen(2, fake_wrong)}
+ lost={chosen(2, fake_lost)}
xf1 vhold r1 strobe_f f1 vdd vss fake_comparator
+ rise={fake_rise + chosen(3, fake_slow)*fake_extra + chosen(3, fake_dead)*1u}
+ fall={fake_fall + chosen(3, fake_slow)*fake_extra + chosen(3, fake_dead)*1u} sign={1 - 2*chosen(3, fake_wrong)}
+ lost={chosen(3, fake_lost)}
xf2 vhold r2 strobe_f f2 vdd vss fake_comparator
+ rise={fake_rise + chosen(4, fake_slow)*fake_extra + chosen(4, fake_dead)*1u}
+ fall={fake_fall + chosen(4, fake_slow)*fake_extra + chosen(4, fake_dead)*1u} sign={1 - 2*chosen(4, fake_wrong)}
+ lost={chosen(4, fake_lost)}
xf3 vhold r3 strobe_f f3 vdd vss fake_comparator
+ rise={fake_rise + chosen(5, fake_slow)*fake_extra + chosen(5, fake_dead)*1u}
+ fall={fake_fall + chosen(5, fake_slow)*fake_extra + chosen(5, fake_dead)*1u} sign={1 - 2*chosen(5, fake_wrong)}
+ lost={chosen(5, fake_lost)}
.ends varlin_comparator_bank

* Level-1 stand-ins for the kit's transistors in the bench's strobe inverters.
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
m1 d g s b fake_nmos w={w} l={l}
.model fake_nmos nmos level=1 vto=0.4 kp=300u cgso=0.3n cgdo=0.3n cj=1m
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
m1 d g s b fake_pmos w={w} l={l}
.model fake_pmos pmos level=1 vto=-0.4 kp=100u cgso=0.3n cgdo=0.3n cj=1m
.ends sg13_lv_pmos
