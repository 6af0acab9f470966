Design review findings
======================

The plan was reviewed before any design work, by reading and hand arithmetic
from the kit's model cards and Liberty. A second review of the plan added the
cases S1 and S2. Two later changes to the architecture, each made after a
simulation showed its failing case, are listed as A1 and A2. A review of the
built design, from its schematics, benches and run logs, added L1 to L9. L1,
L2, L4 and L9 concern the control's flow and power gating, which are not built
yet. Each finding has a failing case, a severity, the fix that went into the
design and the test or run that exercises its failing case. The findings cite
"VARLIN plan review" and its two later parts by number.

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
     - The sequencer sits behind an NMOS footer that opens in power-down, and
       AND gates hold its outputs idle. The clock stop, the synchronizer and
       the code register stay powered. The sequencer's flops power up in an
       unknown state and are held in reset until the synchronizer lets go. In
       layout the sequencer needs an isolated p-well, because the stdcells tie
       their VSS rail to the substrate.
     - Bench pd (row pd_current), bench current (row supply_current) and the
       control's self-check, which forces the sequencer to unknown values in
       power-down.
   * - A2
     - C1 strobed at the same edge that ends track, so it could sample vhold
       during the sample-and-hold's hold transient (1.1 mV for 100 ps at tt).
     - Minor
     - C1's strobe starts at the falling clock edge of its cycle and ends at
       the next rising edge, where its result is taken. Its decision needs
       under 10 ns at slow.
     - Bench kickback (C1 window), bench latency at slow, and the control's
       self-check of the strobe's half cycle.
