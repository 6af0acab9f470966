# VARLIN datasheet

VARLIN is a 6-bit analog-to-digital converter hard macro for IHP SG13G2 at
1.2 V. It converts the output of a thermistor half-bridge directly into a code
that is linear in temperature from 0 to 80 C, at 1.25 C per LSB, so that the
reading is T = (code + 0.5) x 1.25 C. It converts at 1 MS/s from a 16 MHz clock
and wakes from power-down to a valid code in 19 clock cycles.

The converter is a two-stage piecewise-linear ADC after "A Compact Design of a
Two-stage Piecewise Linear ADC Used for Sensor Linearity Improvement"
(Jovanović and Denić, Measurement Science Review, 2025). Nine break voltages,
the bridge outputs at 0, 10 .. 80 C, cut the bridge curve into eight segments.
Comparator C1 picks the half against the 40 C break, a 2-bit flash of three
comparators picks the segment, C5 splits the segment at its midpoint, and the
same flash resolves one of four uniform sub-segments. The conversion is
ratiometric to the reference that feeds the bridge.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |
| vref | input | 0.5 V reference, which also feeds the bridge |
| vin | input | bridge output, 0.07 to 0.40 V |
| clk | input | 16 MHz, free-running |
| rst_n | input | reset, active low, asserted asynchronously and released through a synchronizer |
| pd | input | power-down, active high, asynchronous to clk |
| code[5:0] | output | result of the last completed conversion, held in power-down |
| valid | output | high for one clk cycle when a new code is loaded |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -20 | 27 | 95 | C |
| vref | | 0.5 | | V |
| clk frequency | | 16 | | MHz |
| Bridge | thermistor R25 = 10 kOhm, B = 3950 K, over 5.3 kOhm from vref | | | |
| vin | 0.07 | | 0.40 | V |

The corners of every figure below are typical (tt, 1.2 V, 27 C), slow (ss
transistors, worst-case passives, 1.08 V, -20 C) and fast (ff transistors,
best-case passives, 1.32 V, 95 C). The thermistor's own temperature is a
separate bench input and spans 0 to 80 C at each corner.

## Electrical characteristics

Every figure comes from `.ci/run` in a clean clone of commit 224e716, unless
a row names another run. Transistor figures are simulated in ngspice with the
kit's models. "Extracted" means the comparator bank is extracted from its drawn
layout (capacitance only), with every other analog block as its schematic and
the wire estimates of the macro's floorplan between the blocks. "Routed" means the control's two blocks are their routed
netlists from the stock OpenROAD flow, with their fill and each net's
capacitance from the flow's SPEF, on the kit's stdcell transistors, behind the
hand-written power switch. The transfer, error and wake-up plots were drawn
by `make plots` from the model and wake runs of the clean-clone run of commit
09f039f, before the flash references were parked and C5 moved to cycle 10.
The model's transfer does not depend on either, and the wake times of that
run lie within 0.1 ns of this one's.

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| Resolution | | 6 bits, 1.25 C per LSB | | |
| Temperature error, 17 temperatures from 0 to 80 C | every corner | 0.625 C | at most 2 C | extracted, control in co-simulation |
| Code 1 mV on the unsafe side of each inner break, of s4 of segment 7 and of s3, s5, s6 and s7 of segment 3, after the far end of the range | every corner | the converter's own code at all 12 points | exact | extracted, control in co-simulation |
| Sampled reference at its strobe behind its settled tap, largest of the five comparators | every corner, the same 12 points | 0.356 mV (slow) | at most 0.5 mV | extracted, control in co-simulation |
| First code after a sleep, 1 mV on the unsafe side of each inner break | every corner | the converter's own code at all seven breaks | exact | extracted, control in co-simulation |
| Latency, end of sample to code | slow | 875.1 ns | at most 1000 ns | extracted, control in co-simulation |
| Wake, pd release to the first valid code, worse of two release phases | tt / slow / fast | 1155.3 / 1156.0 / 1155.0 ns | at most 2000 ns | extracted, routed |
| Switched rail up before the synchronizer releases, less of two release phases | tt / slow / fast | 19.1 / 12.0 / 23.4 ns | at least 0 ns | extracted, routed |
| Comparator offset sigma, 30 samples at 0.07 and 0.40 V | worst of tt, slow, fast | 2.24 mV | at most 3 mV | extracted, mismatch |
| Comparator offset, worst of the five after either decision, 250 uV resolution | nominal, every corner | 0.125 mV | at most 0.5 mV | extracted |
| Decision time, 1 mV overdrive at 0.40 V | slow | 9.41 ns | at most 10 ns | extracted bank alone |
| Supply plus reference current at 1 MS/s | tt | 43.8 uA | at most 50 uA | extracted, routed |
| Power-down current, clock running, worse of two states of the switched outputs | fast | 0.924 uA | at most 1 uA | extracted, routed |
| Average current at 1 kS/s, duty-cycled | tt | 0.088 uA | at most 1 uA (stretch) | model |
| Missing codes, 1024-point ramp, 30 mismatch samples | tt | 3 in the worst sample, codes lost in 6 of 30 | none (stretch, missed) | model |
| INL / DNL against the piecewise-linear converter, 1024-point ramp | tt, nominal | 0.101 / 0.094 LSB | | model |
| INL / DNL, worst of 30 mismatch samples, offsets to 0.5 mV | tt | 1.11 / 1.44 LSB | | model |
| Model against transistors, 17 temperatures | tt | 0 LSB | at most 1 LSB | model and extracted |
| Hold tracking time constant | slow | 12.6 ns | at most 16 ns | schematic, extracted bank as load |
| Hold pedestal / droop | worst corner | 0.293 / 0.161 mV | at most 0.5 / 0.2 mV | schematic, extracted bank as load |
| Switched rail droop under the sequencer's clock edges | slow | 26.5 mV | at most 30 mV | routed sequencer, header |
| Kickback on vhold, S4 and r1..r3, 0 and 80 C | fast, 0 C | 3.26 mV | at most 0.5 mV | extracted (missed) |

