VARLIN power switch under the routed sequencer's clock edges
.include spice/varlin_power_switch.spice
.include build/flow/varlin_sequencer.spice
* The routed netlist includes the kit's stdcells, which the control gates below use too.

* SUPPLIES
* The meters split the header's own current from the sequencer's, which the
* decoupling on the rail supplies at each clock edge.
vsupply vdd 0 {vdd}
vheader_meter vdd header_vdd 0
vload_meter vdd_seq sequencer_vdd 0

* CONTROL
* The always-on block's gates as the kit's cells: the clock stop, the header's gate
* driver and a register output for awake. run stands for rst_n and not pd. It rises
* at 40 ns with clk high, so the clock stop passes a runt edge as in the macro, and
* falls at 1200 ns. awake rises 4 ns after the clock edge that follows the release,
* clear of the recovery window of the sequencer's flops.
vclock clock_source 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
rclock clock_source clk 100
vrun run_source 0 pwl(0 0 40n 0 40.2n {vdd} 1200n {vdd} 1200.2n 0)
rrun run_source run 1k
vawake awake_source 0 pwl(0 0 98n 0 98.2n {vdd} 1200n {vdd} 1200.2n 0)
rawake awake_source awake_in 1k
xclock_stop clk_run clk run vdd 0 sg13g2_and2_1
xsleep sleep run vdd 0 sg13g2_inv_1
xawake awake awake_in vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xheader header_vdd vdd_seq sleep 0 varlin_power_switch

* LOAD
* The routed sequencer through one conversion of 16 cycles from the edge at 156 ns,
* and the edge at 1156 ns that ends it, where the rail drooped most at every corner.
* Its decisions are those of code 63 (c1, c5 and the flash all high).
xsequencer clk_run awake c1 c5 f1 f2 f3 sample ladder_en strobe_c1 strobe_c5 strobe_f
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4 valid load
+ sequencer_vdd 0 varlin_sequencer
rc1 vdd c1 1k
rc5 vdd c5 1k
rf1 vdd f1 1k
rf2 vdd f2 1k
rf3 vdd f3 1k

* WIRES AND ISOLATION INPUTS
* The macro's wire estimates between the blocks, and about 3 fF for the input of each
* isolation AND in the always-on block.
cw_clk_run clk_run 0 20f
cw_awake awake 0 10f
cw_sleep sleep 0 20f
cl_sample sample 0 13f
cl_ladder_en ladder_en 0 13f
cl_strobe_c1 strobe_c1 0 13f
cl_strobe_c5 strobe_c5 0 13f
cl_strobe_f strobe_f 0 13f
cl_seg0 seg0 0 13f
cl_seg1 seg1 0 13f
cl_seg2 seg2 0 13f
cl_seg3 seg3 0 13f
cl_seg4 seg4 0 13f
cl_seg5 seg5 0 13f
cl_seg6 seg6 0 13f
cl_seg7 seg7 0 13f
cl_fsel0 fsel0 0 13f
cl_fsel1 fsel1 0 13f
cl_fsel2 fsel2 0 13f
cl_fsel3 fsel3 0 13f
cl_fsel4 fsel4 0 13f
cl_valid valid 0 13f
cl_load load 0 13f

* As the header closes, the fast run stopped on a time step too small on vdd_seq at
* ngspice's default tolerance, and the slow run at the project's 1e-4 with a 1 ns
* maximum step. Both ran with 1e-4 and 0.25 ns.
.options rshunt=1e11
.tran 0.1n 1350n 0 0.25n
.save v(vdd) v(vdd_seq) v(sleep) v(awake) i(vheader_meter) i(vload_meter)

.control
run
let half = 0.5*v(vdd)[0]
let rail_level = 0.95*v(vdd)[0]

* EDGES
* A failed measure keeps its old value, so each time starts negative.
let sleep_fall = -1
let awake_rise = -1
let sleep_rise = -1
let rail_up = -1
meas tran sleep_fall when v(sleep)=$&half fall=1
meas tran awake_rise when v(awake)=$&half rise=1
meas tran sleep_rise when v(sleep)=$&half rise=1 td=$&awake_rise
let found = (sleep_fall gt 0) and (awake_rise gt sleep_fall) and (sleep_rise gt awake_rise)
if found
  meas tran rail_up when v(vdd_seq)=$&rail_level rise=1 td=$&sleep_fall
end
let found = found and (rail_up gt sleep_fall) and (rail_up lt awake_rise)

* FIGURES
if found
  let rail_up_ns = 1e9*(rail_up - sleep_fall)

  * Droop and peaks while the sequencer is clocked, the rail's inrush from sleep falling
  * to awake, the clamp's hold before the release, and its pull-down to 5 % of vdd
  * after sleep rises again. The header's leakage is read at the operating point,
  * because averages over windows of power-down shorter than a clock period, with
  * the clock running, read 349 nA at fast against 78 nA there.
  meas tran rail_low min v(vdd_seq) from=$&awake_rise to=$&sleep_rise
  meas tran header_peak max i(vheader_meter) from=$&awake_rise to=$&sleep_rise
  meas tran load_peak max i(vload_meter) from=$&awake_rise to=$&sleep_rise
  meas tran inrush max i(vheader_meter) from=$&sleep_fall to=$&awake_rise
  meas tran rail_asleep max v(vdd_seq) from=0 to=$&sleep_fall
  let off_current = i(vheader_meter)[0]
  let rail_down = 0.05*v(vdd)[0]
  let rail_fall = -1
  meas tran rail_fall when v(vdd_seq)=$&rail_down fall=1 td=$&sleep_rise

  let droop_mv = 1e3*(v(vdd)[0] - rail_low)
  let header_peak_ma = 1e3*header_peak
  let load_peak_ma = 1e3*load_peak
  let inrush_ma = 1e3*inrush
  let off_na = 1e9*off_current
  let rail_asleep_mv = 1e3*rail_asleep
  let clamp_ns = 1e9*(rail_fall - sleep_rise)
  echo "rail_up_ns = $&rail_up_ns"
  echo "droop_mv = $&droop_mv"
  echo "header_peak_ma = $&header_peak_ma"
  echo "load_peak_ma = $&load_peak_ma"
  echo "inrush_ma = $&inrush_ma"
  echo "off_na = $&off_na"
  echo "rail_asleep_mv = $&rail_asleep_mv"
  if rail_fall gt sleep_rise
    echo "clamp_ns = $&clamp_ns"
  else
    echo "the rail did not fall to 5 % of vdd after sleep rose: no clamp_ns"
  end
else
  echo "sleep, awake or the rail missed an edge: no figure"
end
.endc
.end
