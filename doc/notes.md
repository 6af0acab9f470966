# Design notes

Each design failure met while building VARLIN, with its cause and fix. Figures
are from the schematic unless a note says otherwise.

## Ladders and multiplexers
- **rhigh width off by 10%.** The kit's subcircuit passes W = w + xw and the
  r3_cmc model adds xw again, so the net width is w + 2 xw (rhigh w - 0.08 um,
  rppd w + 0.012 um). Taking the offset once would make a 0.5 um rhigh 10%
  off. The offsets in scripts/ladder.toml are twice xw, checked against single
  simulated resistors.
- **A long switch leaks more.** In this kit the lv NMOS off-state leakage rises
  with L (0.5 um wide at fast: 88 pA at 0.13 um, 743 pA at 1 um). The mux
  switches use minimum length, and only the select drivers' PMOS, which is off
  in power-down, has L = 0.3 um.
- **Dummies on the flash references added leakage.** Half-size dummies on
  r1..r3 added about 80 pA of gate leakage on the taps, while r settles about
  15 time constants in 3 cycles anyway. The dummies were removed.
- **Select drivers at the leakage budget.** With minimum-length driver PMOS the
  mux leaked 50 nA at fast. The drivers' PMOS got L = 0.3 um (16 nA).
- **Ground switch over 25 Ohm at slow.** w = 28 um gave 25.2 Ohm, so the switch
  is 30 um wide (23.4 Ohm at slow).

## Control
- **vlnggen names its library after the first .v argument**, so SystemVerilog
  sources give a file called `.so`. The make rule renames it.
- **Verilator read a comment as a pragma** (BADVLTPRAGMA) because it began with
  the tool's name. The comment was reworded.
- **Icarus 13 reads a wide concatenation as unknown.** `$isunknown` of a
  concatenation of known bits gives 1 once it is wider than 32 bits (33 zeros
  give 1, 32 give 0). The fifth flash select made the logic bench's output
  check 33 bits wide, and the bench counted 7210 failures on known outputs.
  The check now takes the reduction XOR, which is x when any bit is x or z.
- **A missing d_cosim library is no ngspice error.** d_cosim prints a message
  and runs on with every output at 0. The benches then fail through a missing
  valid, and `make control` runs before any co-simulated bench.

## Conversion sequence
- **A code one high just below a break at slow.** A conversion 2.6 mV below
  the 60 C break, made after a conversion at 0 C, read one code high. The
  coarse flash references had one cycle to step by up to 0.3 V from the last
  fine taps onto three 100 fF sampled nodes, and at the coarse strobe F2's
  and F3's sampled nodes were still 4.2 and 5.2 mV low (t6 0.97 mV, r2
  1.51 mV). The 17 conversion temperatures lie on code edges, so no
  conversion row could see it. The coarse references are now selected in
  cycle 3 and the coarse flash strobes in cycle 5, and the segment ends
  settle for five cycles instead of six. At slow the sampled reference nodes
  then lie within 0.17 mV of their settled value at the coarse strobe (a
  copy of the step bench that saves them, slow, commit 62e4111, extracted
  bank). The step bench converts 1 mV on the unsafe side of each inner break
  after the far end of the range. With the old sequence built into a scratch
  co-simulation library it read one code off at 10, 20, 30, 50, 60 and
  70 C at slow. 40 C read right, because C1 decides that break against t4,
  which the mux never switches.
- **vhold moves with the reference step.** At the coarse strobe vhold sits
  0.11 to 0.24 mV away from its value in a run without the step, toward the
  wrong code, at every corner. This is an estimate that was not checked with
  the coupling removed: the extracted bank has about 0.38 fF between each
  flash comparator's inn_s and inn_f and its inp_s, and three of them with a
  0.27 V step over about 1.5 pF give 0.2 mV. With the reference lag, the
  flash comparators see at most 0.32 mV toward a wrong code against the
  bench's 1 mV.
- **Taps sag at fast.** At fast the break taps read 0.1 mV low at the coarse
  strobe after 0 C. A likely cause, not split out, is leakage of the open
  segment switches toward VL and VU, which still hold the previous segment.
- **The first conversion after a long sleep.** Every conversion of the
  duty-cycled loop starts from power-down, where the ground switch is open. In
  an operating point taken with pd high at slow the break taps sat at
  0.49994 V, r1..r3 at 0.0453 V and VL, VU and s4 at 0.0811 V, further from
  their conversion values than the far conversion of the step bench leaves
  them. That operating point converged by dynamic gmin stepping, without the
  transient fallback. After release t4 falls to within 0.2 mV of its value
  60 ns after ladder_en rises at cycle 0, and it read 0.24995 V both at 400 ns
  and at C1's strobe. When r1..r3 join the taps at cycle 3, charge sharing
  pulls t1 down to 0.082 V and t4 to 0.226 V, and both recover from below by
  the coarse strobe (r1 equal to t1 at 0.10403 V). So after a sleep the flash
  references come from below, and the unsafe side is 1 mV below each break,
  except at 40 C, where t4 falls from vref before C1 strobes and the unsafe
  side is 1 mV above. These figures come from a copy of the sleep_step bench
  that saves the ladder and the references (slow, 20 C break, commit a33f1f2,
  extracted bank).
- The sleep_step bench takes that operating point, releases pd at 140 ns
  and reads the first valid code, at 1282 ns, on the unsafe side of each
  inner break. Row sleep_step_error holds it to the piecewise-linear
  converter's own code at every corner. All 21 runs at tt, slow and fast
  gave that code, 0 LSB (signoff sim, commit a33f1f2, extracted bank,
  control in co-simulation). A run takes 15 to 22 CPU-seconds, so the row
  adds about 6 CPU-minutes to CI. The four crossings of make crossings are
  given under Corners and crossings.
- With the floorplan's wire estimates, the flash references parked on the
  segment ends and C5 in cycle 10 (commit 9bee88e), the 21 runs at tt, slow
  and fast and the 28 at the four crossings gave the converter's own code
  at every break again, with the first valid code at 1282 ns.
- With the old sequence, which strobed the coarse flash one cycle after
  selecting its references, built into a scratch co-simulation library, the
  sleep_step bench read one code high at the 50, 60 and 70 C breaks at slow
  and right at 10 to 40 C. The steps from 0.045 V onto t5 to t7 are the
  largest, so the row does see a reference lag of that size. 1 mV above the
  same three breaks (and below 40 C) the old sequence read right, which
  confirms the side that the bench takes.

- **Fine references and s4 short of their taps at slow (review N1).** The
  step bench now prints, for each comparator that strobes in its second
  conversion, the reference held on its sampled node (inn_s, behind the input
  filter and the sampling switch) at the rise of its strobe against the
  settled value of the tap that feeds it, and the largest of the eight is the
  figure of the project's row reference_settling (0.5 mV, every corner). The
  settled value of a tap is its value at the latest quiet moment before that
  strobe, in the same run: just before the edge that ends C1's strobe for t4
  and the coarse taps, and just before the edge that ends C5's strobe for the
  fine taps. No quiet moment follows C5's strobe before the fine references
  move, so the settled s4 is the mean of vl and vu at that strobe, which holds
  because the sub ladder's eight units are equal and carry no DC load. The
  figure is therefore settling alone and leaves out the static errors of the
  taps (review N5). Because signoff maps inner names only where a deck places
  the extracted bank itself, the deck probes the flat names
  (xdut.xcore.xbank.xf1_inn_s). The step bench now names its point by a code
  edge (8k is the break at 10k C, 8k + 4 is s4 of segment k), keeps the seven
  inner breaks as they were, and adds s4 of segment 7 after 0 C (edge 60) and
  s3, s5, s6 and s7 of segment 3, whose sub-ladder unit is the largest
  (6.4 mV).
- **Lag before the fix.** With the floorplan's wire estimates added to
  spice/varlin_core.spice (break taps 16 to 28 fF, fine taps 6 to 19 fF,
  selects 50 fF) and the old sequence, the step bench at slow (commit 90370ab
  with the estimates and the new step deck, extracted bank) gave:
  - 1 mV below s5 of segment 3 after 80 C (edge 29): the right code, and F1,
    F2 and F3 1.085, 0.902 and 0.543 mV short at the fine strobe after the
    hop from s1 to s3 onto s5 to s7 (25.6 mV). C5 was 0.195 mV short.
  - 1 mV below s4 of segment 7 after 0 C (edge 60): code 60 against the
    converter's 59, with C5 1.249 mV short of s4. The segment ends step by
    0.31 V in cycle 6 onto a sub ladder that then carries all four
    comparators' sampled nodes (an estimated 250 fF each with the input
    pair's gates), and five cycles did not settle it. No row saw it before, since
    step_error tested only the breaks.
