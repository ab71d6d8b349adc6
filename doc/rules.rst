Rules for the domino cells
==========================

Every domino cell in the library precharges its node PN while CLK is low and evaluates while CLK
is high, and MISS is low for the whole precharge. The inputs come in two kinds. The single-rail
cells (tsz_mlfoot4_1, the slices and tsz_mlcm4_1) take level data, which must stand still for
the whole evaluate phase, because a discharged PN cannot follow a change from mismatch
to match. tsz_mlfree4_1 and tsz_orcomb4_1 take monotonic inputs, which are low through precharge
and may only rise during evaluate. The characteriser, the sizing loop, the benches and the routed
block must follow the rules below when they are built.

Noise margin
------------

A noise margin is the largest pulse amplitude up to which every smaller amplitude also keeps
MISS below 0.1 VDD. We do not bisect over the whole range, because the passing amplitudes need
not form one interval. At fs_hot, inputs of a single-rail cell at 0.40 VDD leave the complement
inverters near their unity-gain point, so A_N and B_N are still high and all eight branches leak.
At VDD every bit is a valid matching 1 and MISS stays low. A bisection whose first probe at
0.5 VDD happens to pass climbs to 100%.

The search runs at each corner in two phases:

1. The amplitude steps up from zero by 0.0125 VDD (up to 1.00) and stops at the first step that
   fails. If none fails, the margin is 100%.
2. Five bisection steps between the last passing step and the first failing one give the
   margin, which is the last amplitude that passed.

The margin is known to 0.0125/32 VDD and is printed in percent of VDD with one decimal, cut
rather than rounded. The 40% floor is itself a step, so a cell meets it only if every step up to
0.40 VDD passed. A failing window narrower than one step can hide between two steps. The first
drawn tsz_mlfoot4_1 showed one: at fs_hot its common case failed only from 0.436 to about
0.47 V, around the complement inverters' trip point. On the schematic a 0.05 VDD step passed at
0.42 and at 0.48 V and reported 100%. The step was cut to 0.0125 VDD for that reason and must not be
widened to save time. A probe whose measure ngspice could not make stops the run, and so does a
failure at zero amplitude, and the row fails with the reason.
The loop and the plain benches use this search with the same step, count and pass test.

.. list-table::
   :header-rows: 1
   :widths: 22 22 28 28

   * - row
     - cells
     - held inputs
     - pulse on
   * - common
     - every domino cell
     - every input low
     - every data input
   * - single-side, A
     - single-rail cells
     - every input low
     - every A input
   * - single-side, B
     - single-rail cells
     - every input low
     - every B input
   * - match
     - tsz_mlfree4_1
     - see Footless cell
     - every low rail

For every row, CLK stays high for 5 ns, so that the margin belongs to a held pulse and not to the
clock of one design. The pulse rises with CLK, its 50% point on CLK's and with the same
transition time, and falls only after CLK has fallen. The pass test takes the maximum of MISS
from CLK rising to CLK falling (50% points). The CLK transition and the MISS load are those of
the loop's evaluate-delay figure.

The single-side margin of a single-rail cell is the smaller of its two sides, and the loop judges
that one. The specification's row reads the A side, and our row mlfoot4_single_noise_b holds the
B side to the same 40% floor. The two differ because the complements and the branch types are
not symmetric: on the drawn cell the B side is 0.3 points lower at fs_hot.

A test of the search (mlfoot4_noise_window) runs the bench on a stand-in cell whose MISS rises
only while A0 or B0 is between 0.36 and 0.48 VDD. The search must return 35.9% on all three
sides. A plain bisection over the whole range with the same five steps would return 96.9%.

Timing arcs and checks
----------------------

Every domino cell's Liberty carries the arcs and checks below, at tt, ss and fs_hot. Each delay
is the slowest over the input states its arc covers, and the Verilog specify block repeats every
arc and check.