The model's INL and DNL are its code edges against those of the ideal
piecewise-linear converter, so the nominal figures are the ramp's step of
about 0.1 LSB. The step rows sit 1 mV, about 0.2 to 0.3 LSB, from a break,
where a reference that has not settled shows as a code one off.

The kickback row is the project's own and is not met. Its largest kick lands on
a flash reference just after that reference's own comparator has sampled it,
and decays long before the reference is sampled again, so the temperature
error holds with it. The design notes give its split and the attempts.

## Conversion timing

The control counts 16 clock cycles a conversion. The code and valid appear at
the edge after the fine strobe, 14 cycles (875 ns) after the sample ends.

| Cycles | Step |
|---|---|
| 0 to 1 | vin tracked onto the hold capacitor |
| 2 | C1 strobes against the 40 C break, in the second half of the cycle |
| 3 to 4 | flash references to t1..t3 or t5..t7 |
| 5 | coarse flash strobe, segment k = 4 C1 + flash count |
| 6 to 9 | segment ends VL = tk and VU = tk+1 on the sub ladder, flash references parked on VL (r1, r2) and VU (r3) |
| 10 | C5 strobes against the segment midpoint S4 |
| 11 to 14 | flash references to S1..S3, or to S5..S7 if C5 is high |
| 15 | fine flash strobe |
| next 0 | code = 8k + 4 C5 + flash count, valid high for one cycle |

While pd is low the macro converts continuously at 1 MS/s. valid is raised
only for a conversion that ran to its fine strobe, so a code never outlives the
conversion that made it.

## Power-down and wake-up

pd stops clk at the macro input and clears every control register at once
except the code register, which keeps the last code. The sequencer's rail
vdd_seq is switched off by the header and clamped to ground. When pd falls,
the header closes at once and the rail comes up while the release passes a
two-flop synchronizer. The first valid code follows 19 clock cycles after
pd falls, or 18 when pd falls with clk high and the runt edge counts as the
synchronizer's first.

![Wake from power-down](plots/varlin_wake.png)

The wake bench releases pd twice at every corner: 0.6 ns before a clk fall,
where the clock stop passes a runt first edge that still clocks the
synchronizer, and 2 ns after one, with clk low. At slow the runt clocks the
synchronizer when pd falls 0.40 ns or more before the clk fall, and not at
0.35 ns, where the release counts as one with clk low. The diagram shows the
release with clk low. A third release, 10 ns early in clk high, was dropped
from the bench because at every corner its wake time lay 50.5 ns under the
clk-low release's and its rail lead about 9 ns over the runt's (1104.8,
1105.5 and 1104.5 ns, 28.2, 21.1 and 32.7 ns at tt, slow and fast, wake bench
of commit 90370ab).