- **Attempt 1, r1 to r3 parked on s3, s4 and s5 while C5 decides (the
  review's proposal).** A fifth select fsel4 and three switches parked the
  flash references two units from either fine set, built into a scratch
  co-simulation library and run at slow. The hop then left F1 0.570 mV short
  at edge 29, and s4, which now carried F2 as well as C5, was 3.944 mV short
  at C5's strobe at edge 60 (code 60 against 59). A park on the sub ladder
  adds charge to the very taps that must settle for C5.
- **Attempt 2, kept: r1 and r2 parked on vl and r3 on vu, C5 in cycle 10.**
  fsel4 now parks the flash references on the segment ends, which the break
  ladder drives through the 1 kOhm segment switches, so the sub ladder
  carries C5 alone while s4 settles, and C5 strobes in cycle 10, which leaves
  four cycles for the hop. The hop onto a fine tap is then at most six units
  (vl to s6), rising for r1 and r2 and falling for r3, so the step bench puts
  its point below s1, s2, s5 and s6 and above s3 and s7. Over the 12 points at
  tt, slow and fast (36 runs, commit a1d7fab, extracted bank) every code was
  the converter's own, and reference_settling was 0.356 mV at slow (edge 31),
  0.058 mV at tt and 0.017 mV at fast. At slow the largest lags are F1 at the
  fine strobe in segment 3 (0.355 mV after the five-unit hop from vl onto s5,
  whose tap is the sub ladder's second highest impedance), C5 in segment 7
  after 0 C (0.232 mV), and the coarse references after the far conversion
  (at most 0.110 mV, F3 onto t7 after 0 C). t4 never switches, so C1's
  0.048 mV at slow, the same in every run, is an offset of its sampled node
  from the tap rather than settling. Its cause was not split out.
- **Largest step onto each reference.** t4 for C1 has none, since the mux
  never switches it. r1 to r3 at the coarse strobe step by up to 0.3 V from
  the last fine taps of a far conversion onto t1 to t3 or t5 to t7. s4 for C5
  steps with the segment ends, by up to 0.31 V between segments 0 and 7,
  after a far conversion and after every sleep (review N3), where the mux has
  left them open. r1 to r3 at the fine strobe hop from the park by five, six
  and five units onto s5, s6 and s3, largest in segment 3 (32 to 38 mV),
  where the units are widest.
- **Other benches after the change.** The conversion bench at slow and 80 C
  gave code 63 and an error of 0.625 C (commit a1d7fab, extracted bank). The
  kickback bench at tt, slow and fast, 0 and 80 C (commit fe658f5, extracted
  bank) gave a peak of 3.26 mV at fast and 0 C, still on r2 at the fine
  strobe (3.55 mV in the clean-clone run of commit 09f039f), and a hold
  residual of 0.453 mV at fast and 80 C and 0.446 mV at tt and 80 C (0.450 mV
  at tt and 80 C before), against 0.5 mV. The codes bench at tt (commit
  ddff3ca) gave every code of the top segment from its centre. The model
  bench at tt (commit 3131d89, model against the extracted bank) gave a
  model agreement of 0 LSB, a duty-cycled current of 0.0884 uA and the
  stretch row missing_codes at 3, as before. The wake bench at tt (commit
  3131d89, routed control with the fifth select and its isolation AND) gave
  a wake of 1155.3 ns and a rail lead of 19.2 ns, with the new code 59.
  The loading bench gave a sub_ladder_load of 0.0703 C at fast, and the
  header bench a droop of 26.5 mV at slow (27.2 mV before), both at commit
  ea73a74 with the fifth select's driver in the mux and the routed sequencer.

## Comparator
- **Systematic offset of -1.7 mV.** The charge of 1 um sampling switches split
  unequally between the 1 pF hold side and a 170 kOhm tap. The switches are now
  0.3 um wide.
- **Hysteresis of 0.6 mV.** A NOR input loads its decision node differently in
  each latch state. Matched sense inverters now sit between the decision nodes
  and the latch.
- **Offset sigma of 4.4 mV at 0.07 V.** A strong tail gave little integration
  gain, so the cross pairs' mismatch reached the input almost one to one. A
  weak tail (2/1 um), larger cross pairs and a 16/0.5 um input pair brought it
  to 2.4 mV (10 samples at tt).
- **85 mV dumped onto r1 when the switches closed.** The tail node was never
  reset, so the bootstrapped gates did not return to their sampled voltage. A
  tail reset NMOS was added.
- **16 ns decision at slow and 0.4 V**, so the offset bench printed nothing. Gate
  bootstrap ate the headroom. The sampling capacitors went from 50 to 100 fF.
- **46 mV on a 170 kOhm tap and 11 mV on vhold at reset.** The switches closed
  before the reset had finished. Closing is now delayed by a weak pull-down into
  20 fF.
- **Bank leakage of 191 nA at fast.** The off PMOS devices are now 0.3 um long
  (76 nA). NMOS stacks made the operating point fail at slow, where ngspice fell
  back to a transient operating point that ignores .ic.
- **Offset sigma of 3.97 mV at fast and 0.07 V** against 3.0 mV (30 samples,
  schematic), with 2.87 mV at tt. The tail is a PMOS in triode, so at 0.07 V
  and fast the pair current is several times that at 0.40 V and slow. The
  drains then reach the tail before the cross pairs regenerate, the pair
  leaves saturation, and the cross pairs' mismatch comes through almost one to
  one. Planted gate shifts on the cross PMOS came through at 0.75 of their size
  at fast and 0.07 V, against 0.19 at 0.40 V. The kit's fixed 2 nm length
  mismatch of the pair and the cross PMOS added about 1 mV more. The fix is a
  wider and longer pair (36/0.5 um in four fingers) and shorter cross PMOS
  (12/0.25 um), which integrate more gain before the pair leaves saturation.
  The schematic then read 2.33 mV or less at both common modes and every
  corner, with the tail later widened to 6 um for the drawn bank's speed
  (offset runs of 30 samples at tt, slow and fast, table below).

  | Corner | Schematic, 0.07 V | Schematic, 0.40 V | Extracted, 0.07 V | Extracted, 0.40 V |
  |---|---|---|---|---|
  | tt | 2.03 | 1.20 | 2.01 | 1.00 |
  | slow | 2.08 | 1.08 | 1.81 | 0.83 |
  | fast | 2.33 | 1.47 | 2.32 | 1.28 |

  The table gives offset_sigma in mV with the 6 um tail, 30 samples of F1 each.
  The schematic figures come from scratch runs of the offset bench with
  `--schematic`, the extracted ones from the clean-clone CI run of commit
  7a5da03. The extracted bank draws its own mismatch, finger by finger.

- **A single PMOS finger wider than about 12 um carries a third of the current
  per um** in the kit's model (20 um: 0.094 against 0.27 uA/um at slow), which
  made the schematic's one-finger pair look slow. Every multi-finger device now
  gives ng as drawn, and the schematic's decision time at slow fell from 10.08
  to 8.74 ns with the larger pair.
- **Drawn junctions of the narrow switches.** The kit's PCell draws a 0.2 um
  switch and a 0.15 um dummy with 0.37 x 0.3 um source and drain, about twice
  what the model assumes for that width. The comparator's sampling switches and
  dummies now carry the drawn areas and perimeters. Droop at fast did not move
  with them (0.1606 to 0.1605 mV, sample_hold bench on the schematic bank).
  With the extracted bank as load the CI run of commit 7a5da03 reads 0.161 mV
  at slow and 0.135 mV at fast, against 0.2 mV.
- **Offset and decision benches behind the wrong sources.** They drove t4
  from 3 kOhm and r1..r3 from 170 kOhm, and every latch started low, so
  hysteresis was never measured. They now drive t4 from 6.25 kOhm (12.48 and
  12.50 kOhm in parallel), s4 from 66 kOhm, and r1..r3 from the highest
  fine taps (62.4, 51.3 and 62.4 kOhm) through a mux NMOS of 0.5/0.13 um.
  The offset bench finds each threshold once with the latches holding a low
  decision and checks it with them holding a high one. No hysteresis showed
  at nominal at its 125 uV resolution, at tt, slow, fast and the four
  crossings, and one fast mismatch sample showed 0.125 mV on C5 (offset
  bench, commit ef34963). The decision time at slow moved from 9.43 to
  9.41 ns. The systematic offset reads in 125 uV steps now, so its small
  moves (tt 0.156 to 0.1875 mV at 0.40 V) are rounding.
- **reltol=1e-3 in the offset bench** moved one offset from 0.09 to 0.44 mV
  and showed 0.44 mV of false hysteresis, so the bench keeps 1e-4. Its
  operating points always needed gmin stepping, so it skips the direct
  attempt (`noopiter`), which saved about 100 of 183 solver iterations for
  each.

## Comparator bank layout
The bank is drawn by layout/varlin_comparator_bank.py. Its failures, each
found in the extracted bank (`signoff extract signoff/varlin_bank.toml`, the
decision bench at slow and a copy of the offset bench):

- **pSD.b markers in the logic rows.** A 0.15 um PMOS is drawn with a longer
  Activ than the spacing formula assumed. Spacing now comes from each PCell's
  own geometry.
- **-1.7 mV systematic offset from the cross PMOS.** A centre device and two
  halves gave drain_p 0.9 um2 more diffusion. Each cross device is now two
  equal units in the order A B B A, with vdd dummies at the ends and between
  the units, which also removed 0.5 fF more from drain_p to the well.
- **11.67 ns decision at slow** with grounded shields at minimum space beside
  the drain and decision tracks, and -6.8 mV of offset without them. The
  shields stay, one empty track away.
- **+5.3 mV at 0.07 V from 0.4 fF of fire_b coupling** into one decision node.
  fire_b now reaches the reset gates through a Metal1 bar below them.
- **4.5 fF between held and held_b**, on the slow falling-output path, cost
  0.2 ns. They now have separate tracks with a gap.
- **decide_p had two latch gate contacts and decide_n one.** The latch NMOS is
  now two devices, one the mirror of the other with the nets exchanged.
- **Unequal stub lengths from stacked tracks.** For the drain, sampled and
  filter nodes every stub and riser now runs on to the farther track of its
  pair. Doing the same for the decision nodes added 1.8 fF between them and
  slowed the decision, so their nearer track alternates between the two latch
  channels instead.
- **+0.47 to +0.59 mV systematic offset** with the 36 um pair, because the
  outer A units of the input pair give inp_s 0.35 fF more gate wiring than the
  centre B units give inn_s. The sampled gates ride up with the tail through
  the pair's overlap, by a ratio that this capacitance sets. The inn_s track
  now runs on 0.4 um past each end of the pair, a trim named in the script,
  which balances the two within 0.01 fF. The worst of the five read 0.28 mV at
  fast and 0.07 V after it (nominal offset runs on the extracted bank, 2 um
  tail), and 0.156 mV with the 6 um tail in the CI run of commit 7a5da03.
- **12.57 ns decision at slow on the extracted bank** with the 2 um tail,
  against 8.74 ns on the schematic. The drain and decision nodes carry about
  17 fF each of wiring and junction. A 6 um tail gives 9.43 ns, and raises the
  extracted offset sigma at fast and 0.07 V from 1.94 to 2.32 mV (30 samples).
- **Magic's extraction ran for over 10 minutes** on an intermediate layout with
  poly and Metal1 over the substrate tap, and was stopped.
- **The cell's half-width left out the logic rows' end offsets** (two slots
  at the left, two or three at the right). It was masked because the filter
  plates set the half-width, and a longer logic row would have overlapped the
  next comparator. The offsets are now counted, and the GDS is unchanged (a
  KLayout XOR of all 33 layers gives no difference).

The LU.b and wide-metal rules of layout/rules/varlin_rules.drc were meant to
run as the bank configuration's own deck, but signoff refuses `[decks] own` in
a configuration of kind analog ('unknown setting decks'), though its help on
decks describes it. `make layout-rules` runs the script on the bank's GDS in
`make test` instead and fails on any marker, and the pending list holds the
item with a reason that starts with 'tool:'.

## Kickback
The kickback row (peak disturbance on vhold, S4 and r1..r3 while a comparator
strobes, 0.5 mV at most) read 7.8 mV at tt with the first comparator. The
latch's kick never reached the references, as intended. The spike came from
each comparator's own NMOS sampling switch: about 0.2 fC of channel charge
and overlap feedthrough, dumped onto a reference node of about 30 fF within
100 ps of the switch opening. The attempts, with the row's figure at tt
(kickback bench, schematic):

1. A half-size NMOS dummy on the reference side, driven one inverter later
   than the switch: 6.0 mV. Its edge came about 150 ps too late.
2. 30 kOhm in series with each input, then a dummy driven from strobe: 3.6 mV.
3. A slower switch edge, a PMOS overlap dummy and a 30 fF local capacitor:
   1.1 mV, with too much settling time lost.
4. Two RC sections (10 kOhm and 12 fF each) between pin and switch, a 0.2 um
   switch, and a PMOS dummy on the pin side driven by its own high-threshold
   inverter, so that its edge lines up with the switch's turn-off: 1.14 mV.
   The worst window was now C1 on vhold, where the sample-and-hold's own
   hold transient (1.1 mV for about 100 ps, between its main NMOS turning off
   and its dummy turning on) fell inside C1's strobe.
5. C1 now strobes from the falling clock edge of its cycle, half a cycle after
   the hold edge, so it samples vhold after that transient. This is a real fix
   as well, because C1 could otherwise sample vhold mid-transient. The row
   reads 0.54 mV at tt, now set by the fine flash on r1..r3.

The cost of the input filters is settling. A 26 mV reference step through
170 kOhm leaves -0.39 mV on the sampling node after three cycles at slow
(scratch run), against -0.12 mV before. A 0.15 um switch reached 0.46 mV at
tt but left -0.54 mV of settling error at slow and was not kept.

The mended comparator and the drawn bank made the row worse. With the 36 um
pair the schematic read 1.52 mV at slow and 1.15 mV at fast (kickback bench,
schematic bank, 2 um tail). The clean-clone CI run of commit 7a5da03, with the
extracted bank and the 6 um tail, reads 2.36 mV at tt and 2.79 mV at fast, and
a scratch run of the extracted bank with the 2 um tail read the same (2.36 and
2.79 mV), so the tail is not the cause. The largest kicks land on r1..r3 at the
fine flash strobe (+2.2 and -2.8 mV on r2 at fast), and reach 1.6 mV at the
coarse flash strobe.
temperature_error, segment_codes and hold_residual still hold with it.

Split of the kick at fast and 75 C (kickback bench, one run each, scratch
configurations):

| Bank | Largest rise | Largest fall | Where |
|---|---|---|---|
| schematic, the mended comparator | 0.01 mV | 1.15 mV | r2, fine strobe |
| schematic with 0.52 fF between each switch's two sides | 2.37 mV | 1.13 mV | r2, fine strobe |
| the same, with 0.07 fF from track and 0.015 fF from cancel to the filter side | 1.69 mV | 1.76 mV | r2, fine strobe |
| extracted (clean-clone CI run of 7a5da03) | 2.23 mV | 2.79 mV | r2, fine strobe |

The capacitances are those that the extraction of the drawn bank gives for
every comparator. The fall in the schematic is the switch's own channel charge,
which the overlap-only PMOS dummy does not take back. The rise comes from the
drawn wiring. The filter-side and sampled-side wires of each input switch run
close enough to couple 0.52 fF across the open switch, so the sampled gate's
bootstrap when the tail fires reaches the pin. Two changes are therefore
needed: the two sides of each switch drawn apart or shielded from each other,
and a dummy that takes back channel charge, which attempt 1 showed must be
timed within about 100 ps of the switch. Three attempts followed, each in scratch copies of the comparator and the
layout script, with the extracted bank (kickback bench at 75 C, one run a
corner):

6. cancel from a buffered strobe of its own, whose first stage switches low
   in the strobe edge, so that the dummy's feedthrough meets the switch's
   turn-off. The inverse of track had risen about 70 ps after the switch
   opened at fast. Schematic: 0.31 mV at fast and 0.16 mV at tt. Extracted:
   2.16 mV at fast and 1.59 mV at tt, now set by the wiring.
7. With 6, the hold plates drawn 5 um from the filter plates with a grounded
   TopMetal1 strip between them, and the filter-side track laid lowest in the
   switch channel. The coupling across the switch fell from 0.52 to 0.25 fF
   and from track to the filter side from 0.07 to 0.025 fF. Extracted:
   0.78 mV at tt and 1.03 mV at fast, r2 at the fine strobe. At slow the row
   read 2.14 mV, from r3 still settling at the coarse strobe. The bank grew
   from 11430 to 13896 um2, its decision at slow from 9.43 to 9.64 ns, and
   the nominal offset of the worst comparator from 0.156 to 0.28 mV.
8. With 6 and 7, the switch's own drain column moved under its pin, or the
   sampled side moved inward: 0.21 fF across the switch either way, because
   the two Metal1 pieces of the switch face each other 0.19 um apart. Getting
   under 0.05 fF needs a grounded Metal2 stub between them and a wider switch
   pitch, which was not drawn.

The kickback bench judges every node in every window, so two drifts that no
comparator change removes count as kick: s4 falls by about 10 uV/ns at fast
during the coarse window (0.62 mV, where no comparator uses s4), and at slow
r1..r3 are still settling from the step at the end of C1's strobe when the
coarse strobe starts (1.5 mV on the schematic). The conversion bench still
reads 0.625 C at slow and 80 C with attempt 7. Attempts 6 and 7 were not taken
into the design, because neither meets the row and 7 costs 22 % of the bank's
area. The row stays on the pending list with its figure.

The row now runs at 0 and 80 C, the points of hold_residual, so that the two
rows share their runs. It reads 3.55 mV at fast and 0 C, 3.00 mV at tt and
0 C and 2.79 mV at fast and 80 C (clean-clone run of commit 8405c1d), again
largest on r1..r3 at the fine strobe, with r2 rising 3.55 mV at fast and 0 C.

## Sample-and-hold
- **Pedestal of 0.52 mV at tt and 0.74 mV at fast at 0.07 V**, with half-size
  dummies. Behind the bridge's 4.6 kOhm the switch input is a weak node, so
  more than half of the channel charge lands on vhold. A 0.3 pF cap_cmim at the
  switch input brought the pedestal under 0.1 mV at every corner at a cost of
  about 1.4 ns of tau (sample_hold bench, schematic, the comparator bank as
  load: 0.087 mV at slow; at fast 0.026 mV, against 0.75 mV in a scratch run
  without the capacitor).
- **The sample_hold bench first loaded vhold with five ideal 150 fF
  capacitors** in place of the comparators. That load could not leak, so the
  bench could not show what the comparators' switches add to droop. The bench
  now loads vhold with the comparator bank itself, strobes low so that its five
  sampling nodes track throughout, and the core's 30 fF wire estimate. With
  it, tau at slow fell from 13.2 to 12.2 ns, and droop at fast rose from 0.133
  to 0.165 mV against 0.2 mV, now upward at 0.07 V. The share of each leak was
  not split out. The margin is tied to the 2 um switch width and its dummy.

## Power-down current
- **1.66 uA at fast against 1 uA** with the first control (pd bench, schematic).
  A split run put 1.38 uA in the control, mostly in its 31 flops, 0.20 uA in the
  core and 0.08 uA in the vref pin. The sequencer (23 flops and their logic)
  now sits behind an NMOS footer (20 um, 34 Ohm at fast) that opens in
  power-down, with AND isolation on its outputs, and only the clock stop, the
  synchronizer and the code register stay powered. The pd bench gives 0.956 uA
  at fast in the whole signoff run. A scratch split of that current put about
  0.47 uA in the always-on logic, 0.18 uA in the clock-stop gate switching with
  clk running and 0.27 uA in the core and vref pin.
- **0.974 uA at fast with the drawn bank** (pd bench, clean-clone CI run of
  commit 7a5da03), against 0.956 uA before the comparator's larger pair and
  tail. The margin to 1 uA is now 26 nA, and the bank's share was not split
  out.
- **The footer needs an isolated p-well in layout.** Every sg13g2 stdcell has a
  p+ substrate tap under its VSS rail, which on the plain substrate would short
  the virtual ground to ground. The schematic puts the sequencer's NMOS bodies
  on the virtual ground, which assumes the kit's isolation box (nBuLay under an
  NWell ring) around the sequencer.
  The footer was therefore replaced by a PMOS header, below.
- **read_slang flattens by default**, so the sequencer vanished in synthesis.
  The first yosys script used `read_slang --keep-hierarchy`. The stock flow now
  builds each block on its own.
- **The code register's inputs came from the gated domain** and would float in
  power-down. Its enable is an isolated `load`, and its data come from the
  isolated selects.

## Power switch and the stock flow
The sequencer is its own block in the stock OpenROAD flow, on the switched
rail vdd_seq behind varlin_power_switch. The figures below come from scratch
decks and single bench runs at one corner (signoff sim), with the routed
netlists of the run named.

- **A 40 um header alone drooped 79 mV** under the sequencer's clock edges at
  slow (1.13 mA peaks) and leaked 189 nA at fast. A 16 um header with 15 pF of
  cap_cmim on the rail droops 27 mV, leaks 77 nA and brings the rail up 14 ns
  after sleep falls at slow. An NMOS clamp holds the rail at ground in
  power-down, because the 15 pF would otherwise keep it up for microseconds
  and leave the sequencer's state and leakage undefined.
- **The pd bench read 1.043 uA at fast** with the first routed netlists. The
  always-on block alone drew 764 nA with clk running and 615 nA with clk
  stopped (scratch leakage deck). Synthesis had mapped the clock stop to a NOR
  with an inverted clock input, whose inverter toggled with clk in power-down.
  The RTL now places the kit's AND by hand under SYNTHESIS, and the always-on
  block's clock tree is built of buf_1 instead of buf_4 (three buffers for
  eight flops). The always-on block fell to 675 nA and then 551 nA, and the pd
  bench to 0.838 uA at fast.
