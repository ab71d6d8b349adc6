Design review
=============

The tree holds the geometry core, the kit readers, the template, tsz_hskeep_1 and tsz_pcdrv_4
with their LEF, CDL and Verilog views, the sign-off configuration and CI. No match line,
characteriser or sizing loop exists yet, so every finding of the plan's two reviews is still
open, and each row names the part that will close it.

We have not simulated any of these cases ourselves. The first review's figures come from its own
short ngspice runs of schematic-level match lines with the kit's lv models, and the second
review's cases were worked by reading. The only runs of ours behind this page are OpenSTA 3.1.0
probes on two small Liberty cells written for the purpose, described in doc/rules.rst. The
rules that the second review adds for parts not yet built are also in doc/rules.rst.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The halved-keeper fault could not fail. The cell's own complements cancel noise that is
       common to A and B, and one-sided noise leaks at most 3 µA at fs and 125 °C, against about
       5 µA from even a halved keeper.
     - blocks the mission
     - Noise figures are margins with a floor of 40% of VDD. Single-rail cells get a single-side
       row, fs_hot is a sign-off corner, and the fault is judged on the single-side row of
       tsz_mlfoot4_1 at fs_hot.
     - mlfoot4_noise for the sized and the halved keeper at tt, ss and fs_hot, and the keeper
       fault entry
     - open (tsz_mlfoot4_1, sizing loop)
   * - 2
     - Counted against one branch device, a keeper at K = 2 holds PN near 1.0 V against a
       single mismatch, well above the inverter trip, so MISS never rises.
     - wrong result
     - K is taken against the whole evaluating path. The keeper stays at least 0.30 um wide and
       is weakened by length. The loop requires evaluation at sf and reports K = 1 and K = 2.
     - A loop case with a keeper that cannot evaluate must come out infeasible with its reason.
     - open (sizing loop)
   * - 3
     - With the keeper gate on the loaded MISS pin, a 2% change in keeper width moved the delay
       at ss and 125 °C from 1.99 ns to 1.58 ns or 3.10 ns.
     - wrong result
     - A feedback inverter driven by PN drives the keeper gate.
     - The loop records the delay at ±2% keeper width, and the agreement rows hold within 5%.
     - fix drawn in tsz_hskeep_1, test open (sizing loop)
   * - 4
     - In the footless cell, four mismatching bits held while CLK is low leave PN at 0.18 V and
       MISS high, drawing 123 µA at tt.
     - wrong result
     - Inputs are low from a reset window after CLK falls until CLK rises, the precharge is
       sized for that window, signoff gets the dual-rail convention, and tagcmp feeds the cell
       from CLK-gated kit and2 cells.
     - A case in tests/cases with inputs held into precharge, and the footless instance of
       tagcmp through DRC, LVS and its benches
     - open (tsz_mlfree4_1, routed block)
   * - 5
     - signoff's precharge key lets an input rise during evaluate. A0 rising with B0 high turns a
       mismatch into a match that the discharged PN cannot follow.
     - blocks the logic and arcs checks
     - The footed cells give signoff vectors in which data changes only while CLK is low, and
       our own bench checks each setup and hold at one point.
     - ``signoff run --only logic`` on tsz_mlfoot4_1, and the constraint re-check
     - open (tsz_mlfoot4_1, characteriser)
   * - 6
     - A keeper at K = 1 on 0.15 um branches is 0.15 um wide, and halving it breaks the Activ
       minimum. A patch on the sizes file also loses its context at every loop run.
     - blocks the faults check
     - The patch halves the keeper in the generator's code, and the keeper is never narrower
       than 0.30 um.
     - After a fresh loop run the patch applies to a copy and gives a DRC-clean keeper of half
       the width.
     - open (tsz_mlfoot4_1, sizing loop)
   * - 7
     - A foot 0.64 um or wider holds two contacts, so removing one leaves it connected and LVS
       passes.
     - blocks the faults check
     - The patch removes every contact on the foot's VSS side.
     - ``signoff run --only lvs,faults`` with the entry
     - open (tsz_mlfoot4_1)
   * - 8
     - A naive characteriser needs about 76,000 transients per corner for the domino data pins,
       hours on two cores, and abutment over every row cell would want 640 junctions against
       signoff's 500.
     - blocks the mission
     - 3 by 3 constraint tables for one pin per class, the worst side state found once per arc,
       a measured transient step, slices shaped by measured times, and CI printing every step's
       time.
     - The step times that .ci/run prints, and the characterisation time of tsz_mlfoot4_1 and
       of each slice
     - open (characteriser, slices)
   * - 9
     - Re-running the loop on the 32-bit slice inside signoff costs 3.5 to 16 minutes per
       candidate, and on a 4-bit cell the missing diffusion and wire moved the delay by -5% and
       +9%, which can cancel.
     - costs a budget
     - The fault re-scores the committed sizes once, on the cell with the largest measured gap,
       and the loop's provenance test is a second catcher.
     - The fault entry run alone with its time, and the gap recorded with the sizes
     - open (sizing loop)
   * - 10
     - The CLK swap fault could crash the characteriser, and a crash is no catch.
     - blocks the faults check
     - The fault builds only GDS and CDL, so signoff's logic check meets the swapped devices.
     - The fault entry run alone
     - open (tsz_mlfoot4_1, characteriser)
   * - 11
     - The footless cell's 16 gate pins sat about 0.44 um apart against a 0.48 um Metal2 pitch,
       so at least two had no track.
     - costs a budget
     - At least 22 sites, or staggered pin shapes.
     - OpenROAD pin access in tagcmp with the cell placed
     - open (tsz_mlfree4_1, routed block)
   * - 12
     - The complement inverters need NMOS columns in the lower half, a flat 32-bit node has 64
       drains in 32 diffusions, and the clock driver needs a load axis up to 1.2 pF.
     - minor
     - Folded into the plan.
     - The width of tsz_mlfoot4_1, and the load axis in the Liberty of tsz_pcdrv_4
     - open (tsz_mlfoot4_1, slices, characteriser)

