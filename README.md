# VARLIN

VARLIN is a 6-bit piecewise-linear ADC hard macro on IHP SG13G2 at 1.2 V for a
laser-temperature loop. It converts the output of a thermistor half-bridge
(0.07 to 0.40 V, fed from the 0.5 V reference) into a code that is linear in
temperature over 0 to 80 C, with T = (code + 0.5) x 1.25 C. It converts at
1 MS/s from a 16 MHz clock and wakes from power-down to a valid code in 19
cycles.

The converter follows the two-stage architecture of "A Compact Design of a
Two-stage Piecewise Linear ADC Used for Sensor Linearity Improvement"
(Jovanović and Denić, Measurement Science Review, 2025, section 2). Nine break
voltages at 0, 10 .. 80 C cut the bridge curve into eight segments. Comparator
C1 picks the half against the 40 C break, a 2-bit flash of three comparators
picks the segment, C5 splits the segment at its midpoint and the same flash
picks one of four sub-segments. Five comparators do the work of fourteen.

```
 vin ──[S/H]── vhold ───────────────┬─────────────┬─────────────┐
                                    C1           C5        flash F1..F3
 vref ─[break ladder t0..t8]── t4 ──┘   S4 ──────┘   r1..r3 ──┘
          │ ground switch        t0..t8 ──[segment mux]── VL, VU ──[sub ladder S1..S7]
          │                      t1..t3, t5..t7, S1..S3, S5..S7 ──[flash ref mux]── r1..r3
 clk, pd, rst_n ──[control: sequence, counting, selects, code register, power-down]── code[5:0], valid
```

## Results

Every figure below comes from one `.ci/run` in a clean clone of commit 224e716
on 25 December 2026. In signoff/varlin.toml the comparator bank is extracted
from its drawn layout (capacitance only) and every other analog block is its
schematic: kit transistors, resistors and capacitors, with the wire estimates
of the macro's floorplan between the blocks (break taps, fine taps, selects).
The control runs in co-simulation in the conversion, step, sleep_step,
latency, codes and kickback benches. In the wake, pd, current and header
benches it is the routed netlist of the control blocks from the stock OpenROAD
flow, with their fill and each net's capacitance from the flow's SPEF, on the
kit's stdcell transistors behind the hand-written power switch. The datasheet,
doc/datasheet.md, gives the same figures with their conditions.

| Row | Limit | Result | Worst at | Status | Source |
|---|---|---|---|---|---|
| convert_typical, 17 temperatures at typical, first conversion after reset | at most 2 C | 0.625 C | every temperature | met | extracted bank |
| temperature_error, 17 temperatures, every corner | at most 2 C | 0.625 C | every run | met | extracted bank |
| step_error, 1 mV on the unsafe side of the seven inner breaks, s4 of segment 7 and s3, s5, s6 and s7 of segment 3, after the far end | 0 LSB | 0 LSB | every run | met | extracted bank |
| reference_settling, each sampled reference at its strobe against its settled tap | at most 0.5 mV | 0.356 mV | slow, 1 mV above s7 of segment 3 | met | extracted bank |
| sleep_step_error, first code after a sleep, 1 mV on the unsafe side of each inner break | 0 LSB | 0 LSB | every run | met | extracted bank |
| latency, end of sample to code | at most 1000 ns | 875.1 ns | slow | met | extracted bank |
| wake, pd release to the first valid code, runt and clk-low releases | at most 2000 ns | 1156.0 ns | slow, clk low | met | extracted bank, routed control |
| offset_sigma, 30 samples at vcm 0.07 and 0.40 V, tt, slow and fast | at most 3 mV | 2.24 mV | fast, 0.07 V | met | extracted bank |
| pd_current, clock running, code 63 held, worse of the outputs left to the clamp and held near mid-rail | at most 1 uA | 0.924 uA | fast | met | extracted bank, routed control |
| supply_current, 1 MS/s | at most 50 uA | 43.8 uA | tt | met | extracted bank, routed control |
| model_agreement, 17 temperatures | at most 1 LSB | 0 LSB | tt | met | model against the extracted bank |
| duty_cycled_current, 1 kS/s (stretch) | at most 1 uA | 0.088 uA | tt | met | model |
| missing_codes, 30 mismatch samples (stretch) | none | 3 | 6 of 30 samples lose codes | missed, gates nothing | model |
| logic_bench | no failure | 0 | | met | control RTL around the model |
| logic_reset | no unknown output | 0 | | met | control RTL |
| flow_routing | no violation | 0 | | met | stock OpenROAD flow |
| flow_setup, both blocks and the paths between them, slow and fast Liberty, 5 % derate | at least 0 ns | 2.4735 ns | | met | stock OpenROAD flow, joined timing |
| flow_hold, the same | at least 0 ns | 0.0701 ns | | met | stock OpenROAD flow, joined timing |
| unisolated_inputs, always-on cells reading the switched rail | 0 | 0 | | met | routed always-on block |
| sub_ladder_load | at most 0.1 C | 0.0703 C | fast | met | schematic |
| segment_codes, codes 56 to 63 from their centres | 0 LSB | 0 LSB | tt | met | extracted bank |
| kickback, on vhold, S4 and r1..r3 at each strobe, 0 and 80 C | at most 0.5 mV | 3.26 mV | fast, 0 C | missed, pending | extracted bank |
| hold_residual, vhold from the hold edge to the fine strobe | at most 0.5 mV | 0.453 mV | fast, 80 C | met | extracted bank |
| systematic_offset, worst of the five at nominal | at most 0.5 mV | 0.125 mV | | met | extracted bank |
| rail_lead, switched rail up before awake rises, runt and clk-low releases | at least 0 ns | 12.0 ns | slow, runt | met | routed control |
| header_droop, switched rail under the sequencer's clock edges | at most 30 mV | 26.5 mV | slow | met | routed sequencer |
| hold_tau | at most 16 ns | 12.6 ns | slow | met | extracted bank as load |
| hold_pedestal | at most 0.5 mV | 0.293 mV | slow | met | extracted bank as load |
| hold_droop | at most 0.2 mV | 0.161 mV | slow | met | extracted bank as load |