- **The platform's power grid needs a core about 60 um wide** for its TopMetal1
  and TopMetal2 straps (PDN-0185). The sequencer is placed at 40 % utilization
  and the always-on block at 20 %, down from 15 % for both, which shrank the
  two dies from 34700 to 21100 um2. pd read 0.837 uA at fast afterwards.
- **The supply current at 1 MS/s rose from 35.2 to 45.2 uA** (current bench,
  tt). The stock flow keeps the select and code registers as plain enabled
  flops, where the first yosys script gated their clock, and hold repair put
  42 delay cells on the sequencer's outputs toward the code register, which
  must change at least 0.85 ns after the sequencer's clock pin. The shares
  were not split out.
- **The gate-level wake found no operating point at slow** (gmin and source
  stepping and the transient fallback all failed) with the switched rail down
  in reset. A shunt of 1 TOhm on every node, 1 pA a volt, lets it converge.
- **Tolerance of the gate-level and conversion runs.** The pd deck at fast gave
  0.83805 uA at reltol=1e-3 and 0.83786 uA at 1e-4, which took 46 % longer.
  The conversion bench at 1e-3 gave the same code as the clean-clone CI run of
  commit 7a5da03 at 1e-4 in all 51 runs. The conversion, pd and current decks
  and the model's conversion transient now run at 1e-3, and the wake deck stays
  at 1e-4 because a control-only run at 1e-3 stopped with 'timestep too small'
  on vdd_seq when the header closed.

