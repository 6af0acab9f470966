VARLIN control alone waking from power-down into one conversion, for the model's currents
.include spice/varlin_power_switch.spice
.include build/flow/varlin_control.spice
.include build/flow/varlin_sequencer.spice

* SUPPLY, CLOCK, RESET AND POWER-DOWN
* Reset is released at 100 ns in power-down. The power-down current is taken over two
* clock periods before pd falls at 300 ns, and the charge from there to the first valid.
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})
rreset reset_source rst_n 1k
vpowerdown pd_source 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
rpowerdown pd_source pd 1k

* COMPARATOR OUTPUTS
* Held low, so the selects take their lowest codes. The analog core's share of the
* current comes from the conversion transient.
vc1 c1 0 0
vc5 c5 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0

* BLOCKS
xcontrol clk rst_n pd f1 f2 f3
+ gated_sample gated_ladder_en gated_strobe_c1 gated_strobe_c5 gated_strobe_f
+ gated_seg0 gated_seg1 gated_seg2 gated_seg3 gated_seg4 gated_seg5 gated_seg6 gated_seg7
+ gated_fsel0 gated_fsel1 gated_fsel2 gated_fsel3 gated_fsel4 gated_valid gated_load
+ clk_run awake sleep sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ code0 code1 code2 code3 code4 code5 valid vdd 0 varlin_control
xsequencer clk_run awake c1 c5 f1 f2 f3
+ gated_sample gated_ladder_en gated_strobe_c1 gated_strobe_c5 gated_strobe_f
+ gated_seg0 gated_seg1 gated_seg2 gated_seg3 gated_seg4 gated_seg5 gated_seg6 gated_seg7
+ gated_fsel0 gated_fsel1 gated_fsel2 gated_fsel3 gated_fsel4 gated_valid gated_load vdd_seq 0 varlin_sequencer
xheader vdd vdd_seq sleep 0 varlin_power_switch

* LOADS
* The macro's wire estimates between the blocks, an estimate of 15 fF for each analog
* control input with its wire, and the bench's 5 fF on each output.
cw_clk_run clk_run 0 20f
cw_awake awake 0 10f
cw_sleep sleep 0 20f
cw_sample gated_sample 0 10f
cw_ladder_en gated_ladder_en 0 10f
cw_strobe_c1 gated_strobe_c1 0 10f
cw_strobe_c5 gated_strobe_c5 0 10f
cw_strobe_f gated_strobe_f 0 10f
cw_seg0 gated_seg0 0 10f
cw_seg1 gated_seg1 0 10f
cw_seg2 gated_seg2 0 10f
cw_seg3 gated_seg3 0 10f
cw_seg4 gated_seg4 0 10f
cw_seg5 gated_seg5 0 10f
cw_seg6 gated_seg6 0 10f
cw_seg7 gated_seg7 0 10f
cw_fsel0 gated_fsel0 0 10f
cw_fsel1 gated_fsel1 0 10f
cw_fsel2 gated_fsel2 0 10f
cw_fsel3 gated_fsel3 0 10f
cw_fsel4 gated_fsel4 0 10f
cw_valid gated_valid 0 10f
cw_load gated_load 0 10f
cload_sample sample 0 15f
cload_ladder_en ladder_en 0 15f
cload_strobe_c1 strobe_c1 0 15f
cload_strobe_c5 strobe_c5 0 15f
cload_strobe_f strobe_f 0 15f
cload_seg0 seg0 0 15f
cload_seg1 seg1 0 15f
cload_seg2 seg2 0 15f
cload_seg3 seg3 0 15f
cload_seg4 seg4 0 15f
cload_seg5 seg5 0 15f
cload_seg6 seg6 0 15f
cload_seg7 seg7 0 15f
cload_fsel0 fsel0 0 15f
cload_fsel1 fsel1 0 15f
cload_fsel2 fsel2 0 15f
cload_fsel3 fsel3 0 15f
cload_fsel4 fsel4 0 15f
cload_code0 code0 0 5f
cload_code1 code1 0 5f
cload_code2 code2 0 5f
cload_code3 code3 0 5f
cload_code4 code4 0 5f
cload_code5 code5 0 5f
cload_valid valid 0 5f

* The first valid comes 18 clock edges after pd falls, near 1.41 us.
.tran 0.1n 1440n 0 1n
.save i(vsupply) v(valid) v(vdd) v(pd)

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.data i(vsupply) v(pd) v(valid) v(vdd)
.endc

.end