Second review
-------------

Every case below is correct as stated, and its test belongs to a part that does not exist yet.
The fix for R2-1 differs from the one suggested, and R2-5 needs one addition, because OpenSTA
does not enforce the suggested checks as written (see doc/rules.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 27 19 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R2-1
     - A kit flop on the rising CLK edge drives A0 of tsz_mlfoot4_1, so A0 changes early in
       evaluate while PN is already discharging on the old mismatch, and MISS stays high for
       matching data. Setup is checked against the next rising edge and hold against the
       previous falling edge, so both pass, and signoff never changes data during evaluate.
     - wrong result
     - The Liberty keeps setup to the rising edge and hold after the falling edge. The block
       adds a phase check that no path launched at the rising CLK edge reaches a single-rail data
       pin. Compare data in tagcmp and the study are launched at the falling edge. (Rules,
       Single-rail data window.)
     - Phase check on the routed tagcmp, and a fault of ours that moves one compare input onto
       a rising-edge flop and must fail it
     - open (characteriser, routed block, study)
   * - R2-2
     - At fs_hot, inputs of tsz_mlfoot4_1 at 0.40 VDD leave the complement inverters near their
       unity-gain point, so all eight branches leak, while at full VDD the bits match and MISS
       stays low. A bisection whose first probe at 50% passes climbs to 100%.
     - wrong result
     - The margin is the largest amplitude below which every amplitude passes, found by steps
       from zero to the first failure and a bisection below it, in the loop and in every noise
       bench. (Rules, Noise margin.)
     - A unit test of the search on a synthetic pass test with a failing window, and the noise
       benches
     - open (sizing loop, benches)
   * - R2-3
     - tsz_orcomb4_1 and tsz_mlfree4_1 take data that arrive during evaluate, but get only
       CLK-to-MISS arcs. OpenSTA drops the data delay from the path and checks late data only
       against the next rising edge. For the footless cell, setup to the rising edge also
       contradicts its own protocol.
     - wrong result
     - Both cells get data-rise to MISS-rise arcs and a data-rise setup to the falling CLK edge.
       The footless rails are checked in the block for the reset window and for their drivers.
       (Rules, Timing arcs and checks, and Footless cell.)
     - The Liberty of both cells through signoff's liberty and arcs checks, and the phase check
       in tagcmp
     - open (characteriser, tsz_orcomb4_1, tsz_mlfree4_1, routed block)
   * - R2-4
     - The locked noise row of the footless cell pulses all 16 rails from the null state, so
       each branch has two devices at the noise level. In a real match one device of every
       branch is fully on, and a keeper trimmed to pass the locked row lets PN fall on a match.
     - wrong result
     - The locked row stays. A project row mlfree4_match_noise adds the matching state with
       the pulse on every low rail, and the loop judges it too. (Rules, Footless cell.)
     - mlfree4_noise printing match_margin_pct at tt, ss and fs_hot
     - open (tsz_mlfree4_1, sizing loop)
   * - R2-5
     - No judged figure needs PN to recover, so the loop can shrink the precharge PMOS. At ss a
       short CLK low after a mismatch leaves PN low, the next match reads as a miss, and
       Liberty gives no minimum CLK low width to stop it.
     - wrong result
     - The loop requires a bounded recovery time after an all-mismatch evaluate, with the
       footless reset fight included. The measured time becomes the Liberty minimum CLK low
       width, and CLK-to-MISS arcs are written as edge arcs so that OpenSTA checks it. (Rules,
       Precharge recovery.)
     - The loop's recovery figure, a bench that runs a match right after a mismatch with CLK
       low for the Liberty width, and pulse-width slack in tagcmp
     - open (sizing loop, characteriser, routed block)