- **Routed netlists without their wires.** scripts/gates_to_spice.py read
  the routed Verilog and DEF but not the SPEF, so the pd, current and wake
  benches ran stdcells with no wire capacitance. It now lumps each net's
  total capacitance from 6_final.spef on it (0.269 pF in the always-on block,
  0.506 pF in the sequencer). With the wires, supply_current read 47.32 uA at
  tt (vdd 27.31 uA, vref 20.01 uA) and pd 0.838 uA at fast (current and pd
  benches, single runs on the netlists of commit 071fb3b).
- **Timing between the blocks.** The code register loads seg and fsel at the
  edge at which the sequencer clears them, and each block was timed alone on
  SDC budgets. `flow.py join` now links both routed netlists under one top
  as the macro joins them and times them in one OpenSTA session a corner,
  each block with its own SPEF. STA leaves the nets that cross the
  blocks' boundary unannotated, so each gets its pieces from both SPEFs and
  the macro's wire estimate as load. strobe_c1 leaves on the falling edge,
  so its budget is half a period shorter. flow_setup and flow_hold take the
  worst of the two blocks and the joined session.
- **Control current cut for margin.** The selects and ladder_en (13 flops)
  change at four edges a conversion, and their clock now passes the kit's
  sg13g2_lgcp_1, placed by hand. The sequencer's hold budgets on its outputs
  are gone, because the joined session checks those paths, and its hold-delay
  cells went from 43 to 10, which sit on the comparator inputs and awake and
  switch rarely. Its clock tree is built of buf_1. The vdd share fell from
  27.31 to 23.50 uA and supply_current from 47.32 to 43.51 uA at tt (current
  bench, single runs). Most of the 42 delay cells before sat on seg, fsel[3]
  and load, which switch about twice a conversion, and how much of the
  3.8 uA came from removing them against gating the clock was not split
  out. Gating the code register's clock was tried and dropped: the flow added
  3 delay buffers and 7 hold-delay cells to the always-on block, one of them
  between gated_fsel[3] and its isolation AND. The flow inserts 3 delay
  buffers in the sequencer's tree that switch every cycle, to balance the
  clock gate's latency, and `-delay_buffer_derate 0` did not remove them.
- **Isolation folded away by synthesis.** yosys dropped the `& awake` of
  several isolation ANDs because the code register's enable already held it,
  and three NORs and a mux of the always-on block read gated_seg and
  gated_fsel3 straight from the switched rail. A drift of those nets once the
  rail is clamped would turn on both stacks of a gate. The 19 isolation ANDs
  are now the kit's sg13g2_and2_1 placed by hand. The flow bench counts the
  always-on cells other than those ANDs that read a gated net, and each gated
  net that no AND reads, and row unisolated_inputs holds the count at 0. The
  planted fault control_segment_from_switched_rail takes the segment from
  gated_seg and gives 3. The flow can rename a port's net in the SPEF, so
  each port's net is found there by its connections.
- **pd with the code register full and the switched outputs adrift.** The pd
  bench entered power-down with code 0, while the kit's flops leak 10 to 15 %
  more with Q = 1, and never let the gated nets drift. It now converts the
  centre of code 63 first, and from 100 ns after pd rises it pulls every
  gated net toward vdd/2 through 10 kOhm. Through 100 kOhm they sat at
  0.346 V, because the sequencer's output PMOS conduct into the clamped rail.
  Through 10 kOhm they sit at 0.551 V and lift the rail to 0.164 V. The
  figure is printed only with code 63 and every held net within 40 to 60 %
  of vdd. It reads 0.9035 uA at fast, against 0.838 uA with code 0 and no
  hold (pd bench, single runs on the netlists of commit cd4ee3d).
