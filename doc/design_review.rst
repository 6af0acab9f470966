Design review findings
======================

The plan was reviewed before any design work, by reading and hand arithmetic
from the kit's model cards and Liberty. A second review of the plan added the
cases S1 and S2. Two later changes to the architecture, each made after a
simulation showed its failing case, are listed as A1 and A2. A review of the
built design, from its schematics, benches and run logs, added L1 to L9, and a
review of the drawn bank, the routed control and the model added M1 to M10,
and a review of the repairs added N1 to N5.
Each finding has a failing case, a severity, the fix that went into the
design and the test or run that exercises its failing case. The findings cite
"VARLIN plan review" and its later parts by number.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The PMOS pair's kick (5 to 12 fC) lands on sub-ladder taps of 55 to
       174 kOhm and moves a fine reference by tens of millivolts against a
       3.5 mV LSB, so 80 C reads as code 60 or 61.
     - Serious
     - Every comparator samples both inputs onto matched nodes through
       identical switches that open before the latch fires and close after
       reset. The sub ladder went from 500 to 250 kOhm so that the larger
       input nodes still settle.
     - Bench kickback (row kickback, every corner, still pending with its
       figure), the conversion runs
       (rows convert_typical and temperature_error) and bench offset (row
       offset_sigma).
   * - R2
     - A free-running synchronizer and clock gate draw 0.85 to 1.4 uA at
       fast in power-down, against 1 uA in all.
     - Serious
     - pd stops clk at the macro input with one static gate, so no flop
       toggles in power-down.
     - Bench pd (row pd_current at fast), control as stdcell transistors
       with clk running.
   * - R3
     - With the clock gated after the synchronizer, a pd that arrives just
       after an edge leaves every register in its running state, the ground
       switch on (21.9 uA) and the sequence resuming mid-conversion.
     - Serious
     - pd forces every control register except code into idle
       asynchronously, and its release passes the synchronizer.
     - Bench pd, which enters power-down in the middle of a conversion.
       The logic bench is not built yet (pending).
   * - R4
     - The first valid after wake carried the code from before power-down.
     - Serious
     - code and valid load only behind a done flag that the fine strobe sets
       and reset and pd clear.
     - Bench wake: tsense moves during power-down and only the new code is
       accepted.
   * - R5
     - Offset measured at one common mode only, while the latch's share of
       the offset doubles at 0.07 V.
     - Serious
     - The offset row measures at vcm 0.07 V and 0.40 V and takes the worse
       sigma.
     - Bench offset (row offset_sigma, 30 samples at each vcm).
   * - R6
     - About 500 CPU-minutes of CI as first planned.
     - Serious
     - Offset by bisection, short conversion runs, faults aimed at the
       loading bench.
     - The wall time that CI prints, and the longest run in the notes.
   * - R7
     - An unsynchronized rst_n release can leave the sequencer in two
       states or none.
     - Minor
     - rst_n is asserted asynchronously and released through the
       synchronizer.
     - Every co-simulated bench releases rst_n between clock edges, and the
       control's self-check asserts it asynchronously. The logic bench's
       reset test is not built yet (pending).
   * - R8
     - A NAND output latch after a PMOS StrongARM holds nothing, since the
       outputs reset low.
     - Minor
     - NOR output latch.
     - Every conversion and offset run.
   * - R9
     - Current measured at the reference source includes the bridge's
       32.7 uA.
     - Minor
     - The current benches measure the macro's own vdd and vref pins.
     - Benches current and pd.
   * - R10
     - Control current under-budgeted (30 to 40 flops give 14 to 19 uA).
     - Minor
     - 16 uA budget, at most 40 flops.
     - Bench current (row supply_current).
   * - R11
     - No missing codes in 30 samples needs about 0.7 mV offset sigma.
     - Minor
     - The stretch row stays printed and unmet until a design reaches it.
     - The model's mismatch samples (not built yet, pending).
   * - R12
     - The first-code count left out the clock gate's cycle.
     - Minor
     - 19 cycles (1.19 us) from pd release to the first valid code.
     - Bench wake (row wake).
   * - S1
     - No transistor bench checks the fine taps S1 to S3 and S5 to S7, so a
       swapped fine reference (S2 with S6) leaves 16 codes missing while
       every row at the 17 temperatures passes.
     - Serious
     - A project row converts the centre voltage of each of the eight codes
       of the top segment (codes 56 to 63) on the whole circuit at typical
       and requires each exact code.
     - Bench codes (row segment_codes).
   * - S2
     - Latency and wake convert inputs far from any reference, so a fine
       reference that has not settled (S4 7 mV low at slow) still gives the
       right code.
     - Serious
     - The latency and wake benches convert the centre of code 59, 1.7 mV
       below S4, after 0 C, and the latency bench also converts the centre
       of code 4 after 80 C. Each must give exactly that code.
     - Benches latency and wake.
   * - A1
     - The control's 31 flops leak 1.38 uA at fast in power-down (pd bench,
       schematic), so the macro draws 1.66 uA against 1 uA.
     - Serious
     - The sequencer is switched off in power-down, and AND gates hold its
       outputs idle. The clock stop, the synchronizer and the code register
       stay powered. The sequencer's flops power up in an unknown state and
       are held in reset until the synchronizer lets go. The first cut put
       the sequencer behind an NMOS footer, which L1 showed cannot be built,
       so it now sits behind a PMOS header.
     - Bench pd (row pd_current), bench current (row supply_current), bench
       wake, and the logic bench, which forces the sequencer to unknown
       values in power-down.
   * - A2
     - C1 strobed at the same edge that ends track, so it could sample vhold
       during the sample-and-hold's hold transient (1.1 mV for 100 ps at tt).
     - Minor
     - C1's strobe starts at the falling clock edge of its cycle and ends at
       the next rising edge, where its result is taken. Its decision needs
       under 10 ns at slow.
     - Bench kickback (C1 window), bench latency at slow, and the control's
       self-check of the strobe's half cycle.
   * - L1
     - Every sg13g2 stdcell ties the substrate under its VSS rail, and the
       stock flow draws one power domain, so the sequencer's NMOS footer
       cannot be built and about 0.73 uA more would flow in power-down at
       fast.
     - Serious
     - The sequencer is its own block in the stock flow, with its VDD pin on
       the switched rail vdd_seq behind varlin_power_switch, a hand-written
       16 um PMOS header with 15 pF of cap_cmim on the rail (22.5 pF since M9) and an NMOS clamp
       that grounds the rail in power-down. The always-on block drives the
       header's gate, and AND gates with awake hold the sequencer's outputs.
     - Benches pd (row pd_current), current (row supply_current) and wake
       (rows wake and rail_lead, every corner) on the routed netlists of both
       blocks with their fill and the header.
   * - L2
     - The flow's decap fill cells and port buffers would add over 1 uA in
       power-down at fast, which the pd bench on the yosys netlist never
       sees.
     - Serious
     - The flow places sg13g2_fill cells only and leaves the ports
       unbuffered. The always-on block's clock tree is built of buf_1, and
       its clock stop is the kit's AND placed by hand, because the NOR with
       an inverted input that synthesis chose toggled its inverter with clk
       in power-down.
     - Bench pd on the routed netlists with their fill, and the flow bench
       (rows flow_routing, flow_setup and flow_hold).
   * - L3
     - A 30-sample sigma spreads by about 13 %, so a schematic at 2.87 mV
       would miss 3.0 mV on a fresh draw of the extracted bank about one
       time in three. Unequal wiring on a drain node would move
       temperature_error, not the sigma.
     - Serious
     - The comparator was mended to 2.33 mV or less on the schematic at
       both common modes and every corner (L7). The drain, decision and
       sampled nodes are drawn as mirrored pairs, with a named trim on inn_s
       for the input pair's common-centroid wiring. The worst of the five
       extracted comparators reads 0.156 mV or less at every corner (run of
       commit 7a5da03).
     - Row offset_sigma on the extracted bank, and row systematic_offset
       (the worst of the five comparators at nominal, bisected side by side
       in one bank, at 0.07 and 0.40 V and every corner).
   * - L4
     - No bench wakes the power-gated hardware, so a switched rail that is
       late or a corrupted first select passes every row.
     - Serious
     - The wake bench runs the routed control and the header on the kit's
       transistors at every corner. The macro leaves reset in power-down,
       the thermistor moves, pd falls with clk high, and the first valid code
       must be the new one. A project row requires the rail at 95 % of vdd
       before awake rises.
     - Bench wake (rows wake and rail_lead, tt, slow and fast).
   * - L5
     - CI summed to 2.0 CPU-hours for the schematic design alone, and the
       rest of the specification would take it past 120 minutes on a
       2-core machine.
     - Serious
     - The offset bench takes 9 bisection steps instead of 11, alters its
       sources instead of resetting, and limits its step to 0.5 ns, which
       halved its time a sample, and it bisects all five comparators in one
       run. The conversion, latency and wake transients take steps of up to
       1 ns. The conversion, codes, latency, pd and current decks and the
       model's conversion transient run at ngspice's default tolerance,
       which gave the same codes in all 51 conversion runs. The current
       bench averages one conversion, the wake bench converts once after
       release, the model's mismatch samples run no transistor conversion,
       and its currents come from the control's routed netlist alone and the
       conversions it runs anyway. signoff runs six simulations at a time.
     - The CPU time that CI prints beside its wall time: 156.5 CPU-minutes
       in the clean-clone run of commit d4dac88, against 3 CPU-hours. The
       run of commit 0148ba1 with eight at a time and without the last cuts
       took 188 CPU-minutes.
   * - L6
     - The kickback windows end before the input switches close again, so a
       dump onto vhold at reset would not show, and droop is measured with
       the strobes low.
     - Moderate
     - A project row holds the change of vhold from 1 ns after the hold
       edge to 0.5 ns before the fine strobe, strobes running, to 0.5 mV.
     - Bench kickback (row hold_residual, every corner, at 0 and 80 C).
   * - L7
     - Mismatch was drawn at typical only, and the built schematic read
       3.97 mV at fast and 0.07 V against 3.0 mV.
     - Serious
     - The locked row draws its samples at every corner. At 0.07 V and fast
       the pair left saturation before the cross pairs regenerated. A wider
       and longer pair (36/0.5 um) and shorter cross PMOS, with ng as drawn,
       brought the worst schematic figure to 2.33 mV, with the tail widened
       to 6 um for the drawn bank's decision time at slow.
     - Row offset_sigma at tt, slow and fast, at 0.07 and 0.40 V, on the
       extracted bank (2.32 mV at fast and 0.07 V in the run of commit
       7a5da03).
   * - L8
     - Minimum-width devices on vhold and on the taps are drawn with about
       twice the diffusion that the model assumes, which doubles their
       junction leakage, so droop was unproven for layout.
     - Minor
     - The comparator's sampling switches and dummies carry their drawn
       junction areas and perimeters in the schematic, and the extracted
       bank carries its own. The sample-and-hold has no device under 0.3 um.
     - Bench sample_hold (row hold_droop) with the extracted bank as load
       (0.161 mV at slow in the run of commit 7a5da03).
   * - L9
     - The pd bench enters power-down at the C5 strobe, not in fine settling
       as its comment said, and both pd edges fall with clk low.
     - Minor
     - pd now rises with clk high in cycle 13, the second of the three
       cycles in which the fine references settle, and the bench's comment
       says so. The wake bench releases pd with clk high.
     - Benches pd and wake on the routed control.
   * - M1
     - At slow, a conversion 2.6 mV below the 60 C break made after a
       conversion at 0 C read one code high. The coarse flash references
       had one cycle to step by up to 0.3 V onto three 100 fF sampled
       nodes, and F2's and F3's were still 4.2 and 5.2 mV low at the
       coarse strobe.
     - Serious
     - The coarse references are selected in cycle 3 and the coarse flash
       strobes in cycle 5, so they settle for two cycles. The segment ends
       settle for five cycles instead of six. The sampled reference nodes
       are then within 0.17 mV of their settled value at slow.
     - Bench step (row step_error, every corner): 1 mV on the unsafe side
       of each inner break after the far end of the range, against the
       piecewise-linear converter's own code. The old sequence read one
       code off at six of the seven breaks at slow. The same points run at
       the four crossings of make crossings.
   * - M2
     - The pd, current and wake benches ran the routed control without its
       wires, 0.27 pF in the always-on block and 0.48 pF in the sequencer,
       and no timing run joined the two blocks, whose paths between them
       held only on SDC budgets. With the wires, supply_current read
       47.4 uA at tt against 50 uA, a margin of 5 %.
     - Serious
     - Each net of the routed netlists carries its capacitance from the
       flow's SPEF. The flow bench times both routed blocks joined as in
       the macro, each with its own SPEF, at slow and fast, and flow_setup
       and flow_hold take the worst of the blocks and of the joined paths.
       The sequencer's selects and ladder_en run behind the kit's clock
       gate, and its hold budgets on the outputs that the joined timing
       checks are gone, which took its hold-delay cells from 43 to 10.
     - Benches pd, current and wake on the netlists with their wires, and
       bench flow (rows flow_setup and flow_hold with the joined paths).
       supply_current read 43.6 uA at tt in the clean-clone run of commit
       09f039f.
   * - M3
     - yosys folded the isolation AND of the code register's data path into
       its enable, so three NORs and a mux of the always-on block read
       gated_seg and gated_fsel3 from the switched rail. Pulled toward
       mid-rail once the rail is clamped, they sat at 0.12 V and the pd
       bench read 1.178 uA at fast.
     - Serious
     - The 19 isolation ANDs are the kit's sg13g2_and2_1, placed by hand as
       the clock stop is, and no other always-on cell reads a gated net.
     - Bench flow (row unisolated_inputs, with the planted fault
       control_segment_from_switched_rail, which gives 3), and bench pd,
       which holds every gated net near mid-rail through 10 kOhm once the
       rail is clamped (0.904 uA at fast in the clean-clone run of commit
       09f039f).
   * - M4
     - Wake and rail_lead came from one release phase, 21 ns into clk
       high. Released 0.3 ns before the clk fall at slow, the runt did not
       clock the synchronizer, and released with clk low the first valid
       comes a cycle later.
     - Serious
     - At slow the runt still clocks the synchronizer with pd released
       0.40 ns before the fall and not at 0.35 ns. The wake bench releases
       pd 10 ns before a fall, 0.6 ns before one and 2 ns after one, every
       corner. wake is the largest of the three and rail_lead the
       smallest.
     - Bench wake (rows wake and rail_lead, every corner). The clk-low
       release gives the largest wake and the runt release the smallest
       rail lead.
   * - M5
     - The model's hold tau, pedestal, droop and decision time kept the
       values written in the model, while the rest of its parameters came
       from block simulations.
     - Moderate
     - The model bench runs the sample_hold and decision decks at the
       corner it runs and passes their figures to the model. Mismatch
       samples keep the built-in values for these four, because they shift
       every code edge alike.
     - Bench model (rows model_agreement, duty_cycled_current and
       missing_codes), whose nominal run prints the four figures it used.
   * - M6
     - The offset and decision benches drove t4 from 3 kOhm and r1..r3
       from 170 kOhm, against about 6.25 kOhm and at most 62.5 kOhm plus
       the mux as built, and every latch started low, so hysteresis was
       never measured.
     - Moderate
     - Both benches drive each input from its built source impedance (t4
       6.25 kOhm, s4 66 kOhm, r1..r3 the highest fine taps through a mux
       NMOS). The offset bench finds each threshold with the latch holding
       a low and a high decision and takes the worse.
     - Benches offset (rows offset_sigma and systematic_offset) and
       decision (row decision_time). No hysteresis showed at nominal at
       the 125 uV resolution at any corner or crossing.
   * - M7
     - The pd bench entered power-down with code 0 in the register, while
       the kit's flops leak 10 to 15 % more with Q = 1.
     - Minor
     - The pd bench converts the centre of code 63 first and prints its
       figure only when the register holds 63.
     - Bench pd (row pd_current at fast).
   * - M8
     - The datasheet said the header's 15 pF of MIM could lie over the
       logic, while MIM sits between Metal5 and TopMetal1, where the
       blocks' routing and power straps run.
     - Minor
     - The datasheet states only what is drawn.
     - Read in the datasheet's layout section.
   * - M9
     - The header's sizing figures came from decks that are not in the
       project, and the clamp was an estimate.
     - Minor
     - A header bench runs the routed sequencer with its wires through one
       conversion behind the header. 15 pF drooped 36 mV at slow, so the
       rail now has 22.5 pF. The switch's comments cite that bench.
     - Bench header (row header_droop at slow, 30 mV, the architecture's
       target). It also prints the peak currents, the rail's rise after
       sleep falls, the clamp's pull-down and the off current.
   * - M10
     - The kickback bench's operating point converged only through
       ngspice's transient fallback at slow, which leaves floating nodes
       and latches unsettled, while hold_residual is met from that bench.
     - Minor
     - The nodes that float after reset (vhold, the segment ends, the sub
       ladder and the flash references) start discharged, and the
       operating point converges by gmin stepping at every corner.
     - Bench kickback: no run's log holds ngspice's transient fallback.
       hold_residual now includes a first track from 0 V.
   * - N1
     - At slow, after 80 C, a point 0.6 mV below s5 of segment 3 read 29
       against the converter's 28: the fine references hop 25.6 mV at the
       edge of cycle 12 behind about 62 kOhm and were 0.76 mV short at the
       fine strobe. With the floorplan's wire estimates the hop left F1
       1.085 mV short, and s4 was 1.249 mV short at C5's strobe after a
       0.31 V step of the segment ends, so 1 mV below s4 of segment 7 after
       0 C read 60 against 59.
     - Serious
     - The floorplan's wire estimates on the break taps, the fine taps and
       the selects. A fifth flash select parks r1 and r2 on vl and r3 on vu
       from cycle 6, off the sub ladder, so that s4 settles with C5 alone,
       and C5 strobes in cycle 10, which leaves four cycles for a hop of at
       most six units. The review's park on s3 to s5 was tried first and
       left s4 3.9 mV short, since F2 then loaded it too.
     - Bench step (rows step_error and reference_settling, every corner):
       the seven inner breaks, s4 of segment 7 after 0 C, and s3 and s5 to
       s7 of segment 3, on the unsafe side of each. In the clean-clone run
       of commit 224e716 every code was right at tt, slow and fast, and the
       largest lag was 0.356 mV at slow. At the four crossings (commit
       9cd456c, outside CI) every code was right and the largest lag was
       0.137 mV.
   * - N2
     - CI took 201 to 239 CPU-minutes in clean-clone runs on 8 cores,
       while a 2-core machine needs CI within 3 CPU-hours to finish inside
       CI's 120 minutes, and this review's other repairs add runs.
     - Serious
     - Each bench's time was measured first (ngspice's rusage). The offset
       search ends each step once every latch has decided, starts over
       +-8 mV and bisects to 250 uV. The wake bench releases pd twice,
       because the early release lay inside the other two at every
       corner, with KLU and a 0.5 ns step limit. The conversion bench
       converts once, from the state after reset, which drops the far
       conversion's stress from above at 0 to 35 C (the step bench keeps
       it, as the design notes say). The step and pd decks
       take KLU, and the model's mismatch samples bisect to 0.5 mV. KLU in
       the current deck stopped on the merged netlists and was taken out
       again. Each cut, its times and the figures it moved are in the
       design notes.
     - The CPU time that .ci/run prints: 177.1 CPU-minutes and 2796 s
       in the clean-clone run of commit 224e716, against 196 estimated
       for the merged repairs before the second round of cuts. The aim
       of 150 CPU-minutes is not met.
   * - N3
     - The first conversion after a long sleep, which is every conversion
       of the duty-cycled loop, had no row. In power-down the break taps
       rise to vref (0.49996 V at t1 at slow) while r1..r3 sit at 0.045 V
       and VL at 0.081 V, further from their conversion values than the
       step bench's far conversion leaves them.
     - Minor
     - A row on the first conversion after release from that operating
       point. The design needed no change, because after a sleep the flash
       references come from below at the coarse strobe (t4 from above at
       C1's) and settle in time at every corner.
     - Bench sleep_step (row sleep_step_error, every corner): the operating
       point taken with pd high, pd released at 140 ns, and the first valid
       code 1 mV on the unsafe side of each inner break against the
       piecewise-linear converter's own code. 0 LSB in all 21 runs at tt,
       slow and fast in the clean-clone run of commit 224e716. The same
       points gave 0 LSB at the four crossings of make crossings (commit
       9bee88e, outside CI). With the coarse flash strobed one cycle after its
       references are selected, as before M1, it read one code high at
       50, 60 and 70 C at slow.
   * - N4
     - The pd bench pulled every switched output to mid-rail, which lifts
       the clamped rail to 0.164 V and cuts the header's off current at
       fast from 77.9 to 68.5 nA, so it could read about 9 nA below a
       sleep with those nets near 0 V.
     - Minor
     - The pd bench measures both states in one transient, first with the
       switched outputs left to the clamp (each within 5 % of vdd of
       ground) and then held at 40 to 60 % of vdd, and gives the worse.
       Held is the worse, by 6 nA at fast. The cause was not split out,
       and a likely one is the held nets turning on the NMOS of the
       isolation ANDs that read them, which outweighs the header.
     - Bench pd (row pd_current at fast), which prints both states'
       currents: 0.918 uA left to the clamp and 0.924 uA held in
       the clean-clone run of commit 224e716.
   * - N5
     - With vhold 0.14 mV below vin, the sub ladder's load and the lag of
       N1, a point 1 mV from a sub-ladder tap had about 0.27 mV to spare at
       slow, so a code row alone was close to its edge before any settling
       fault was added.
     - Minor
     - The row reference_settling measures settling apart from the static
       errors: each comparator's sampled node at its strobe against the
       settled value of its own tap in the same run.
     - Bench step (row reference_settling, 0.5 mV, every corner), with its
       measurement's tests in tests/test_step_bench.py.