.. list-table::
   :header-rows: 1
   :widths: 20 24 20 36

   * - item
     - Liberty form
     - cells
     - measured with
   * - CLK rise to MISS rise
     - ``rising_edge``
     - every domino cell
     - the slowest single-mismatch state. For the monotonic-input cells that input rises
       together with CLK (50% points aligned).
   * - CLK fall to MISS fall
     - ``falling_edge``
     - every domino cell
     - precharge after the same state
   * - data rise to MISS rise
     - ``combinational_rise``, ``positive_unate``
     - tsz_orcomb4_1, tsz_mlfree4_1
     - CLK high and settled, one input rising. In the footless cell it is the rail that
       completes a single mismatch.
   * - setup and hold of data
     - ``setup_rising`` and ``hold_falling``, both data edges
     - single-rail cells
     - the criteria below this table
   * - setup of a data rise
     - ``setup_falling``, rise constraint only
     - tsz_orcomb4_1, tsz_mlfree4_1
     - the latest data rise before CLK falls at which MISS still reaches 0.9 VDD before CLK
       falls
   * - CLK low width
     - ``min_pulse_width``, fall constraint
     - every domino cell
     - Precharge recovery, below

The CLK-to-MISS arcs are edge arcs, not combinational ones. OpenSTA then times MISS as data
launched by CLK, which is how the next stage sees it, and it checks the CLK low width at our pin.
With a combinational CLK-to-MISS arc, OpenSTA 3.1.0 carries the clock through the cell and makes
no pulse-width check there at all. With both kinds of arc in place, OpenSTA adds the data arc to
the delay of the match line that drives the input, and checks the data rise against the falling
edge of the same cycle. We saw each of these in OpenSTA 3.1.0 probes on two small Liberty cells
(a footed gate and an OR stage) beside the kit's flops and latches. The probes are not in the
tree.

For the single-rail cells, setup is the shortest time from a data change to CLK rising at which a
change to a mismatch still gives a CLK-to-MISS delay within 10% of its settled value, and a
change to a match keeps MISS below 0.1 VDD. Hold is the shortest time from CLK falling to a data
change at which a change to a mismatch keeps MISS below 0.1 VDD.

Single-rail data window
~~~~~~~~~~~~~~~~~~~~~~~

Data at a single-rail cell must be stable from its setup time before CLK rises until its hold time
after CLK falls. OpenSTA does not enforce this window for data launched at the rising edge. It
pairs the hold check with the falling edge before the launch, so a kit flop on CLK that drives A0
passes both checks although A0 changes inside evaluate. In our probe, with CLK high from 0 to
1 ns in a 2 ns period, that path had 1.80 ns of setup slack and 1.12 ns of hold slack. A Liberty
nochange group does not help, because OpenSTA 3.1.0 builds no check from it. OpenSTA's
clock-gating check has the right form, but OpenSTA infers it only where a combinational arc runs
from the data pin to an output that reaches a clock pin, and MISS drives data.

Nor does the Verilog model. After a change to a match while CLK is high it drops MISS, where the
cell keeps MISS high until CLK falls, and no specify check flags the change.

The block therefore carries a phase check. For every data pin of a single-rail instance, and for
the data input of every kit and2 that gates a footless rail, the command
``report_checks -rise_from [get_clocks clk] -to PIN``, with the block's clock as clk, must find
no path. Data launched at the falling edge, from a kit flop on inverted CLK or from
sg13g2_dllrq_1 (transparent while CLK is low), pass, and the ordinary setup and hold checks then
bound them on both sides. Compare data in tagcmp and in the study's tarsize netlists
are launched that way. The check runs on the routed tagcmp and on the study's netlists, and
prints the count of offending paths as a figure whose maximum is zero. A fault of ours moves one
compare input of tagcmp onto a rising-edge kit flop, and the phase figure must fail on it.

Footless cell
-------------

tsz_mlfree4_1 has no foot, so every conducting branch fights the precharge PMOS. Every rail must
be low from 0.3 ns after CLK falls until CLK rises, measured from CLK falling to the rail falling
(50% points). During evaluate at most one rail of each pair rises, none in the null state, and a
rail that has risen stays high until CLK falls. The window covers a kit sg13g2_and2_1 gating a
rail, whose falling delay in the kit's ss Liberty (1.08 V, 125 °C) is 0.12 to 0.23 ns for loads
of 1 to 23 fF at a 0.1 ns input transition.

Each rail is driven either by a kit and2 whose other input is the cell's own CLK net, or by the
MISS of a domino cell on the same CLK, so that no rail can rise while CLK is low. The and2's data
input obeys the single-rail data window and is part of the phase check. In the block, the latest
falling arrival at each rail, on paths launched at the falling CLK edge, must come no more than
0.3 ns after the falling arrival at the cell's CLK pin.