| Corner | pd release to first valid code: runt, clk low | Rail up before awake: runt, clk low |
|---|---|---|
| tt | 1095.4, 1155.3 ns | 19.1, 79.1 ns |
| slow | 1096.1, 1156.0 ns | 12.0, 72.3 ns |
| fast | 1095.1, 1155.0 ns | 23.4, 83.3 ns |

The first valid code comes 18 clock periods after pd falls with clk high and
19 with clk low, within 19 periods (1.19 us) in either phase. The runt release
leaves the switched rail the least time before awake. For duty-cycled use the
loop lowers pd, takes code at the first valid and raises pd again.

## Transfer curve

![Code against temperature](plots/model_transfer.png)

![Temperature error](plots/model_error.png)

The 17 test temperatures lie on code boundaries, so a code within one LSB of
ideal reads an error of 0.625 C.

## Current

| Condition | Value | Source |
|---|---|---|
| 1 MS/s, tt, vdd and vref together | 43.8 uA | extracted, routed |
| 1 kS/s duty-cycled, tt | 0.088 uA | model, with parameters from block simulations at tt |
| Power-down, fast (ff, 1.32 V, 95 C), clk running, code 63 held | 0.924 uA | extracted, routed |

The break ladder draws about 20 uA from vref while the macro converts, and
its ground switch opens in power-down. The power-down figure is taken with the
code register holding 63, whose flops leak most, and is the worse of two
states of the switched domain's outputs once its rail is clamped: left to the
clamp (0.918 uA) and pulled toward vdd/2 through 10 kOhm, where the
isolation gates show any crowbar current (0.924 uA).

## Digital timing

The control's pin timing comes from one OpenSTA session of both routed blocks
joined as in the macro, each with its own SPEF, at the kit's slow and fast
Liberty with a 5 % derate (flow bench, same run).

| Path | Min | Max | Unit |
|---|---|---|---|
| clk to code[5:0] | 0.397 | 1.092 | ns |
| clk to valid | 0.537 | 1.750 | ns |
| pd to the header gate sleep | 0.159 | 0.555 | ns |
| pd to the reset pins of the registers | 0.055 | 2.508 | ns |

rst_n is released through the synchronizer. Against an input delay of 12.5 ns
its recovery slack is 49.9 ns, and against 1.0 ns its removal slack is
0.455 ns. The worst setup slack of the control is 2.4735 ns and the worst hold
slack 0.0701 ns, inside the always-on block's synchronizer.

## Layout

![Comparator bank](plots/varlin_comparator_bank.png)

| Block | Area | Source |
|---|---|---|
| varlin_comparator_bank, drawn with KLayout from the kit's PCells | 11430 um2 | DRC clean, LVS match |
| varlin_control, always-on | 9668 um2 die, 57 cells and 243 fill cells | stock OpenROAD flow, 20 % utilization |
| varlin_sequencer, switched | 11254 um2 die, 126 cells and 254 fill cells | stock OpenROAD flow, 40 % utilization |

Only the comparator bank and the two control blocks are drawn. The
sample-and-hold, the ladders, the multiplexers, the power switch and the
macro's top level are schematics, so their areas are not given. The power
switch's 22.5 pF of cap_cmim needs about 15000 um2 of MIM at 1.5 fF/um2. MIM
lies between Metal5 and TopMetal1, where the control blocks' routing and power
straps run, so its place in the macro is not settled.

## Departures from the specification

- The multiplexer's switches are NMOS alone, not transmission gates. Its
  inputs never exceed 0.41 V, where a PMOS switch has no gate drive at slow
  and only leaks at fast.
- The flash outputs are counted rather than priority-encoded, so a bubble
  costs one LSB at most.
- The break ladder's power-down switch is an NMOS at its ground end rather
  than a header. A PMOS header sourced from the 0.5 V reference would have
  0.5 V of gate drive, be barely on at slow and cold, and drop a voltage that
  is not ratiometric.
