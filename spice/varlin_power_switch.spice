.subckt varlin_power_switch vdd vdd_seq sleep vss
* HEADER
* The header carries the sequencer's average current and the decoupling the peaks of
* its clock edges, which reach 2.2 mA at slow and 5.5 mA at fast. Figures below are
* from the header bench, with the routed sequencer clocked through one conversion.
xheader vdd_seq sleep vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4   $ 78 nA off at fast; 0.16 mA peak at slow, 0.43 mA at fast; rail up 21 ns after sleep falls at slow

* RAIL CLAMP
* Pulls the switched rail to ground in power-down, so the sequencer leaks nothing and
* the header's leakage reaches its full-voltage value soon after entry rather than
* after the decoupling has leaked away over microseconds.
xclamp vdd_seq sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ rail to 5 % of vdd 145 ns after sleep rises at slow, 70 ns at fast, then held under 0.4 mV

* DECOUPLING
* Four plates (15 pF) let the rail droop 36 mV at slow at the edge that ends a
* conversion. Six droop 26.5 mV there, 34 mV at tt and 43 mV at fast, and slow the
* rail's rise, so the rail leads awake by 12 ns at slow when pd is released just
* before a clk fall.
xdecouple1 vdd_seq vss cap_cmim w=50u l=50u   $ 3.75 pF
xdecouple2 vdd_seq vss cap_cmim w=50u l=50u   $ 3.75 pF
xdecouple3 vdd_seq vss cap_cmim w=50u l=50u   $ 3.75 pF
xdecouple4 vdd_seq vss cap_cmim w=50u l=50u   $ 3.75 pF
xdecouple5 vdd_seq vss cap_cmim w=50u l=50u   $ 3.75 pF
xdecouple6 vdd_seq vss cap_cmim w=50u l=50u   $ 3.75 pF
.ends varlin_power_switch
