.subckt varlin_power_switch vdd vdd_seq sleep vss
* HEADER
* A 40 um trial header alone let the rail droop 79 mV under 1.1 mA peaks at slow and
* leaked 189 nA at fast, so the header carries only the average and a capacitor the peaks.
xheader vdd_seq sleep vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4   $ 77 nA off at fast; with the 15 pF below, 27 mV droop and 0.17 mA peak at slow, rail up in 14 ns

* RAIL CLAMP
* Pulls the switched rail to ground in power-down, so the sequencer leaks nothing and
* the header's leakage reaches its full-voltage value within about 100 ns rather than
* after the decoupling has leaked away over microseconds.
xclamp vdd_seq sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ estimated 1 kOhm on at fast, so 15 ns a time constant on 15 pF

* DECOUPLING
xdecouple1 vdd_seq vss cap_cmim w=50u l=50u   $ 3.75 pF, four give 15 pF for the charge of each clock edge
xdecouple2 vdd_seq vss cap_cmim w=50u l=50u   $ 3.75 pF
xdecouple3 vdd_seq vss cap_cmim w=50u l=50u   $ 3.75 pF
xdecouple4 vdd_seq vss cap_cmim w=50u l=50u   $ 3.75 pF
.ends varlin_power_switch