The locked row mlfree4_common_noise pulses all 16 rails from the null state, so each branch has
two devices at the noise level. A real match is harder. With A0 = B0 = 1, branch A0·B0_N has A0
fully on and only B0_N at the noise level, and branch A0_N·B0 is the same, so all eight branches
leak through a single device. We keep the locked row and add one of our own in
signoff/tarsize.toml, which the loop judges as well.

.. list-table::
   :header-rows: 1
   :widths: 18 22 40 20

   * - row
     - figure
     - stimulus
     - requirement
   * - mlfree4_match_noise
     - mlfree4_noise.match_margin_pct
     - All four bits match, once with A = B = 1111 and once with A = B = 0000. The high rails
       rise to VDD with CLK, and the pulse is on each of the eight low rails.
     - the smaller margin at least 40% of VDD at tt, ss and fs_hot

The two patterns swap which device of each branch is fully on. The margin is found as in Noise
margin above.

Precharge recovery
------------------

The loop minimises delay times energy, and a smaller precharge PMOS helps both, so without a
requirement the loop shrinks it until PN cannot recover in a short low phase. The recovery time
is measured from CLK falling (50%) to PN reaching 0.95 VDD, after an evaluate in which every bit
mismatched (A = 1111, B = 0000), so that PN and the inner nodes of the conducting branches were
discharged. In the single-rail cells the inputs keep that state through the precharge. In
tsz_mlfree4_1 the mismatching rails stay high for the 0.3 ns reset window and then fall, so the
fight is part of the figure.

The loop requires a recovery time of at most 0.5 ns at every loop corner, at the CLK transition
of its evaluate-delay figure. It also runs a matching compare after a CLK low phase of exactly
0.5 ns, reached by A falling from 1111 to 0000 with B held at 0000, and MISS must stay under
0.1 VDD in it, because recovery alone is too short a bound (see below). A match reached by B
rising or B falling misses that bound at ss on the committed sizes (signoff/pending). The 0.5 ns is
our own target, not a kit figure. A cell that cannot meet it goes on the list of misses with its figures,
and the target is not moved to fit.

The characteriser writes the fall constraint of a ``min_pulse_width`` group on CLK, as a table
over CLK transition at the kit's four pulse-width points (0.0186, 0.51636, 1.263 and 2.5074 ns),
at tt, ss and fs_hot. The value is the larger of the recovery time and the shortest CLK low time
after which every matching compare of the bench below keeps MISS under 0.1 VDD, plus 5 ps. The
recovery time alone is too short. On the first sizes, at tt and 0.51636 ns, it gave 0.416 ns,
and the bench then saw MISS reach 0.56 VDD, because branch nodes that the mismatch left low
share charge with PN in the next evaluate. OpenSTA then reports it as pulse-width slack at every
domino CLK pin of tagcmp. In our probe a 0.30 ns low phase against a 0.40 ns requirement gave
-0.10 ns of slack with edge arcs and no check with combinational ones.

Data may take any value while CLK is low, so the width must hold for every match the data can
switch to. The bench runs a compare in which every bit mismatched, holds CLK low for the width,
moves one side of every bit to the match as CLK falls (0.0186 ns transition) and then runs the
matching compare. It does so for each of the four one-sided switches:

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - mismatch
     - match
     - what stays on PN
   * - A = 1111, B = 0000
     - A falls to 0000
     - nothing the mismatch discharged, because the A devices turn off
   * - A = 1111, B = 0000
     - B rises to 1111
     - the discharged nodes between A and B_N, through the A devices
   * - A = 0000, B = 1111
     - A rises to 1111
     - the discharged nodes between A_N and B until A_N has fallen
   * - A = 0000, B = 1111
     - B falls to 0000
     - the discharged nodes between A_N and B, through the A_N devices

B falling binds at every point where the search sets the entry (all but fs_hot at 2.5074 ns,
where the recovery does), and A falling at none. A match reached by A falling on two bits and B
rising on the other two came out between those two in our probe at tt, ss and fs_hot. Our bench
also needs MISS to have risen in the mismatching compare, so that the discharge really happened.
signoff's arcs check simulates the width only for the cells that
do not give it vectors, so for tsz_mlfoot4_1 our own bench benches/mlfoot4_width.py runs it at
all four points of the committed Liberty at tt, ss and fs_hot. Our rows mlfoot4_width_b_rising
(B rising at 0.0186 ns) and mlfoot4_width_matches (the worst of the sixteen) hold its MISS under
10% of VDD.
