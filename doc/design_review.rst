Design review
=============

The tree holds the geometry core, the kit readers, the template, tsz_hskeep_1, tsz_pcdrv_4 and
tsz_mlfoot4_1 with their views, the characteriser with Liberty and Verilog for those three cells,
the sizing loop that sized tsz_mlfoot4_1 on its extracted layout, benches of all three cells,
seven fault entries, the sign-off configuration and CI. Findings that need a part not built yet
stay open, and each row names that part.

The first review's figures come from its own short ngspice runs of schematic-level match lines
with the kit's lv models, and the second review's cases were worked by reading. Our runs behind
this page are the sign-off runs of tsz_mlfoot4_1 named in each row, the tests named there, and
the OpenSTA 3.1.0 probes described in doc/rules.rst. The rules that the second review adds for
parts not yet built are also in doc/rules.rst.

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
     - The fault keeper_width_halved (patch on the generator's keeper code) against
       mlfoot4_single_noise, and the noise bench at every corner
     - closed: the halved keeper gives 36.7% at fs_hot against 41.6% sized, and signoff's faults
       check catches it
   * - 2
     - Counted against one branch device, a keeper at K = 2 holds PN near 1.0 V against a
       single mismatch, well above the inverter trip, so MISS never rises.
     - wrong result
     - K is taken against the whole evaluating path. The keeper stays at least 0.30 um wide and
       is weakened by length. The loop requires evaluation at sf and reports K = 1 and K = 2.
     - The test mlfoot4_keeper_k2_record draws the cell at K = 2 and records whether it
       evaluates at sf. A loop case with a keeper that cannot evaluate must come out infeasible.
     - closed: in the loop run of cells/sizes/tsz_mlfoot4_1.loop.txt, K = 1.99 (keeper
       0.46/0.13 um) is infeasible on its extracted layout, MISS at 0.1% of VDD at sf_cold and
       11% at sf_hot, and K = 0.99 evaluates at every corner. The unit test of a cell that never
       evaluates requires the reason and no delay.
   * - 3
     - With the keeper gate on the loaded MISS pin, a 2% change in keeper width moved the delay
       at ss and 125 °C from 1.99 ns to 1.58 ns or 3.10 ns.
     - wrong result
     - A feedback inverter driven by PN drives the keeper gate.
     - The loop records the delay at ±2% keeper width, and the agreement rows hold within 5%.
     - closed: with the loop's pick, keeper width -2% and +2% move the delay by -0.4% and +0.4%
       at tt and by -0.8% and +0.8% at sf_cold (cells/sizes/tsz_mlfoot4_1.toml)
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
     - closed: with vectors of 16 compares (precharge, data, evaluate) the logic check passes at
       every corner. signoff then simulates none of the cell's constraints, and
       tests/benches/check_constraints.py re-simulates each at one point. signoff's liberty
       check still asks for data-to-MISS arcs, which the cell must not have; that item is a
       'tool:' row in signoff/pending
   * - 6
     - A keeper at K = 1 on 0.15 um branches is 0.15 um wide, and halving it breaks the Activ
       minimum. A patch on the sizes file also loses its context at every loop run.
     - blocks the faults check
     - The patch halves the keeper in the generator's code, and the keeper is never narrower
       than 0.30 um.
     - The fault keeper_width_halved, built by signoff, and the kit DRC deck on its GDS
     - closed: the patch halves the 0.30 um keeper to 0.15 um in layout and schematic, the row
       builder draws it with contact pads, and its GDS has no DRC violation
   * - 7
     - A foot 0.64 um or wider holds two contacts, so removing one leaves it connected and LVS
       passes.
     - blocks the faults check
     - The patch removes every contact on the foot's VSS side.
     - The fault foot_contacts_removed in signoff's faults check
     - closed: lvs fails with the foot node split from VSS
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
     - open for the slices. The characteriser keeps to the fix (doc/charlib.rst), and
       tsz_mlfoot4_1 still takes most of the characterisation time: see the times that CI prints
       and the closing note of the characteriser
   * - 9
     - Re-running the loop on the 32-bit slice inside signoff costs 3.5 to 16 minutes per
       candidate, and on a 4-bit cell the missing diffusion and wire moved the delay by -5% and
       +9%, which can cancel.
     - costs a budget
     - The fault re-scores the committed sizes once, on the cell with the largest measured gap,
       and the loop's provenance test is a second catcher.
     - The fault entries loop_prelayout_netlist and loop_prelayout_provenance, and the gap
       recorded with the sizes
     - closed for tsz_mlfoot4_1: the re-score is of the delays only, the gap is 0.7% at fs_hot
       to 5.7% at sf_cold on the loop's pick, and the slices are not built
   * - 10
     - The CLK swap fault could crash the characteriser, and a crash is no catch.
     - blocks the faults check
     - The fault builds only GDS and CDL, so signoff's logic check meets the swapped devices.
     - The fault entry clk_swapped_with_data in signoff's faults check
     - closed: the fault's build makes GDS, LEF and CDL only, and the logic check fails on the
       swapped cell against the committed Verilog and Liberty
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
     - width recorded (45 sites against 38 for the kit tree and the plan's 28, see the layout
       review below); load axis open (characteriser)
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
     - The test mlfoot4_noise_window (a stand-in cell that fails only between 0.36 and 0.48 VDD
       must give 35.9%), and mlfoot4_noise at every corner
     - closed: the loop runs the same search, tested on the same stand-in, and its margins
       equal the bench's at every corner on the first sizes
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
     - closed for the loop (recovery and a quiet match after 0.5 ns, doc/loop.rst) and the
       characteriser; open for the routed block

Review after the footed cell was drawn and sized
------------------------------------------------

The plan's second review came after tsz_mlfoot4_1 was drawn, sized and characterised. It worked
by reading, with CPU figures scaled from the footed cell by device count, and its five findings
are numbered on from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 13
     - The ten-cell CI budget could not close on the plan's own figures. The constraint
       re-checks of tsz_mlfoot4_1 alone filled the unit-test line (650 s against 600 s), a 32-bit
       slice's own characterisation came to about 4,000 s, and the slices' noise and delay benches
       at five corners to about 6,300 s. The searches already started at the previous point's
       value.
     - blows the budget
     - Each budget line is measured CPU per run times runs, cell by cell. Searches start from
       brackets extrapolated from every point of their table found so far. Runs start from the
       DC state where that agrees within 1 ps. If the projection still exceeds 60 minutes, the
       plan changes before the slices are drawn, never by dropping a check.
     - doc/ci.rst (the before and after runs held to two cores, and the projection), the
       searches' tests in charlib, report.txt
     - open: the searches take 6.4 to 6.5 runs against 9.4 replayed with the old start, the DC
       start was tried and refused (2 to 36 ps off the simulated lead, doc/charlib.rst), and the
       fault copies now compile one file each. The projection comes to about 133,000 CPU s
       against 7,200 s, most of it the slices, so the plan must change before they are drawn
   * - 14
     - tsz_mlfoot32_1 at a 2.5074 ns CLK transition. The OR node can precharge only after the
       segments' MISS have fallen, so the segment's 1.01 ns low width leaves about 0.1 ns for it,
       and signoff simulates no width for a cell with vectors.
     - wrong result
     - The slice measures its own CLK low width at all four CLK points, its power and leakage,
       and checks its pins at the slowest CLK point as well. Its segment is characterised with
       the MISS load it has inside the slice.
     - The slice's width table and a quiet matching compare on the slice
     - open (slices not drawn)
   * - 15
     - A mismatch that stands through the low phase charges the current mirror's diode node and
       a floating CLK foot. When the data change to a match, M8's gate is still charged as the
       foot turns on, and PN discharges in a matching compare.
     - wrong result
     - No node that drives M8's gate may carry charge from the low phase: M7 and M8 on VSS with
       a precharge sized to win, or the mirror gate clamped to VSS while CLK is low. Every
       single-rail cell gets a matching compare after a mismatch that stood through the low
       phase and changed at the setup time.
     - That case in the benches and tests of tsz_mlcm4_1
     - open (tsz_mlcm4_1 not drawn)
   * - 16
     - With four mismatching rails held into precharge, tsz_mlfree4_1 sits with PN at 0.18 V and
       MISS high before CLK rises, so there is no CLK to MISS edge to measure.
     - wrong result
     - The stimulus is stated per input kind. Monotonic-input cells hold every input low through
       the low phase and raise the completing input with CLK.
     - The footless cell's delay bench
     - open (tsz_mlfree4_1 not drawn; the loop's stimulus is reworked with its worst case)
   * - 17
     - Delay and energy were compared with a tree of xor2_1, nor4_1 and inv_1, area with the
       38-site Yosys and ABC result, and at 8 and 16 bits a 38-site segment with an OR stage
       cannot fit the reference's 80 and 158 sites.
     - wrong comparison
     - One reference at each width, Yosys and ABC on sg13g2_stdcell for the same function and
       polarity, for delay, energy and area. A segment takes its site budget from its slice.
     - The comparison tables of each cell's design note and of the study
     - open (doc/mlfoot4.rst still compares with four xor2_1 and a nor4_1; slices and study
       not built)

Layout review of tsz_mlfoot4_1
------------------------------

The drawn cell brought a change to the plan: PN and the foot node run on two Metal2 buses inside
the cell. Its layout was checked against the plan and the issue with extraction, ngspice runs of
the extracted cell, builds of all three faults, an OpenROAD placement with pin access and a
short detailed route, and a reading of the change. A KLayout DRC of that routed placement,
antenna rules and mismatch were not run. The table gives each case with the fix and the run that
now covers it. Figures before a fix come from the review's runs on the first drawn cell (46 sites,
complement pair at 0.30/0.26 and 0.52/0.13 um, keeper 0.30/0.22 um).

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - Common noise at fs_hot was 36.2%. Around the complement inverters' trip point both
       devices of every branch are half on, and PN falls. On the schematic a 0.05 VDD step jumped
       over the window (0.436 to about 0.47 V) and the bench reported 100%.
     - wrong result
     - Complement pair at L = 0.20 um for both devices, which moves the trip point to 0.376 VDD
       at fs_hot. The noise bench steps by 0.0125 VDD.
     - mlfoot4_common_noise at every corner (100%), mlfoot4_noise_window
     - closed
   * - L2
     - The keeper-halved fault could not be built: a 0.15 um finger holds no contact, and
       signoff counts a failed build as no catch.
     - blocks the mission
     - The row builder gives narrow fingers contact pads. The keeper stays at 0.30/0.21 um, so
       nothing is made slower for the fault.
     - The fault keeper_width_halved, the kit DRC deck on its GDS, and the unit test for narrow
       fingers
     - closed
   * - L3
     - PN carried 13.9 fF against the plan's estimate of about 6 fF. At the 0.21 um minimum
       spacing the two buses alone coupled 3.8 fF between PN and foot. Without that coupling the
       tt delay fell from 220.6 to 198.4 ps.
     - costs a budget
     - The PN bus moved up to the low band level, 0.545 um from the foot bus.
     - mlfoot4_delay: 212.7 ps at tt after the move, with the final sizes
     - closed; the rest of the PN load is the loop's
   * - L4
     - Metal2 cannot cross the buses, so about 37 of the 45 Metal2 tracks over the cell are closed
       to routes through the row. A 32-bit slice of eight segments would close about 150 um of row.
     - costs a budget
     - None in the cell. Every pin is reachable from above, and the review's placement routed
       with no violation, crossing the row on Metal4.
     - tagcmp, with the pin access recorded per pin
     - open (routed block)
   * - L5
     - The cell was 46 sites against 38 for four sg13g2_xor2_1 and one sg13g2_nor4_1, and the
       plan's estimate of 28. Ten diffusion breaks take 5.1 um and the complements 4.6 um.
     - costs a budget
     - Keeper back at 0.30 um (45 sites). Not tried: ending the foot group on the A3 complement's
       source column, and foot fingers beside each chain.
     - The width printed by tarsize and the LEF size
     - open
   * - L6
     - tests/unit/test_tech.cpp did not compile (Coord undeclared).
     - blocks CI
     - Declared.
     - make test
     - closed
   * - L7
     - The CLK pin bar was 0.16 um wide, too narrow for a Via1 without a Metal1 patch.
     - minor
     - The bar is 0.21 um, grown over the drain column. The B pins are 0.21 um too.
     - signoff lef
     - closed
   * - L8
     - Our LEF had no antenna data, which every kit cell has.
     - minor
     - Inputs carry ANTENNAGATEAREA from the circuit. Outputs carry no ANTENNADIFFAREA yet.
     - cell_views (OpenROAD reads the LEF without a warning)
     - open for the output diffusion area
   * - L9
     - The two layout fault patches applied 13 lines off.
     - minor
     - All three patches were made again from the final generator.
     - signoff faults
     - closed
   * - L10
     - The single-side margin at fs_hot is close to the floor, and the keeper fault rests on it.
     - minor
     - None. The loop holds the row at every candidate, and its pick sits at 40.5% (40.3% with
       the keeper 2% narrower), where the next keeper step fails the common margin first.
     - mlfoot4_single_noise at fs_hot, keeper_width_halved (35.5%)
     - accepted: the margin is thin by the loop's choice, see S8

Sizing loop review
------------------

The loop's design was checked before it landed, against the plan, the issue and the rules, by
reading the change and by the checker's own runs: signoff sim of the delay bench at every corner
with pre-layout picks, drawn checks of the candidates at both ends of every move's range, a timed tool
build, and a reading of the first loop run. No CI run, full sign-off or fault entry was part of
it. The figures below come from those runs unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - With pre-layout picks for the first sizes, the locked 5% row read 2.78% at tt, 4.17% at
       ss, 0.18% at fs_hot, 4.56% at sf_cold and 3.14% at sf_hot, so the pre-layout fault could
       not fail it. Over the first run's candidates the sf_cold gap ran from 3.7% to 6.8%.
     - blocks the mission
     - Our own row mlfoot4_pick_agreement holds error_pct to 1%, because the pick and the bench
       run the same stimulus on the same netlist and agree to 0.01 ps. The locked row stays.
     - The fault loop_prelayout_netlist against the locked row, and mlfoot4_pick_agreement at
       every corner on every landing
     - closed: on the loop's pick the gap is 5.7% at sf_cold, which the locked row catches
   * - S2
     - The provenance check reads a label and a hash that the loop writes itself, so a loop that
       scores one figure on another netlist but records the extracted one would pass it.
     - wrong result
     - The 1% row sees any pick made on another netlist. The provenance check also runs on the
       committed sizes in CI.
     - mlfoot4_pick_agreement, agreement/provenance_committed
     - closed
   * - S3
     - With the picks file missing or one pick line bad, the delay bench stops at every corner,
       and mlfoot4_evaluates, which reads the same run, fails with it.
     - wrong result
     - None. Both rows fail, loudly and never as a pass, and the picks are committed with the
       sizes that made them.
     - agreement/bench_missing_picks_fails and the other must-fail cases of the script
     - accepted
   * - S4
     - CI was 45 minutes, and every fault copy compiles the whole tool (about 350 CPU seconds).
       Two new fault entries with a full re-score each would have reached the 60-minute limit.
     - costs a budget
     - The fault build re-scores the delays only. Every copy of the tree compiles through one
       compiler cache, so a fault copy builds the files its patch touches. The TOML reader moved
       out of the loop's source, which now compiles in 22 s instead of about 60.
     - CI's step times
     - see the closing note of the loop's issue
   * - S5
     - The loop's evaluate deck repeats the bench's stimulus in its own code, and a drift between them
       under 5% would pass unseen.
     - wrong result
     - mlfoot4_pick_agreement compares the two at every corner on every landing, to 1%.
     - mlfoot4_pick_agreement
     - closed
   * - S6
     - No test held the evaluate delay or the loop's noise deck to a closed-form value, and the ss and
       sf_hot picks were never told apart in a test.
     - wrong result
     - Stand-ins with a known RC delay and the slow state on either side, the window cell for
       the noise search, and bench runs at ss and sf_hot with picks only one of them can meet.
     - sizing/the evaluate delay against a closed-form value, sizing/the noise search of the loop,
       agreement/bench_ss_takes_its_pick, agreement/bench_sf_hot_takes_its_pick
     - closed
   * - S7
     - From the thirteenth candidate of the first run, the precharge PMOS sat at its least
       width with ss recovery at 448 to 480 ps, but recovery alone lets MISS rise in the next
       match.
     - wrong result
     - The loop also requires a quiet match after a 0.5 ns CLK low. It rejected MPC at 0.48 um
       (MISS at 13.0% and 15.9% of VDD at ss).
     - sizing/the quiet match after a mismatch against the closed-form RC rise, and the loop run
     - closed
   * - S8
     - The single margin at fs_hot had little headroom (40.2% to 40.4% for K = 0.67).
     - minor
     - The keeper study adds the single margin with the keeper 2% narrower. A value under 40%
       is printed as a note.
     - cells/sizes/tsz_mlfoot4_1.toml: 40.5% sized and 40.3% at -2% at fs_hot
     - recorded
   * - S9
     - The output stage's trip point on PN is bounded only by the input noise rows, and the
       energy figure holds data static, so the drivers' and the complements' energy is not in
       the objective.
     - minor
     - None yet. The noise rows hold at every corner on the pick, and switching data between
       compares belongs to the study's energy figure.
     - mlfoot4_common_noise and mlfoot4_single_noise
     - open
   * - S10
     - The loop runs no DRC or abutment on its candidates.
     - minor
     - None in the loop. The check drew both ends of every range, which passed drc, lvs, lef and
       abutment, and signoff judges the committed pick.
     - signoff's drawn checks on every landing
     - accepted
   * - S11
     - An infeasible figure was written as 0, and a pick of 0 would make the bench refuse every
       corner.
     - minor
     - The lowest MISS level is kept when a state does not evaluate, and no picks file is
       written while any corner lacks a delay.
     - cells/sizes/tsz_mlfoot4_1.loop.txt (K = 2 reads 0.1% and 11%)
     - closed
   * - S12
     - The loop's rewrite drops the reasons of the first sizes, and a test passed a folder of the
       source tree as the loop's output folder.
     - minor
     - The reasons stay in the history of the sizes file, and the loop's reasons are in
       doc/mlfoot4.rst. The test copies its case into the build folder.
     - sizing/refused_sizes_are_infeasible
     - closed
   * - S13
     - The loop named its five corners, so a corner added to signoff/tarsize.toml would get no
       pick.
     - minor
     - The loop takes every corner of the limits file and every corner the project file defines.
     - the loop's start-up
     - closed
   * - S14
     - The delay bench left the plain deck for a script on an incomplete reason: our own sf
       corners can carry parameters, and a deck can read its temperature.
     - minor
     - Kept. ss is locked and can carry no parameter, and a deck default for a parameter that
       only some corners set depends on how ngspice treats a repeated .param, which signoff's
       run and plain ngspice answered differently in our probe. The script loads the kit's
       .spiceinit, not signoff's.
     - doc/loop.rst, Agreement and provenance
     - accepted

Committed start review
----------------------

The start of the setup and hold searches at the committed library, toml11 compiled once and the
tool at -O1 were checked before they landed by their own runs: stand-in searches, characterisations
of tsz_mlfoot4_1 at tt and fs_hot from a copy of the committed library with the A0 and B0
entries moved by -100 to +300 ps, an instrumented copy that ran every one of the 74 checks at tt
and fs_hot four grid steps either side of its threshold, builds at -O1 and -O2, and a reading of
the change. ss was not scanned, no point more than 8 ps from a threshold was run, and no
sign-off or CI run was part of it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The change as read left out src/toml/instances.cpp and the two new test libraries, so a
       clean clone would stop at CMake's configure.
     - blocks the mission
     - The three files are in the commit that brought the change.
     - the clean-clone CI run 'final4 532869b'
     - closed
   * - C2
     - A threshold that has moved costs more runs from a one-step bracket than from the
       extrapolated one. From a library with A0 and B0 moved by -100 to +300 ps, tsz_mlfoot4_1
       took 7.3 runs per search and 851 simulations at tt, against 6.41 and 784 from cold.
     - costs a budget
     - After a table's first point, a search starts at the earlier value moved by as much as the
       table's last point moved. The earlier library counts only for a netlist that matches its
       step record. With every entry 100 ps higher a tt run took 3.31 runs per search.
     - the run 'shifted start, 2026-12-21', charlib/a step recorded for the same netlist is used,
       and one for another netlist is studied again
     - closed
   * - C3
     - CI's make lib no longer derives the library from the extrapolated brackets. On a stand-in
       that passes at 90 ps and from 100 ps up, an earlier value of 90 ps is confirmed in two
       runs while a cold search finds 100 ps, and a fault in the table predictions would show
       only with the next new cell.
     - wrong result
     - None in CI. A cold corner on every landing costs 130 to 205 s of CPU against the 4,030 s
       of the CI cost issue. The scan found every check of the drawn cell monotone within four
       grid steps, the predictions have their own tests on stand-ins, and make lib COLD=1 is the
       run to make after a change to the stimulus or search (doc/charlib.rst).
     - the searches' tests in charlib, the review's scan
     - accepted
   * - C4
     - Where the other side state of a setup binds, the library holds that state's threshold, so
       the first state's search walks down from it and the second starts at the first's value.
     - minor
     - None. The value is the same and only runs are lost, and the mismatching state binds at
       every point of the committed tables.
     - report.txt, which names the second search where one runs
     - accepted
   * - C5
     - A table raised by another pin's excess sits above the pin's own threshold and may be off the
       2 ps grid. A start 1 ps above took 3 runs and 7 ps above 6, with the same value.
     - minor
     - None. No table is raised today, and report.txt names every raise.
     - report.txt
     - accepted
   * - C6
     - src/toml/instances.cpp instantiates only what the tool calls. A file that calls toml::parse
       on a std::filesystem::path or toml::format fails to link.
     - minor
     - None. The failure is at link time with the template named, and each unused instance would
       add to the compile that this change shortens.
     - the tool's link
     - accepted
   * - C7
     - doc/charlib.rst and doc/ci.rst did not describe the committed start, COLD=1 or the new count
       in report.txt.
     - minor
     - Both describe them, with the runs that measured them.
     - doc/charlib.rst, Threshold searches, and doc/ci.rst
     - closed

Review of the loop's worst case
-------------------------------

A second simulation of the loop's pick, with decks written apart from ours, found three cases
where the loop's evaluate delay and single margin were not the worst case. Each was fixed in the
loop, the benches and the characteriser's state sweep, and the loop ran again on the fixed
figures. The runs behind the rows are the precharge studies and the loop run of 2026-12-21
(doc/loop.rst, Standing data and Run) and the sign-off run named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - The mismatching input rose 750 ps before CLK, and the foot node, which charges through
       the mismatching branch while CLK is low, reached 0.61 V against 0.96 V when the data had
       stood through the whole low phase. The second simulation put the slowest delay at 212.5 ps
       at tt and 356.9 ps at ss, 1.6% and 2.2% over the picks.
     - wrong result
     - The data change at the start of the CLK low phase, and the phase is the least on a 0.1 ns
       grid after which doubling it moves the slowest delay by under 0.5 ps at every loop corner:
       5.0 ns, set by ss. It is written once, in cells/sizes/tsz_mlfoot4_1.precharge.toml, which
       the loop, the characteriser's sweep and the delay bench read. The delay still creeps by
       0.3 to 0.5 ps a doubling beyond that (the record's probes), and the DC start of the
       Liberty tables is its end point.
     - sizing/the low phase of a stand-in whose delay grows with the hold meets the rule, and
       the precharge record with its doubling run at every corner
     - closed
   * - W2
     - The state set held the other bits matched at 0 only. A state with a matching bit at 1
       was 0.26% (tt) and 0.11% (ss) slower than the loop's worst.
     - wrong result
     - Sixteen states: every bit and branch type, with the other bits all at 0 and all at 1, in
       the loop, the bench and the characteriser's sweep. The study runs the 64 patterns once at
       every loop corner, and the slowest, bit 3 through A_N and B with the others at 1, is in
       the set at all five, 0.57 to 0.80 ps ahead of the slowest mixed pattern.
     - mlfoot4_delay_worst_rest1 and _rest0, sizing/a state with the other bits matched at 1
       comes out worst, the sweep in the precharge record and agreement/sweep_record_tt and _ss
     - closed
   * - W3
     - The single-side margin pulsed the A inputs only. With the pulse on every B input the
       margin at fs_hot was 40.2% against 40.5%.
     - wrong result
     - benches/mlfoot4_noise.sp prints single_b_margin_pct, our row mlfoot4_single_noise_b holds
       it to 40% at every corner beside the locked A-side row, and the loop judges the smaller
       side. On the new pick the B side is 40.2% at fs_hot.
     - mlfoot4_noise_b_side_lower and _a_side_lower, mlfoot4_bench_cut_noise_b_output_fails,
       sizing/the smaller single margin is judged, signoff's spec check
     - closed
   * - W4
     - Found while the bench was rewritten: its MISS target counted rises from the start of the
       run, so a MISS that rose in the matching compare and stayed up read as a negative delay,
       which the worst-state tree passed over. The loop's own reading did the same.
     - wrong result
     - The MISS crossing is taken from CLK's second ramp in both, so such a state has no delay
       and fails its measure.
     - mlfoot4_delay_early_miss_fails, sizing/a MISS still high from the matching compare gives
       no delay
     - closed
   * - W5
     - The Liberty's CLK low width held only for a match reached by A falling. B falling needed up
       to 14% more (ss, 2.5074 ns).
     - wrong result
     - The width covers all four one-sided switches.
     - mlfoot4_width_b_rising, mlfoot4_width_matches
     - closed
   * - W6
     - tsz_hskeep_1's D load left out its keeper's fight. A kit inv_1 with a 1.263 ns input timed
       27% fast at tt.
     - wrong result
     - Keeper at L = 0.44 um, D max_transition 1.263 ns, range top covering every allowed edge.
     - hskeep_path_named, hskeep_path_worst, hskeep_keeper_short
     - closed
   * - W7
     - A kit nand4_1 driven on A at 2.5074 ns timed 6.0% fast into D at ss.
     - wrong result
     - Keeper at L = 0.70 um, seven sites.
     - hskeep_path_worst with nand4_1, hskeep_path/keeper_0p44_ss_misses_worst
     - closed