- **pd in one state only.** The held outputs lift the clamped rail to 0.164 V
  through the sequencer's output PMOS and cut the header's off current at fast
  from 77.9 to 68.5 nA, so a sleep with those nets near 0 V could draw more.
  The pd bench now takes both states in one transient. From 1505 to 1630 ns
  the switched outputs are left to the clamp, and each must stay within 5 % of
  vdd of ground. The pulls then turn on (behavioral resistors of 10 TOhm
  falling to 10 kOhm between 1630 and 1640 ns), and from 1735 to 1860 ns each
  output must sit at 40 to 60 % of vdd. The figure is the worse state, given
  only when both conditions and code 63 hold. At fast the clamped state read
  0.9018 uA and the held one 0.9075 uA, so held is the worse by 5.8 nA,
  against the 9 nA the other way that the header alone would give. The cause
  was not split out. A likely one is the held nets turning on the NMOS of the
  isolation ANDs that read them. The one-state deck read 0.9036 uA on the same
  netlists, 3.9 nA below the held state here, with the pulls on from 100 ns
  after pd rose instead of 330 ns and the rail at 0.1637 V instead of
  0.1647 V. That difference was not split out. Left to the clamp, the outputs sat between -50 and -4 mV and the
  rail at 0.1 mV. A likely cause, not split out, is coupling from their
  drivers' inputs as the rail collapses. The lower limit has 16 mV to spare at
  fast (pd bench, single runs at fast on the routed netlists built from commit
  90370ab, decks of commits 90370ab and 9b6a2b5, extracted bank).
- **The header drooped 36 mV at slow with 15 pF.** The header bench runs the
  routed sequencer with its wires through one conversion behind the header.
  The deepest droop comes at the clock edge that ends a conversion. The rail
  now has six cap_cmim plates (22.5 pF), which droop 26.5 mV at slow, 33.6 mV
  at tt and 42.8 mV at fast. The architecture sets the 30 mV target at slow,
  where the sequencer's paths have least slack, so row header_droop is held
  at slow alone. About 34 pF would hold tt and fast to 30 mV too, but would
  leave the rail about 1 ns of lead over awake at slow in the runt release.
  The header bench also gives the rail up 21.1 ns after sleep falls at slow,
  the clamp's pull to 5 % of vdd in 70 to 145 ns, and 77.8 nA through the
  header when off at fast, taken at the operating point. Averages over windows
  shorter than a clock period with the clock running read up to 349 nA, which
  is clock feedthrough and not leakage (header bench, commit c795d66).
- **Wake at one release phase only.** The wake bench released pd 21 ns into
  clk high. Bisected at slow with a deck that stops after awake, the runt
  first edge still clocked the synchronizer with pd released 0.40 ns before
  the clk fall and did not at 0.35 ns, where awake came a cycle later and the
  rail led it by 80.2 ns. At 0.4 ns the lead was 17.8 ns. The bench now
  releases pd three times: 10 ns before a clk fall, 0.6 ns before one (0.2 ns
  inside the bisected edge at slow, and the other corners' gates are faster)
  and 2 ns after one. The first two stop at awake and the third runs to its
  first valid code, which must be the new one. Every release takes the same
  count of clk edges from awake to valid, so the first two wake times are
  their release to awake plus the third's awake to valid. Three releases run
  to valid took over 29 CPU-minutes at slow and were not kept. The clk-low
  release gives the longest wake and the runt release the shortest rail lead.
- **Time step near the clk fall.** With a 1 ns maximum step, slow runs that
  released pd 0.3, 0.35 and 0.8 ns before the fall stopped on 'timestep too
  small' at about 131 ns, while the rail came up. With 0.25 ns they ran, at
  about 15 % more time, and reltol=1e-3 failed. The wake and header benches
  keep reltol=1e-4 with a 0.25 ns step.

- **Selects loaded as the floorplan runs them.** seg and fsel run 250 to
  300 um down the bank's r3 end to the mux, about 50 fF each, so the
  always-on block's constraints and the joined timing load them with 50 fF
  instead of 20 fF, and the core carries the same estimate on each select.
  With that load and the fifth flash select, the flow bench at commit a1d7fab
  gave a setup slack of 2.47 ns (2.61 ns at commit 09f039f), a hold slack of
  0.0701 ns, no routing violation and no unisolated input, with 20 isolation
  ANDs in the routed always-on block.

- **make deleted the flow's timing reports** at the end of the clean-clone run
  of commit d4dac88, as intermediate files of the pattern rules, although the
  flow bench reads them. A second `make test` in the same tree would have
  failed there. They are kept as precious now.

## Model
- **The model's first duty-cycle run simulated the whole macro** waking on the
  routed control, 9 of the model bench's 16 CPU-minutes at tt. The control's
  charge now comes from its routed netlist alone (4.4 CPU-minutes), the
  analog core's from the 17 conversions that the bench runs anyway, and the
  core's power-down current from an operating point.
- **Four of the model's parameters came from no simulation.** Hold tau,
  pedestal and droop and the decision time kept the values written in the
  model. The model bench now runs the sample_hold and decision decks at each
  nominal corner and passes their figures on: tau, the mean signed pedestal
  and droop of the three levels, and the worst decision time (tt: 11.4 ns,
  -5.3 uV, -3.3 uV/us, 5.48 ns; slow: 12.6 ns, -0.085 mV, -0.061 mV/us,
  9.43 ns; model bench, commit b17d632). This adds 36 to 43 CPU-seconds a
  corner. Mismatch samples keep the built-in values for these four. Each
  shifts every code edge alike, while missing codes come from the
  comparators' thresholds relative to each other, so a sample's own
  simulation of them was not worth 30 more block runs.
- **INL and DNL against the piecewise-linear converter** read 0.106 and
  0.094 LSB at nominal, at tt and slow alike, which is the ramp's step of
  about 0.1 LSB.
- **The model's offset runs broke on the offset bench's new search.** The
  model bench reuses that search at both levels in one run with a narrower
  range. The search now resets the circuit before its high-start steps,
  which undid the model's `alter` of the level, so the level is now a
  parameter of the circuit.

## Corners and crossings
CI runs tt, slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V,
95 C, passives bcs). scripts/crossings.toml adds four crossings that the
specification's ranges allow, and `make crossings` runs the shortest bench of
each block, the conversion at 0, 40 and 80 C and the latency once at each,
outside CI. The table comes from that run on 24 December 2026 at 18:40 UTC,
with the extracted bank (6 um tail) and every other block as schematic.

| Figure | fast_hot_low | slow_hot_high | fast_passives_slow | slow_passives_fast | Limit |
|---|---|---|---|---|---|
| transistors, supply, temperature | ff, 1.08 V, 95 C | ss, 1.32 V, 95 C | ff, 1.32 V, 95 C | ss, 1.08 V, -20 C | |
| passives | bcs | wcs | wcs | bcs | |
| sub_ladder_load (C) | 0.072 | 0.054 | 0.050 | 0.056 | 0.1 |
| hold_tau (ns) | 11.29 | 12.10 | 11.98 | 11.47 | 16 |
| hold_pedestal (mV) | 0.012 | 0.016 | 0.015 | 0.089 | 0.5 |
| hold_droop (mV) | 0.072 | 0.023 | 0.116 | 0.035 | 0.2 |
| decision, 1 mV at 0.40 V (ns) | 6.01 | 5.48 | 3.95 | 9.98 | 10 |
| systematic offset, 0.07 / 0.40 V (mV) | 0.09 / 0.16 | 0.09 / 0.16 | 0.16 / 0.16 | 0.09 / 0.09 | 0.5 |
| conversion error at 0, 40, 80 C (C) | 0.625 | 0.625 | 0.625 | 0.625 | 2 |
| latency (ns) | 875.06 | 875.06 | 875.06 | 875.06 | 1000 |
| step codes at 10 to 70 C | 8 16 24 31 39 47 55 | 8 16 24 31 39 47 55 | 8 16 24 31 39 47 55 | 8 16 24 31 39 47 55 | the converter's own |
| decision with the built sources (ns) | 5.99 | 5.46 | 3.93 | 9.96 | 10 |
| step codes at the 12 points of commit 9cd456c | the converter's own | the converter's own | the converter's own | the converter's own | the converter's own |
| reference_settling, largest lag (mV) | 0.041 | 0.088 | 0.137 | 0.071 | 0.5 |
| first codes after a sleep at 10 to 70 C, commits a33f1f2 and 9bee88e | 7 15 23 32 39 47 55 | 7 15 23 32 39 47 55 | 7 15 23 32 39 47 55 | 7 15 23 32 39 47 55 | the converter's own |

