* Five sampled-input comparators and their reference routing

.include spice/varlin_comparator.spice

.subckt varlin_comparator_bank vhold t4 s4 r1 r2 r3 strobe_c1 strobe_c5 strobe_f c1 c5 f1 f2 f3 vdd vss

* COARSE AND MIDPOINT
xc1 vhold t4 strobe_c1 c1 vdd vss varlin_comparator
xc5 vhold s4 strobe_c5 c5 vdd vss varlin_comparator

* FLASH
xf1 vhold r1 strobe_f f1 vdd vss varlin_comparator
xf2 vhold r2 strobe_f f2 vdd vss varlin_comparator
xf3 vhold r3 strobe_f f3 vdd vss varlin_comparator

.ends varlin_comparator_bank
