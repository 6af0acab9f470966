* Stand-in for the comparator bank in tests of the offset bench. Each comparator decides
* v(inp) - v(inn) against its threshold 1 ns after the strobe passes half the supply, and holds
* the decision on decide_p, decide_n and out. Its threshold is fake_offset_k plus half of
* fake_hysteresis_k after a low decision and minus half after a high one, read from the held
* node that the bench's initial condition sets. Comparators count 1 to 5 as c1, c5, f1, f2 and
* f3. fake_dead chooses one that never decides (0 chooses none).
.func chosen(k, pick) {abs(pick - k) < 0.5 ? 1 : 0}

.subckt fake_comparator inp inn strobe out vdd vss offset=0 hysteresis=0 dead=0
cstrobe strobe vss 2f
cheld held vss 1p
rheld held vss 1T
bthreshold threshold vss v = {offset + hysteresis*(v(held, vss) > v(vdd, vss)/2 ? -0.5 : 0.5)}
bfire fire vss v = {(1 - dead)*(time > 1n ? 1 : 0)*(v(strobe, vss) > v(vdd, vss)/2 ? 1 : 0)}
bdecide_p decide_p vss v = {v(vdd, vss)*v(fire, vss)*(v(inp, inn) > v(threshold, vss) ? 1 : 0)}
bdecide_n decide_n vss v = {v(vdd, vss)*v(fire, vss)*(v(inp, inn) > v(threshold, vss) ? 0 : 1)}
bout out vss v = {v(decide_p, vss)}
.ends fake_comparator

.subckt varlin_comparator_bank vhold t4 s4 r1 r2 r3 strobe_c1 strobe_c5 strobe_f c1 c5 f1 f2 f3 vdd vss
xc1 vhold t4 strobe_c1 c1 vdd vss fake_comparator offset={fake_offset_c1} hysteresis={fake_hysteresis_c1}
+ dead={chosen(1, fake_dead)}
xc5 vhold s4 strobe_c5 c5 vdd vss fake_comparator offset={fake_offset_c5} hysteresis={fake_hysteresis_c5}
+ dead={chosen(2, fake_dead)}
xf1 vhold r1 strobe_f f1 vdd vss fake_comparator offset={fake_offset_f1} hysteresis={fake_hysteresis_f1}
+ dead={chosen(3, fake_dead)}
xf2 vhold r2 strobe_f f2 vdd vss fake_comparator offset={fake_offset_f2} hysteresis={fake_hysteresis_f2}
+ dead={chosen(4, fake_dead)}
xf3 vhold r3 strobe_f f3 vdd vss fake_comparator offset={fake_offset_f3} hysteresis={fake_hysteresis_f3}
+ dead={chosen(5, fake_dead)}
.ends varlin_comparator_bank

* Level-1 stand-ins for the kit's transistors in the bench's strobe inverters and mux switches.
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
m1 d g s b fake_nmos w={w} l={l}
.model fake_nmos nmos level=1 vto=0.4 kp=300u cgso=0.3n cgdo=0.3n cj=1m
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
m1 d g s b fake_pmos w={w} l={l}
.model fake_pmos pmos level=1 vto=-0.4 kp=100u cgso=0.3n cgdo=0.3n cj=1m
.ends sg13_lv_pmos