The rows of step codes at 10 to 70 C and of the decision with the built
sources come from the step and decision benches of commit b438c80 and
e09f849, run once at each crossing with the new sequence and the built source
impedances. The step codes are those of the piecewise-linear converter at
every break. The rows of step codes at the 12 points and of the largest lag
come from the step bench of commit 9cd456c, with the flash references parked
on the segment ends and C5 in cycle 10, at the seven inner breaks, s4 of
segment 7 and s3, s5, s6 and s7 of segment 3 (48 runs, extracted bank).
Codes 8, 16, 24, 31, 39, 47, 55, 59, 27, 28, 29 and 31 came out at every
crossing, and the largest lag was F1's at the fine strobe 1 mV below s5 of
segment 3, at fast transistors with slow passives. The first codes after a
sleep come from the sleep_step bench, run once at each crossing before the
park and the earlier C5 strobe (commit a33f1f2) and once after (commit
9bee88e), 1 mV below each break and 1 mV above at 40 C, and are the
converter's own at every break in both.
Every block works at every crossing and every figure holds. The decision at
slow transistors with fast passives is the closest, at 9.98 ns against the
bank's 10 ns, and slower than the slow corner itself (9.43 ns). Its MIM
sampling capacitors are at bcs, but the cause was not split out. The command for each row is in the crossings
target of the Makefile (`signoff sim scripts/crossings.toml BENCH --corner
fast_hot_low,slow_hot_high,fast_passives_slow,slow_passives_fast`). The
sub_ladder_load figures come from the schematic alone, because that bench
holds no comparator.

## Benches
- **Inner nets of the extracted bank inside the core keep their flat names.**
  signoff's help says that a deck probes inner nets as in the schematic, but
  it maps those names only where the deck places the extracted bank itself
  (the offset and decision benches). Inside the core the step bench must
  probe the flat name, xdut.xcore.xbank.xf1_inn_s for xf1.inn_s, so a run of
  it with `--schematic` finds no such node and gives no lag. This is signoff's
  behaviour, not ours, and nothing of ours fails on it.
- **`vector(n)` starts filled with 0 to n-1**, so a failed measure still printed
  a figure. Worst cases are formed from measures that exist only when they
  succeed.
- **A failed measure keeps its old value.** Every measure in a bench has its
  own name, and the kickback bench starts every strobe time negative and prints
  no figure unless each one was found.
- **`>` in a control block is an output redirect.** Comparisons in control
  blocks use `gt`.
- **Transient stopped with 'timestep too small' under gear** in the second
  conversion at tt, at a clock edge, trouble on the supply branch. A maximum
  step of 0.25 ns on every co-simulated and gate-level transient cleared it.
  The conversion, latency and wake transients later ran clean with a 1 ns
  maximum step at tt, slow and fast (0 and 80 C for the conversion), with the
  same codes and a latency of 875 ns at slow, in 7271 time points against
  13996 at tt and 80 C. The kickback, pd and current benches keep 0.25 ns,
  because their figures are peaks and averages over edges.
- **Operating points that converged only through ngspice's transient
  fallback.** signoff noted it for the conversion, latency, wake and kickback
  benches, which leaves latches and floating nodes unsettled. In the kickback
  bench at slow, vhold, the segment ends, the sub ladder and the flash
  references all float after reset, behind open switches with too little
  leakage for gmin stepping. They now start discharged (.ic), and the operating
  point converges by gmin stepping at every corner. The first conversion then
  tracks vhold from 0 V, and hold_residual rose from 0.295 to 0.450 mV at tt
  and 80 C, where the sampled nodes behind the comparators' input filters lag
  vhold at the hold edge (kickback bench, single runs before and after, commit
  898b017). The latches are not given a state, because the extracted bank
  renames their nodes inside the core, where signoff does not map them, and
  each is written at its first strobe. No run log of the clean-clone run of
  commit 8405c1d holds the fallback, in any bench.

## CI time
The whole `.ci/run` in a clean clone with an empty HOME, on 8 cores, took
156.5 CPU-minutes (2240 s of wall time) at commit d4dac88. With the repairs
of the review of the drawn bank, the routed control and the model it took
201.4 CPU-minutes (2902 s) at commit 8405c1d and 239.0 CPU-minutes (3553 s)
at commit 09f039f (bash `times`, user and system of everything it ran). That
is over the 3 CPU-hours that CI allows, which a 2-core machine needs to finish
within 120 minutes. The two runs of nearly the same code differ by 19 %, with
the offset, wake and model benches taking 15 to 40 % longer in the second, so
the machine's speed varied between them. The minutes of each bench below are the sum over its runs
of the time from writing each run's deck to the last write of its log, while
six ran side by side, so they are wall time and only approximate CPU time.

| Bench | Runs | Minutes, commit 7a5da03 | Minutes, commit d4dac88 | Minutes, commit 8405c1d | Minutes, commit 09f039f |
|---|---|---|---|---|---|
| codes | 8 | 7 | 4 | 4 | 4 |
| conversion | 51 | 47 | 30 | 29 | 29 |
| current | 1 | 19 | 7 | 6 | 9 |
| header | 1 | | | 4 | 5 |
| kickback | 9, then 6 | | 7 | 4 | 5 |
| latency | 1 | | 1 | 1 | 1 |
| model | 31 | none | 19 | 23 | 32 |
| offset | 186 | 47 | 44 | 52 | 61 |
| pd | 1 | 8 | 7 | 7 | 9 |
| step | 21 | | | 11 | 11 |
| wake | 3 | | 23 | 38 | 44 |
| whole CI, CPU-minutes | | 145 | 156.5 | 201.4 | 239.0 |

The flow, logic, loading and sample_hold benches take under a minute each. The
four faults took 545 s at commit 8405c1d, most of it the crossed multiplexer
selects, which rerun the model's 17 conversions.

What the repairs added, at commit 8405c1d against d4dac88:
- step, 21 conversions for the step_error row (11 minutes).
- wake, three release phases in a deck of 1820 ns with a 0.25 ns step, where
  one release in 1320 ns with a 1 ns step ran before (38 against 23 minutes).
- offset, a search after each decision state (10 simulations a run against 9)
  behind the built sources (52 against 44 minutes).
- model, the sample_hold and decision decks at nominal and the two-state
  offset search in each mismatch sample (23 against 19 minutes).
- header, the routed sequencer through one conversion at slow (4 minutes).

Cuts made, each with the figures it moved:
- The kickback row runs at 0 and 80 C, the points of hold_residual, so the
  two rows share 6 runs in place of 9. Its figure rose from 2.79 mV (fast,
  75 C) to 3.55 mV (fast, 0 C).
- The conversion, step and codes decks and the model's conversion transient
  take steps of up to 2 ns instead of 1 ns. A conversion at tt and 80 C gave
  the same code in 27.9 CPU-seconds against 32.7 s. The clean-clone run of commit 09f039f gave the same figure in every row as that of commit 8405c1d, but for the duty-cycled current's sixth digit, while its conversion runs summed to 29 minutes in both. The latency
  deck was cut the same way first, and the clean-clone run of commit ee312ee
  failed in pytest, where the latency measurement's tests read 899 against
  900 ns: the stand-in's edges are B-source steps, which set no breakpoint, so
  the crossing came out one step late. The latency deck keeps 1 ns.
- Tried and not kept: the offset bench with `gminsteps=1`, with a 14 or 16 ns
  transient a step, and with a 1 ns step limit, which all took the same time
  within the machine's noise, and with `rshunt`, which took five times as long.
  Its time goes into the operating point that each step solves afresh, about
  0.7 of 1.4 s. Four or six simulations side by side took the same CPU time
  as one alone (14.1 against 14.1 to 14.6 s), so fewer jobs at a time would
  not help.
- The pd deck solves with KLU. At fast it gave both states' currents to five
  digits in 427 CPU-seconds against 528 s without it (single runs of the
  two-state deck side by side with other work, CPU time of each ngspice
  process). The second state lengthened the transient from 1630 to 1860 ns,
  and the one-state deck took 533 s in the same session, so with KLU the
  bench costs less than before.
- Tried and not kept: KLU in the sleep_step deck. The runs at the 10 and
  40 C breaks at tt, slow and fast summed 92.1 CPU-seconds against 97.9 s
  without it (ngspice's rusage), with the same codes, and at fast the runs
  with KLU were the slower ones. Matrix load takes 14.2 of the 16.6 s of a
  run's analysis at slow, so the solver has little to win.

The step bench's 12 points (the seven inner breaks, s4 of segment 7 and s3,
s5, s6 and s7 of segment 3) run at tt, slow and fast, 36 runs against 21, and
the row reference_settling shares them with step_error. At commit a1d7fab,
two at a time beside other simulations, the 36 runs took 1315 s from deck to
last log write (27 to 50 s each), so the 15 added runs cost about 9 minutes.
ngspice's KLU solver (`.options klu`) was tried in the step deck at the point
1 mV below s5 of segment 3, each run timed in user and system time around
signoff sim, the two decks side by side:

