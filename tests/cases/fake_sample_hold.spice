* Stand-in for the sample-and-hold in tests of its bench. A switch of
* fake_on Ohm (fake_on_down from 1.5 us, so the bench's falling step sees it)
* charges fake_hold farad plus 750 fF: the stand-in bank's 720 fF and the
* bench's 30 fF of wire. A coupling capacitor
* of fake_couple farad from the sample drive gives the pedestal, scaled by
* fake_scale_low, fake_scale_high and fake_scale_mid in the three
* conversions; each scale changes while sample is low, so it adds no step of
* its own. fake_leak Ohm to fake_leak_to volt gives the droop.
.subckt varlin_sample_hold vin vhold sample vdd vss
sswitch vin through sample vss track_switch
.model track_switch sw vt={vdd/2} vh=0.01 ron=1 roff=1e15
ron through vhold r = {time < 1.5u ? fake_on - 1 : fake_on_down - 1}
chold vhold vss {fake_hold}
bkick kick vss v = {v(sample)*(time < 0.5u ? fake_scale_low : (time < 1.5u ? fake_scale_high : fake_scale_mid))}
ccouple kick vhold {fake_couple}
vleak_to leak_to vss {fake_leak_to}
rleak vhold leak_to {fake_leak}
.ends varlin_sample_hold

.subckt sg13g2_inv_1 y a vdd vss
binvert y vss v = {1.2*(1 - min(max((v(a) - 0.5)/0.2, 0), 1))}
.ends sg13g2_inv_1

.subckt varlin_comparator_bank vhold t4 s4 r1 r2 r3 strobe_c1 strobe_c5 strobe_f c1 c5 f1 f2 f3 vdd vss
csample vhold vss 720f
.ends varlin_comparator_bank
