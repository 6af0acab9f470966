sample-and-hold tracking, pedestal and droop
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/varlin_sample_hold.spice
.include spice/varlin_comparator_bank.spice

.param vlow=0.07 vhigh=0.40 vmid=0.235
.param rbridge=4.6k

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BRIDGE
* Steps move the input only while the switch is closed, 2 ns after each track starts.
vbridge bridge 0 pwl(0 {vlow} 1002n {vlow} 1002.1n {vhigh} 2002n {vhigh} 2002.1n {vmid})
rbridge bridge vin {rbridge}

* SAMPLE DRIVE
* Three conversions of 1 us with two cycles of track each.
vclock clock 0 pulse(0 {vdd} 125n 100p 100p 874.8n 1000n)
xdrive sample clock vdd vss sg13g2_inv_1

* DEVICE UNDER TEST
xsh vin vhold sample vdd vss varlin_sample_hold

* COMPARATOR LOAD
* The comparator bank of the core, with its strobes held low, so that its five
* sampling nodes track vhold throughout and their switches leak into it. The
* strobes' own disturbance is the kickback bench's. The references sit at mid
* range, and the wire is the core's estimate from the sample-and-hold to the bank.
vtaps taps vss {vmid}
vidle idle vss 0
xbank vhold taps taps taps taps taps idle idle idle c1 c5 f1 f2 f3 vdd vss varlin_comparator_bank
cwire_vhold vhold vss 30f

.control
save v(vhold) v(bridge)
tran 0.1n 3u 0 1n

* TRACKING
* Time to 63.2 % of each input step, with the levels read from the source.
meas tran level_low find v(bridge) at=1000n
meas tran level_high find v(bridge) at=2000n
meas tran level_mid find v(bridge) at=3000n
let target_up = level_low + 0.632*(level_high - level_low)
let target_down = level_high + 0.632*(level_mid - level_high)
meas tran up_at when v(vhold)=$&target_up rise=1 td=1000n
meas tran down_at when v(vhold)=$&target_down fall=1 td=2000n
let tau_up_ns = (up_at - 1002.05e-9)*1e9
let tau_down_ns = (down_at - 2002.05e-9)*1e9

* PEDESTAL
* From 2 ns before the end of track to 10 ns after it.
meas tran before_low find v(vhold) at=123n
meas tran after_low find v(vhold) at=135n
meas tran before_high find v(vhold) at=1123n
meas tran after_high find v(vhold) at=1135n
meas tran before_mid find v(vhold) at=2123n
meas tran after_mid find v(vhold) at=2135n
let pedestal_low_mv = (after_low - before_low)*1e3
let pedestal_mid_mv = (after_mid - before_mid)*1e3
let pedestal_high_mv = (after_high - before_high)*1e3

* DROOP
* Over the rest of the 14 hold cycles, up to the next track.
meas tran end_low find v(vhold) at=995n
meas tran end_high find v(vhold) at=1995n
meas tran end_mid find v(vhold) at=2995n
let droop_low_mv = (after_low - end_low)*1e3
let droop_mid_mv = (after_mid - end_mid)*1e3
let droop_high_mv = (after_high - end_high)*1e3

* FIGURES
* Worst cases are formed as (a + b + |a - b|)/2, so that a failed measure leaves no figure.
let tau_ns = (tau_up_ns + tau_down_ns + abs(tau_up_ns - tau_down_ns))/2
let pedestal_ends_mv = (abs(pedestal_low_mv) + abs(pedestal_high_mv) + abs(abs(pedestal_low_mv) - abs(pedestal_high_mv)))/2
let pedestal_mv = (pedestal_ends_mv + abs(pedestal_mid_mv) + abs(pedestal_ends_mv - abs(pedestal_mid_mv)))/2
let droop_ends_mv = (abs(droop_low_mv) + abs(droop_high_mv) + abs(abs(droop_low_mv) - abs(droop_high_mv)))/2
let droop_mv = (droop_ends_mv + abs(droop_mid_mv) + abs(droop_ends_mv - abs(droop_mid_mv)))/2
print tau_up_ns tau_down_ns pedestal_low_mv pedestal_mid_mv pedestal_high_mv droop_low_mv droop_mid_mv droop_high_mv
print tau_ns pedestal_mv droop_mv
.endc
.end