| Corner | Without KLU (s) | With KLU (s) | Figures |
|---|---|---|---|
| slow | 38.7 | 33.6 | the same code and lags to every printed digit |
| tt | 40.7 | 34.0 | the same code and reference_lag_mv (0.0399 mV), one lag 0.0063 against 0.0064 mV |

The step deck keeps KLU, which takes back about 2 of the 9 minutes. At fast
the 12 points with KLU (commit a63fd83) gave the same codes and the same
reference_lag_mv at every point as without it (commit a1d7fab), in 402 against
411 s of deck-to-log time, which is within the machine's noise.

The offset bench bisects all five comparators in each run, so the
systematic-offset row costs no runs of its own beyond its six nominal ones.

### Where a run's time goes
We ran each large bench once at one corner with `rusage all` after its
analysis, on the decks of commit 90370ab, while other simulations shared the
machine. CPU times come from `/usr/bin/time` around `signoff sim` (ngspice plus
about 2 s of signoff's own), and the load, factor and solve times from
ngspice.

| Bench, run | CPU s | Iterations | Accepted / rejected timepoints | Where it goes |
|---|---|---|---|---|
| offset, tt, nominal, 0.07 V, 10 steps | 16.8 | per step 83 op, 509 transient | per step 117 / 32 over 20 ns | per step 0.19 s op, 1.04 s transient, 85 % of it device load; 1.3 s parsing once |
| wake, tt, three releases, 1820 ns | 894 | 45851 | 12597 / 2246 | load 692 s, factor 140 s, solve 22 s |
| wake, slow | 958 | 48119 | 12578 / 2512 | load 749 s, factor 139 s, solve 22 s |
| wake, fast | 831 | 44382 | 12479 / 2262 | load 665 s, factor 103 s, solve 17 s |
| model, mismatch sample (tt, seeds 1 and 2) | 33.7, 33.2 | | | the doubled offset search 33.1 and 32.7 s, the rest under 1 s |
| conversion, tt, 25 C | 30.3 | | | |
| step, tt, 40 C break | 36.2 | | | |
| kickback, tt, 0 C | 58.7 | | | |
| latency, slow | 74.9 | | | |

In an offset step the latches have decided by about 6 ns of the 20 ns
transient, and the 28 timepoints after that were a quarter of the step's. The
wake deck takes at least four timepoints a nanosecond from its 0.25 ns step
limit, and 16 % of its time is matrix factoring, which KLU cuts. Repeats of
the same offset run took 15.4 to 20.5 s, so single runs differ by up to about
15 % on a shared machine, and a change smaller than that needs the
iteration counts behind it.

### Solver, deck by deck
We ran each candidate with `.options klu` added and without it, at one point
of its row at tt and slow (and fast where cheap), and compared the figures,
the CPU time and the logs. No run fell back to a transient operating point.

| Deck, point | Corner | CPU s, default / KLU | Figures | Kept |
|---|---|---|---|---|
| wake, both releases | slow | 779.3 / 701.7 | the same to 0.1 ns | KLU |
| current | tt | 482.2 / 334.2 | 43.557 / 43.563 uA | KLU |
| model/control_wake.sp, alone | tt | 311.7 / 290.2 (ngspice alone) | wake charge 48.0436 / 48.0425 pC, power-down 8.534 nA in both | default |
| conversion, 25 C | tt / slow | 30.3 / 32.7, 37.3 / 33.7 | error 0.625 C, code 19 in all | default |
| conversion, 80 C | fast | 37.6 / 30.5 | error 0.625 C | default |
| kickback, 0 C | tt / slow | 58.7 / 48.8, 66.8 / 67.1 | 2.99551 / 2.99553 mV, residual 0.10446 / 0.10421 mV at tt, the same at slow | default |
| codes, code 60 | tt | 36.9 / 32.5 | 0 LSB | default |
| latency | slow | 74.9 / 63.5 | 875.06 ns | default |
| offset, nominal, 0.07 V | tt / slow | 14.6 / 16.0, 16.1 / 42.2 (ngspice alone) | the same | default |

KLU speeds the matrix factoring, which is a small share of the co-simulated
and offset decks, where nearly all the time is the PSP device load. There the
differences lie within the spread of repeated runs, the offset bench at slow
took 2.6 times as long, and KLU met a singular matrix before gmin stepping in
the operating points of the conversion at slow and fast, the latency at slow
and the kickback at tt, where the default solver converged directly or by
gmin stepping without one. Those decks keep the default solver. The model's
gate-level wake deck gained 7 %, also within the spread, and keeps the
default solver too. The wake and current decks hold the routed control,
whose matrix factoring KLU does about four times faster, and take it. The
sample_hold deck (and the model bench, which runs it) and the header bench at
slow are known to fail with KLU, and the .noise analyses break with it.

### Cuts
- **Offset bench, a step ends once every latch has decided.** A B-source
  watches the five latches, and `stop when` ends the transient once every
  latch has split by more than 0.85 vdd with its output on the same side,
  a little past the test each step applies at its end (0.8 vdd). A first
  try stopped once the product of split and output swing passed 0.4 vdd
  squared, which let C5 stop at a split of 0.957 V against the 0.96 V that
  the test needs, with its output a little above vdd (one sample at tt and
  0.40 V), so that sample lost its figure. The watch now tests the split
  itself with margin. Also, `reset` drops the saves and stops of a control
  section, so the steps after it (the high-decision checks, in the bench and
  at each level of the model's run) saved every node of the bank. The saves
  are now `.save` lines in the netlist, and the stop is set again after
  each reset.
- **Offset bench, a first window of +-8 mV.** The bisection starts over
  +-8 mV in 7 steps to the same 125 uV, about 3.5 sigma of the largest
  offset sigma (2.24 mV, fast, 0.07 V). A comparator that decided the same
  way at every step of its window is searched again over the next 16 mV out,
  which keeps the last interval of the one before, up to +-40 mV, so a large
  offset is still found. The stand-in bank's tests find offsets of 11.3,
  -12.7, 26.1 and -30.6 mV and one 50 uV inside the window's edge. A run is
  9 steps against 10, and a sample out of the window costs 7 more.
- Together, on the nominal runs at tt: 16.8 to 14.0 CPU-s at 0.07 V and
  16.3 to 13.9 s at 0.40 V (ngspice 14.6 to 11.6 s and 14.2 to 11.7 s), with
  transient iterations of the last two steps from 1219 to 1043 and accepted
  timepoints from 250 to 184. Five mismatch samples and the nominal run at
  both levels (12 runs, one at a time) took 227.5 CPU-s before and 154.2 s
  after. Every offset_mv, systematic_mv and hysteresis_mv of those twelve
  runs is the same before and after (offset_sigma 1.86 mV of five samples at
  0.07 V and 0.89 mV at 0.40 V, systematic_offset 0.1875 mV at 0.40 V).
  The nominal runs at slow and fast, both levels, took 65.7 CPU-s before and
  54.9 s after, with the same figures (systematic_mv 0.0625 mV at slow and
  0.1875 mV at fast at both levels, no hysteresis).
- **Model bench.** It runs the offset bench's own search at both levels, in
  place of a copy narrowed to +-8 mV, which gave no offset beyond it. A
  mismatch sample at tt took 31.3 and 29.1 CPU-s against 33.7 and 33.2 s
  (seeds 1 and 2), with every offset and missing_codes the same. A coarser
  search there would save one step in nine at each level, about 3 s a
  sample, and was not tried.
- **Wake bench, two releases in place of three.** The early release in clk
  high was bounded by the other two at every corner (table below): its wake
  time lay 50.5 ns under the clk-low release's, and its rail lead 8.9 to
  9.3 ns above the runt release's. The runt release now comes first, 0.6 ns
  before the clk fall at 125.1 ns, and the clk-low release 2 ns after the
  fall at 375.1 ns, in a deck of 1570 ns against 1820 ns. The deck also
  takes KLU.

| Corner | Wake, early / runt / clk low (ns) | Rail lead, early / runt / clk low (ns) | CPU s |
|---|---|---|---|
| tt | 1104.8 / 1095.5 / 1155.3 | 28.24 / 19.116 / 79.016 | 894 |
| slow | 1105.5 / 1096.1 / 1156.0 | 21.129 / 12.278 / 72.16 | 958 |
| fast | 1104.5 / 1095.1 / 1155.0 | 32.707 / 23.363 / 83.265 | 831 |

The table comes from the wake bench of commit 90370ab, default solver, one
run at each corner (extracted bank, routed control).

The two-release deck with KLU of commit ed443e6, one run at each corner:

| Corner | Wake, runt / clk low (ns) | Rail lead, runt / clk low (ns) | CPU s, before / after | Accepted timepoints | Factor and solve s |
|---|---|---|---|---|---|
| tt | 1095.5 / 1155.3 | 19.027 / 79.018 | 894 / 617 | 12597 to 11063 | 162 to 35 |
| slow | 1096.2 / 1156.0 | 11.856 / 72.16 | 958 / 702 | 12578 to 11064 | 161 to 40 |
| fast | 1095.1 / 1155.0 | 23.34 / 83.262 | 831 / 637 | 12479 to 10951 | 120 to 36 |

The wake times and the clk-low rail leads are those of the three-release
runs to 0.1 ns. The runt rail lead fell by 0.09 ns at tt, 0.42 ns at slow
and 0.02 ns at fast, and rail_lead with it (slow 12.278 to 11.856 ns against
its limit of 0 ns). A run of the two-release deck at slow with the default
solver gave the same runt rail lead (11.856 ns), so the drop comes from the
new timeline, where the runt release follows the power-up with the rail down
since the start, in place of an earlier wake and 175 ns of sleep, and not
from KLU. That run took 779 CPU-s (factor and solve 131 s), so at slow the
shorter deck saved 18 % and KLU a further 10 %. The bench's three runs took
44.7 CPU-minutes before and 32.6 after.

### After the cuts
| Bench | Runs | Before | After | How measured |
|---|---|---|---|---|
| offset | 186 | 19.0 CPU-s a mismatch run, 16.4 s a nominal one | 12.9 s and 13.7 s | 12 runs at tt and 4 nominal runs at slow and fast, before and after, one at a time |
| wake | 3 | 44.7 CPU-minutes | 32.6 | one run at each corner, before and after |
| model, mismatch samples | 30 | 33.5 CPU-s a sample | 30.2 s | seeds 1 and 2 at tt |
| current | 1 | 482 CPU-s | 334 s | one run at tt, before and after |
| model, nominal and its fault's rerun | 2 | unchanged but for the offset search | | not run |

In the run of commit 09f039f the offset bench took 61 bench-minutes, the wake
44, the model 32 and the current 9. Scaled by the CPU times above, the cuts
take about 19, 12, 1.5 and 3 minutes from them, so the CI of commit 90370ab
(205.9 CPU-minutes) would come to about 170, and that of commit 09f039f
(239.0) to about 204. The repairs of N1, N3 and N4 ("VARLIN plan review",
fourth part) add about 12 step runs at 0.6 CPU-minute, 21 first conversions
after a sleep at 0.35 and a second pd state of about 9 minutes, which put
back about 23 minutes. The estimate is then about 193 CPU-minutes on a machine
as fast as that of the run of commit 90370ab, still over the aim of 150.
The whole `.ci/run`, the model bench's nominal run and the crossings were
not run for this change.


### The merged repairs in one clean-clone run, and the second round of cuts
A clean-clone `.ci/run` of commit 6e69b6e, with the park of the flash
references, the first conversion after a sleep, the two-state pd bench and
the cuts above, took 2942 s of wall time and 189.1 CPU-minutes on 8 cores
(bash `times`), and failed on one row: the current deck with KLU stopped on a
time step too small at 220 ns at tt ("trouble with node vin") on the merged
netlists, so supply_current had no value and its run took about 1 minute of
the total instead of about 8. The current deck keeps the default solver
again, and gave 43.80 uA at tt in 511 CPU-s (signoff sim after the merge).
With that run restored the total would have been about 196 CPU-minutes.
Minutes of each bench in that run, from each run's deck to its log, six
side by side:

| Bench | Runs | Minutes |
|---|---|---|
| offset | 186 | 44.4 |
| wake | 3 | 29.2 |
| conversion | 51 | 27.1 |
| step | 36 | 16.8 |
| sleep_step | 21 | 6.6 |
| pd | 1 | 5.6 |
| header | 1 | 5.5 |
| kickback | 6 | 4.5 |
| codes | 8 | 3.6 |
| latency | 1 | 1.3 |
| sample_hold, loading | 6 | 1.0 |

The model bench's nominal run took 672 CPU-s (conversions 254 s, the
control's gate-level wake 342 s) and each mismatch sample 30 to 40 s. The four
faults took 648 s, most of it the model's nominal run again under the crossed
segment selects. A clean build took 118 CPU-s and pytest 216 CPU-s.

Cuts made after that run:
- **The conversion bench converts once, the first conversion after reset.**
  Its operating point is taken with the control in reset, so the ground
  switch is open, the break taps sit near vref and the flash references and
  segment ends float down to a few tens of mV. From 40 to 80 C this start
  is at least as far from the references as the far conversion at 0 C that
  it replaces, since they rise from below in both. From 0 to 35 C it is not:
  the far conversion at 80 C left the references near 0.4 V, falling onto
  their taps, while after reset they rise from 0.05 V by less. That stress
  from above is no longer in the conversion rows. It stays in the step bench,
  whose breaks at 10, 20 and 30 C and points in segment 3 all follow a
  conversion at 80 C 1 mV from the edge they test, and in reference_settling.
  The conversion rows judge the code at a code edge, where an error of
  2 C needs two codes off, about 7 mV, against lags of at most 0.36 mV
  (reference_settling), so the far conversion there could not change the
  figure. Restoring it for 0 to 35 C would cost about 5.6 CPU-minutes.
  The 51 runs gave 0.625 C at every temperature and corner in 17.8 minutes,
  against 27.1 in the run above (signoff sim, six side by side), and 15.0
  minutes in the clean-clone run of commit 224e716.
- **The wake deck's step limit is 0.5 ns instead of 0.25 ns.** The three
  corners ran (the 1 ns step had stopped at slow while the rail came up). In
  the clean-clone runs of commits 6e69b6e (0.25 ns) and 224e716 (0.5 ns) on
  the same netlists, the wake times agree to 0.01 ns and the rail leads to
  0.03 ns (slow runt 12.004 and 12.009 ns), and the three runs took 29.2 and
  26.5 minutes.
- **The offset bench bisects its first window 6 times, to 250 uV, instead
  of 7.** In twelve runs at tt (five samples and the nominal run at each vcm)
  every offset moved by 62.5 uV, from the centre of a 125 uV interval to that
  of the 250 uV interval around it. The runs took 147 CPU-s against 185 s
  (signoff sim, three and two at a time beside other simulations, so the
  difference is rough). offset_sigma of those five samples read 1.92 against
  1.86 mV at 0.07 V and 0.884 against 0.886 mV at 0.40 V, and
  systematic_offset 0.125 against 0.1875 mV. In the clean-clone runs of
  commits 6e69b6e and 224e716 the 186 runs took 44.4 and 38.9 minutes.
- **The model bench's mismatch samples bisect 5 times, to 0.5 mV,** a seventh
  of the smallest LSB, since those samples feed the stretch row
  missing_codes alone. The nominal run keeps the offset bench's own search.

Tried and not kept:
- reltol=1e-3 in the offset deck: 22 % less CPU time, but offsets moved by up
  to several steps, some runs showed hysteresis that the default tolerance
  does not, and one run lost its result.
- reltol=1e-3 in the model's gate-level wake deck: it stopped on a time step
  too small at the pd fall ("trouble with node clk").
- A 1 ns step limit in the pd and current decks: both stopped on a time step
  too small near the reset release at 100 ns.

### The clean-clone run after the second round of cuts
`.ci/run` in a clean clone of commit 224e716, with an empty HOME, on 8 cores,
took 2796 s of wall time and 177.1 CPU-minutes (bash `times`), within the
3 CPU-hours that CI is allowed and 27 minutes over the aim of 150. It ended
SIGNOFF OPEN on signoff/varlin.toml (only kickback fails, pending) and SIGNOFF
PASS on signoff/varlin_bank.toml, with every planted fault caught. Minutes of
each bench in that run, from each run's deck to its log, six side by side:

| Bench | Runs | Minutes |
|---|---|---|
| offset | 186 | 38.9 |
| wake | 3 | 26.5 |
| step | 36 | 18.2 |
| conversion | 51 | 15.0 |
| current | 1 | 8.5 |
| pd | 1 | 6.4 |
| sleep_step | 21 | 6.1 |
| kickback | 6 | 5.3 |
| header | 1 | 5.0 |
| codes | 8 | 4.5 |
| latency | 1 | 1.1 |
| sample_hold, loading | 6 | 1.0 |

The model bench's nominal run took 648 CPU-s and each mismatch sample about
23 s (30 to 40 s before), the four faults 659 s and pytest 133 s of wall time.
The figures that the cuts moved, against the run of commit 6e69b6e:
offset_sigma 2.240 against 2.238 mV (fast, 0.07 V), systematic_offset 0.125
against 0.1875 mV, rail_lead 12.0 against 12.004 ns (slow, runt), and
missing_codes, the stretch row, still 3 in the worst sample but with codes
lost in 6 of 30 samples against 4, since the samples' offsets now lie on a
0.5 mV grid. The conversion rows read 0.625 C at every temperature and
corner in both. The rest of the 177 minutes is the model bench (about 22), the faults, the
build and pytest. What remains to cut toward 150 is, in order of size, the
offset bench's 186 runs, whose bisection is near the fewest steps for its
resolution, the wake bench's gate-level conversion after each release, and
the model's gate-level wake, which its fault reruns.
