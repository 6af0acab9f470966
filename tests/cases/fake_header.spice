* Stand-in for the power switch and its load in tests of the header bench. The
* rail is fake_asleep volt while sleep is high, ramps to fake_top in fake_ramp
* seconds from 40.1 ns, when sleep falls, dips by fake_dip1 at 500 ns, fake_dip2
* at 900 ns and fake_dip_early at 90 ns (before awake), and falls linearly to 0 in
* fake_fall seconds from 1200.1 ns, when sleep rises again. The header draws
* fake_off before the release, fake_inrush at 50 ns and fake_peak at 600 ns, and
* the sequencer fake_load at 700 ns, each 4 ns wide with 1 ns edges.
.func bump(t0) {min(1, max(0, 3 - abs(time - t0)/1n))}
.func rising() {min(max((time - 40.1n)/fake_ramp, 0), 1)}
.func falling() {max(1 - (time - 1200.1n)/fake_fall, 0)}

.subckt varlin_power_switch vdd vdd_seq sleep vss
brail vdd_seq vss v = {time < 40.1n ? fake_asleep : (time < 1200.1n ? fake_top*rising()
+ - fake_dip1*bump(500n) - fake_dip2*bump(900n) - fake_dip_early*bump(90n) : fake_top*falling())}
bheader vdd vss i = {(time < 40.1n ? fake_off : 0) + fake_inrush*bump(50n) + fake_peak*bump(600n)}
rsleep sleep vss 1G
.ends varlin_power_switch

.subckt varlin_sequencer clk_run awake c1 c5 f1 f2 f3 sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4 valid load vdd vss
bload vdd vss i = {fake_load*bump(700n)}
rclk_run clk_run vss 1G
rawake awake vss 1G
rc1 c1 vss 1G
rc5 c5 vss 1G
rf1 f1 vss 1G
rf2 f2 vss 1G
rf3 f3 vss 1G
rsample sample vss 1G
rladder_en ladder_en vss 1G
rstrobe_c1 strobe_c1 vss 1G
rstrobe_c5 strobe_c5 vss 1G
rstrobe_f strobe_f vss 1G
rseg0 seg0 vss 1G
rseg1 seg1 vss 1G
rseg2 seg2 vss 1G
rseg3 seg3 vss 1G
rseg4 seg4 vss 1G
rseg5 seg5 vss 1G
rseg6 seg6 vss 1G
rseg7 seg7 vss 1G
rfsel0 fsel0 vss 1G
rfsel1 fsel1 vss 1G
rfsel2 fsel2 vss 1G
rfsel3 fsel3 vss 1G
rfsel4 fsel4 vss 1G
rvalid valid vss 1G
rload load vss 1G
.ends varlin_sequencer

* Gates as linear stand-ins, so that each output crosses half of vdd exactly when
* its input does.
.subckt sg13g2_and2_1 x a b vdd vss
band x vss v = {v(a)*v(b)/v(vdd)}
.ends sg13g2_and2_1

.subckt sg13g2_inv_1 y a vdd vss
binvert y vss v = {v(vdd) - v(a)}
.ends sg13g2_inv_1

.subckt sg13g2_buf_1 x a vdd vss
bbuffer x vss v = {v(a)}
.ends sg13g2_buf_1
