* Stand-in for the sample-and-hold in tests of its bench. A switch of
* fake_on Ohm charges fake_hold farad (plus the bench's 750 fF load), a
* coupling capacitor of fake_couple farad from the sample drive gives the
* pedestal, and fake_leak Ohm to ground gives the droop.
.subckt varlin_sample_hold vin vhold sample vdd vss
sswitch vin vhold sample vss track_switch
.model track_switch sw vt={vdd/2} vh=0.01 ron={fake_on} roff=1e15
chold vhold vss {fake_hold}
ccouple sample vhold {fake_couple}
rleak vhold vss {fake_leak}
.ends varlin_sample_hold

.subckt sg13g2_inv_1 y a vdd vss
binvert y vss v = {1.2*(1 - min(max((v(a) - 0.5)/0.2, 0), 1))}
.ends sg13g2_inv_1
