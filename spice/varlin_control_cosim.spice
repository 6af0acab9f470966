.subckt varlin_control_cosim clk rst_n pd c1 c5 f1 f2 f3 sample ladder_en strobe_c1 strobe_c5
+ strobe_f seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4
+ code0 code1 code2 code3 code4 code5 valid vdd vss

* INPUT BRIDGES
ain [clk rst_n pd c1 c5 f1 f2 f3] [dclk drst_n dpd dc1 dc5 df1 df2 df3] control_in
.model control_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
* The output delay stands for a register's clock-to-output time at typical.
* signoff replaces $ROOT with the project root, and make control builds the library.
acontrol [dclk drst_n dpd dc1 dc5 df1 df2 df3]
+ [dsample dladder_en dstrobe_c1 dstrobe_c5 dstrobe_f dseg0 dseg1 dseg2 dseg3 dseg4 dseg5 dseg6 dseg7
+ dfsel0 dfsel1 dfsel2 dfsel3 dfsel4 dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dvalid] control_model
.model control_model d_cosim simulation="$ROOT/build/control/varlin_control_cosim.so" delay=200p

* OUTPUT BRIDGES
* Edges of 100 ps, as from a stdcell register driving a short local net.
aout [dsample dladder_en dstrobe_c1 dstrobe_c5 dstrobe_f dseg0 dseg1 dseg2 dseg3 dseg4 dseg5 dseg6 dseg7
+ dfsel0 dfsel1 dfsel2 dfsel3 dfsel4 dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dvalid]
+ [sample ladder_en strobe_c1 strobe_c5 strobe_f seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7
+ fsel0 fsel1 fsel2 fsel3 fsel4 code0 code1 code2 code3 code4 code5 valid] control_out
.model control_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends varlin_control_cosim
