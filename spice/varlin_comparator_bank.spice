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

* ROUTING
* Estimates of the wires inside the bank, from its pins to the comparator inputs,
* at about 0.1 fF/um of Metal2. The wires from the other blocks to these pins are
* estimated in varlin_core. The extracted bank replaces both.
cwire_vhold vhold vss 25f                                                $ estimate, 250 um of Metal2 past five inputs
cwire_t4 t4 vss 10f                                                      $ estimate, 100 um of Metal2 to C1
cwire_s4 s4 vss 10f                                                      $ estimate, 100 um of Metal2 to C5
cwire_r1 r1 vss 10f                                                      $ estimate, 100 um of Metal2 to F1
cwire_r2 r2 vss 10f                                                      $ estimate, 100 um of Metal2 to F2
cwire_r3 r3 vss 10f                                                      $ estimate, 100 um of Metal2 to F3
cwire_strobe_f strobe_f vss 15f                                          $ estimate, 150 um to three comparators

.ends varlin_comparator_bank