The same run's signoff/varlin_bank.toml, on the drawn bank alone, ends SIGNOFF
PASS: zero DRC errors, an LVS match, extraction, an area of 11430 um2, the
planted layout fault caught by LVS, and a decision time at slow with 1 mV of
overdrive at 0.40 V of 9.41 ns against 10 ns, with each input behind its built
source impedance (the bank's own row, extracted). `make layout-rules` found no
marker of our own LU.b and wide-metal rules. The planted faults are caught: in
signoff/varlin.toml the sub ladder given its unit resistance as its total (row
sub_ladder_load), two crossed segment selects in the multiplexer, which the
model's parameters do not see (row model_agreement), the code register loaded
without done (row logic_bench) and the segment taken straight from the switched
rail in the always-on block (row unisolated_inputs), and in
signoff/varlin_bank.toml two swapped flash references (LVS).

The kickback row is missed and stays on the pending list with its figure, its
split and the recorded attempts in the design notes. The stretch row
missing_codes reads 3 in the worst of 30 mismatch samples: with an
offset sigma of about 2 mV against an LSB of 3.5 to 4.5 mV near the ends of
the range, a few samples lose codes. The verdict of signoff/varlin.toml is
SIGNOFF OPEN.

The run took 177.1 CPU-minutes and 2796 s of wall time on 8 cores. That is
within the 3 CPU-hours that CI is allowed, so that a 2-core machine finishes
in time, but over the aim of 150 CPU-minutes. The design notes give each
bench's share, each cut with the figures it moved, and what was tried.

## Use

Two commands cover the usual work:

| Command | What it does |
|---|---|
| `make sim` | builds the control and converts one temperature (TSENSE=25 by default) at typical |
| `make test` | builds everything from source (ladders, co-simulation library, both control blocks through the stock OpenROAD flow, the model, the bank's GDS), runs the Python tests and our own layout rules, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make flow` | takes varlin_control and varlin_sequencer through the stock flow in build/flow/ and writes their routed netlists as SPICE |
| `make layout` | writes the comparator bank's GDS to build/layout/ |
| `make crossings` | runs the shortest bench of each block, the conversion, the step, the first conversion after a sleep and the latency at four crossings of the specification's ranges, outside CI |
| `make plots` | redraws the layout picture, the transfer and error curves and the wake-up diagram in doc/plots/ from the runs of the last `make test` |

`make test` needs `signoff`, the project's sign-off tool, on the PATH. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is on the pending list in signoff/pending. The other tools
are ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Verilator, Yosys with
read_slang, OpenROAD-flow-scripts under FLOW_HOME with its ihp-sg13g2 platform,
Icarus Verilog, KLayout, Magic and Netgen (which signoff runs for the bank's
DRC, extraction and LVS), Python 3.11 and pytest.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |
| vref | input | 0.5 V reference, top of the break ladder |
| vin | input | bridge output, 0.07 to 0.40 V |
| clk | input | 16 MHz, free-running |
| rst_n | input | reset, active low, asserted asynchronously and released through a synchronizer |
| pd | input | power-down, active high, asynchronous to clk |
| code[5:0] | output | result of the last completed conversion, held in power-down |
| valid | output | high for one clk cycle when code is loaded |

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: varlin_sample_hold, varlin_break_ladder and varlin_sub_ladder (generated by scripts/ladder.py), varlin_mux_tree, varlin_comparator and varlin_comparator_bank, varlin_power_switch, the core and the two tops |
| layout/ | varlin_comparator_bank.py, the KLayout script that draws the bank from the kit's PCells, our own LU.b and wide-metal rules in rules/, the plot script and the make rules |
| rtl/ | the control in SystemVerilog (varlin_control, always on, and varlin_sequencer, switched, joined by varlin_logic), its co-simulation wrapper and the make rules of the co-simulation library |
| flow/ | flow.py, which runs the stock OpenROAD flow on each control block and reports its figures, the blocks' settings and constraints, and the make rules |
| model/ | the real-number model (varlin_bridge, varlin_analog, varlin_model and its testbench), the model bench model_bench.py with its decks, and the transfer plots |
| benches/ | one ngspice deck a bench |
| scripts/ | ladder.py and its parameters, gates_to_spice.py, plot_wake.py, and crossings.toml, the configuration of the crossing runs |
| signoff/ | varlin.toml (the whole circuit), varlin_bank.toml (the drawn bank alone), the locked limits and the pending list |
| tests/ | pytest tests, the control's Icarus testbench and reset test in logic/, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet.md, design_review.rst, notes.md and plots/ |
