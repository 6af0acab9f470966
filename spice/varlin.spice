.subckt varlin vin vref clk rst_n pd code0 code1 code2 code3 code4 code5 valid vdd vss
xcore vin vref sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ c1 c5 f1 f2 f3 vdd vss varlin_core

* ALWAYS-ON CONTROL
xcontrol clk rst_n pd f1 f2 f3
+ gated_sample gated_ladder_en gated_strobe_c1 gated_strobe_c5 gated_strobe_f
+ gated_seg0 gated_seg1 gated_seg2 gated_seg3 gated_seg4 gated_seg5 gated_seg6 gated_seg7
+ gated_fsel0 gated_fsel1 gated_fsel2 gated_fsel3 gated_fsel4 gated_valid gated_load
+ clk_run awake sleep sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ code0 code1 code2 code3 code4 code5 valid vdd vss varlin_control

* SWITCHED SEQUENCER
xsequencer clk_run awake c1 c5 f1 f2 f3
+ gated_sample gated_ladder_en gated_strobe_c1 gated_strobe_c5 gated_strobe_f
+ gated_seg0 gated_seg1 gated_seg2 gated_seg3 gated_seg4 gated_seg5 gated_seg6 gated_seg7
+ gated_fsel0 gated_fsel1 gated_fsel2 gated_fsel3 gated_fsel4 gated_valid gated_load vdd_seq vss varlin_sequencer
xheader vdd vdd_seq sleep vss varlin_power_switch

* WIRE LOADS BETWEEN THE BLOCKS
* Estimates for the two routed blocks placed side by side, about 0.2 fF/um of Metal2
* to Metal3 over 50 um, and 100 um for the clock and the header's gate.
cw_clk_run clk_run vss 20f
cw_awake awake vss 10f
cw_sleep sleep vss 20f
cw_sample gated_sample vss 10f
cw_ladder_en gated_ladder_en vss 10f
cw_strobe_c1 gated_strobe_c1 vss 10f
cw_strobe_c5 gated_strobe_c5 vss 10f
cw_strobe_f gated_strobe_f vss 10f
cw_seg0 gated_seg0 vss 10f
cw_seg1 gated_seg1 vss 10f
cw_seg2 gated_seg2 vss 10f
cw_seg3 gated_seg3 vss 10f
cw_seg4 gated_seg4 vss 10f
cw_seg5 gated_seg5 vss 10f
cw_seg6 gated_seg6 vss 10f
cw_seg7 gated_seg7 vss 10f
cw_fsel0 gated_fsel0 vss 10f
cw_fsel1 gated_fsel1 vss 10f
cw_fsel2 gated_fsel2 vss 10f
cw_fsel3 gated_fsel3 vss 10f
cw_fsel4 gated_fsel4 vss 10f
cw_valid gated_valid vss 10f
cw_load gated_load vss 10f
.ends varlin
