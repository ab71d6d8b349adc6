Characterisation
================

Every cell ships a Liberty library per corner and a Verilog model, both from our own ngspice runs
on the netlist that ``signoff extract`` writes from the drawn cell. signoff simulates that same
netlist in its arcs check, so a table entry and signoff's run differ only by the stimulus and the
step, never by the parasitics.

.. code-block:: none

   make lib          # views, signoff extract, one session per corner, Verilog from tarsize_tt
   make commit-lib   # copies into cells/lib and cells/verilog

``tarsize characterise --corner NAME CELL...`` runs one corner of signoff/tarsize.limits.toml (tt,
ss and fs_hot) in one ngspice session, through libngspice, with one thread. The corners run side
by side as separate processes, each in build/lib/CORNER/run, where ngspice.log keeps every
command and line of output. The library is written to build/lib/CORNER/tarsize_CORNER.lib only
when every cell has finished. A measure that cannot be made (an output that never crosses a
level, a run that never settles, an ngspice error) stops the corner with the cell, the point and
the measure named. ``tarsize verilog`` then writes the Verilog models from the typical library.

Models are read as the kit's ngspice set-up reads them: the osdi commands of the kit's .spiceinit
and the corner sections of cornerMOSlv.lib and its neighbours, as in signoff's own decks.

Stimulus and measures
---------------------

Inputs are straight ramps whose 20-80% time is the table's transition, so the whole ramp lasts
the transition divided by 0.6. Delays are taken between 50% points and output transitions between
20% and 80%, the thresholds of the kit's sg13g2_stdcell libraries, which our headers repeat.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - figure
     - measured as
   * - delay, transition
     - one run per table point, with the input rising and then falling once the output has
       settled (within 2% of its rail, and at least 1 ns after the ramp)
   * - internal energy
     - energy drawn from VDD over each edge's window, less the leakage over the window, less
       C_load VDD² on the edge where VDD charges the load
   * - pin capacitance
     - charge into the pin over each edge, over VDD. The attribute is the fastest transition and
       the range spans the three fastest, except on a held input (Static cells)
   * - leakage
     - DC power of every source, per state

The two hand checks in tests/unit/test_charlib.cpp hold these definitions to a buffer with 50 fF
on its input and 40 fF on its inner node: the pin must show 50 fF within 10%, and a cycle's energy
must lie between 0.9 and 1.25 times 40 fF VDD², with the larger share on the edge that charges
the inner node.

Tables use the kit's transition axis (0.0186 to 2.5074 ns, seven points) and a load axis of 0.001
to 0.3 pF times the cell's drive, as the kit's cells of the same drive (tsz_pcdrv_4 to 1.2 pF).

Static cells
------------

tsz_hskeep_1 and tsz_pcdrv_4 have one input and one output. They get a combinational arc with
both delay and transition tables, internal energy on the output, pin capacitance and one leakage
value per input level.

An input that a device of the cell also drives is held. tsz_hskeep_1's D is the only one so far.
While D falls, its keeper stays on until the feedback inverter flips, and all that time the
driver sinks the keeper's current on top of D's own charge. The slower the edge, the longer the
fight: at tt an ideal ramp on a falling D draws 5.6 fF times VDD at 0.0186 ns, 13.9 fF at
1.263 ns and 21.5 fF at 2.5074 ns. A held input therefore gets a max_transition of 1.263 ns, and
the top of its capacitance range is the most charge that an ideal ramp draws over every
transition up to it. OpenSTA takes that top as the pin's load in a max-delay analysis. The
bottom of the range stays with the three fastest edges, because on a rising D the keeper helps
and a slow ramp gets charge back from it, which no real driver's load does. The capacitance
attribute, which signoff's arcs check compares with its own charge over swing, is still the
fastest edge.

.. list-table:: tsz_hskeep_1, D
   :header-rows: 1

   * - corner
     - max_transition (ns)
     - fall_capacitance_range (fF)
     - rise_capacitance_range (fF)
   * - tt
     - 1.263
     - 5.64 to 13.95
     - 4.85 to 5.05
   * - ss
     - 1.263
     - 5.38 to 10.96
     - 4.82 to 4.87
   * - fs_hot
     - 1.263
     - 5.53 to 12.35
     - 4.82 to 5.05

tests/benches/check_held_charge.py simulates the slowest allowed falling edge again on signoff
extract's netlist and holds the top of the range to it within 5% at each corner.

The top of the range is not a bound on the fight every driver meets. A gate whose own input is
slow turns on slowly, and while its current is barely above the keeper's, D hardly moves and the
keeper goes on supplying charge. Such a gate meets more fight than an ideal ramp of the same D
transition, and the stated load holds for it only while the keeper is weak. The keeper is
therefore 0.30 um wide and 0.70 um long, which takes the cell to seven sites. Its hardest case in
the bench below is a kit sg13g2_nand4_1 driven on A, the top of its four-high stack, at the
kit's slowest input transition (2.5074 ns) with 1 fF on Y. That case has 42.6, 45.7 and 44.5 ps of
slack at tt, ss and fs_hot in the signoff run below. Our Liberty has no sf corner, where the
keeper is strongest against an NMOS pull-down, but the length was chosen to hold there too. A
probe on the extracted netlist with the keeper's length edited, the ideal-ramp charge at 1.263 ns
as the load and our stage driven by an ideal ramp of the D transition that gives, put the case at
+8 ps at 1.08 V and -40 C and +16 ps at 125 C, against -1 ps at -40 C with the keeper at 0.66 um.

Every run of the characteriser drives D from an ideal source, which overpowers the keeper, so
benches/hskeep_path.py puts kit gates in front of D. A kit sg13g2_inv_1, sg13g2_nand2_1 or
sg13g2_nand4_1 drives D from its input A, with its other inputs high, at each input transition of
the axis, with 1, 23.4 and 108 fF on Y, and each case is timed from the gate's input at 50% to Y
at 50% on both edges. Two rows of signoff/tarsize.toml judge it:

.. list-table::
   :header-rows: 1
   :widths: 22 46 12 20

   * - row
     - figure
     - limit
     - corners
   * - hskeep_path_named
     - inv_1 with a 1.263 ns input, 23.4 fF, Y rising: OpenSTA on the kit's Liberty and ours
       against ngspice, in percent
     - at least -5%
     - tt, ss
   * - hskeep_path_worst
     - least slack over every case whose D edge our max_transition allows, where slack is
       the stand-in less ngspice plus 5% of ngspice or 2 ps, whichever is larger
     - at least 0 ps
     - tt, ss, fs_hot

The stand-in of the second row leaves the kit's own tables out. ngspice drives a plain capacitor
of D's stated load (the top of the range for the edge) with the same kit gate, and OpenSTA times
our stage alone from the D transition that gives. In a probe at tt made for this bench, the kit's
sg13g2_stdcell tables of inv_1, inv_2 and nand2_1 were 9 to 20% faster than ngspice on the kit's
own netlist with straight input ramps of 0.33 ns and more into 4.3 to 10.6 fF, and no Liberty of
ours should make up for that. The bench still prints the whole
path on the kit's Liberty for every case (kit_worst_margin_pct), unjudged.

.. list-table:: signoff run on a1f2939
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - hskeep_path_named (%)
     - hskeep_path_worst (ps)
     - kit, whole path (%)
   * - tt
     - +17.0
     - +3.3
     - -6.6
   * - ss
     - +9.4
     - +5.4
     - -9.2
   * - fs_hot
     -
     - +4.0
     -

No case was refused, because the slowest D edge into the stated load is 0.65 ns (ss). The named
row passes with room because the stated load is the keeper's charge at 1.263 ns, more than a
gate with a 1.263 ns input meets. The least slack at every corner is the NAND4 with the fastest
input and 23.4 fF, Y falling, where D rises and the keeper helps. The kit's whole-path worst is
the NAND4 at 2.5074 ns into 1 fF with Y rising, at tt and ss. tests/hskeep_path.cmake runs the
bench on a keeper at L = 0.13 um with the D load it had before it was held, and that cell misses
both rows at tt. It also runs the keeper at L = 0.44 um under its ss Liberty of commit fa95937,
and that cell passes the named row and misses hskeep_path_worst on the slow NAND4 case. The
fault hskeep_keeper_short puts a keeper at L = 0.13 um under today's Liberty, where
hskeep_path_worst catches it at all three corners.

Footed match line
-----------------

tsz_mlfoot4_1 gets the arcs and checks of doc/rules.rst (Timing arcs and checks):

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - group
     - content
   * - MISS, ``rising_edge`` from CLK
     - cell_rise and rise_transition, 7 by 7, at the slowest single-mismatch state
   * - MISS, ``falling_edge`` from CLK
     - cell_fall and fall_transition, 7 by 7, at the slowest single-mismatch state for precharge
   * - MISS internal power, related to CLK
     - evaluate (rise) and precharge (fall) energy at the same states
   * - CLK internal power, when every bit matches
     - the clock's own energy, 7 points
   * - data pins, internal power when CLK is low
     - the complements and branch nodes switching, 7 points per pin
   * - data pins, ``setup_rising`` and ``hold_falling``
     - rise and fall constraints, 3 by 3 (data transition by CLK transition at 0.0186, 0.51636
       and 2.5074 ns)
   * - CLK, ``min_pulse_width``
     - fall constraint (the low width) at 0.0186, 0.51636, 1.263 and 2.5074 ns
   * - leakage
     - CLK low; CLK high with every bit matching; CLK high with one mismatch. The two CLK high
       states are reached from a precharge and measured as the mean power over the last 0.5 ns
       of a 2 ns evaluate, because a matching PN is held only by the keeper loop. A DC solution
       at ss found PN part way down at 23.8 nW against 4.6 nW.

The slowest state of each CLK edge is found once per corner by a sweep at 0.0966 ns and
0.0234 pF, and the whole table is filled at it. The sweep runs the sixteen states of the loop's
evaluate figure (every bit and branch type, with the other bits matched at 0 and at 1) on the
loop's stimulus: a matching compare, then a CLK low phase with the mismatching input rising at
its start, then the evaluate and the precharge after it. The length of the low phase is read
from the cell's precharge record, cells/sizes/tsz_mlfoot4_1.precharge.toml (doc/loop.rst), and
a footed cell without one stops with that reason. The sweep used to start from the DC state with
the eight states matched at 0. The precharge delays of those eight tied within 0.1 ps, so we tried filling the precharge tables
at the evaluate state too, which would save 49 runs a corner. The delays and transitions stayed
within 0.2 ps, but the precharge energy moved by 3.7% at tt and 4.1% at fs_hot (a characterisation
run with that change against the committed libraries), so each edge keeps its own state. A test
runs the sweep on two stand-in cells with a weaker branch in different bits and polarities, and
each must come out slowest.

Setup and hold follow the criteria of doc/rules.rst. Setup takes the larger of a change to a
mismatch (delay at most 10% over its settled value) and a change to a match (MISS below 0.1 VDD
until CLK falls). The settled value is the delay when the same change comes 2 ns before CLK
rises. A run that starts from the DC state instead charges the foot node further than a real
precharge does, and the slower delay it gives let late data through: the second simulation
below found 15% of push-out at the values that start gave. The DC start was tried again on the
loop's sizes, by a copy of the characteriser at 84d706b that ran both starts for all 48 settled
delays of each corner on build/extracted: the DC start was 2.0 to 23.5 ps slower at tt, 5.7 to
36.4 ps at ss and 3.3 to 18.6 ps at fs_hot, far from the 1 ps that would let it replace the
simulated lead. Hold is measured on a change to a mismatch after CLK falls. Searches
are described below. The table holds the smallest passing value plus 5 ps. At the bare threshold MISS sits right
at 0.1 VDD, and the second simulation below, with its finer step, read 0.101 VDD there at fs_hot;
its 30%-short runs show that the tables stay tight with the margin. The MISS load is 10 fF and CLK stays high for 1 ns beyond its ramp. A hold run ends 1 ns
after the data ramp has finished. A0 and B0 stand for their sides. Each other data pin is run at
the middle point (0.51636 ns for both transitions) at the value of its side. Where it fails, its
own value is searched, and the whole table of that check is raised by the excess, so that one
table holds for the four pins of a side. report.txt names every such raise.

The CLK low width is the larger of two figures after an evaluate in which every bit mismatched:
the time from CLK falling (50%) to PN reaching 0.95 VDD, and the shortest low phase after which
every matching compare keeps MISS below 0.1 VDD, plus 5 ps. The matching compares are the four
one-sided switches of doc/rules.rst, Precharge recovery (A falling, B rising, A rising and B
falling), and each probe of the search runs them with B falling first, since it binds, so that a
failing probe costs one run. In the characterisation of 2026-12-22 the second figure was the
larger at every point but fs_hot at 2.5074 ns (at tt and 0.51636 ns, 600 ps against 501 ps of
recovery), and B falling bound at every searched point. Where every matching compare already
works 7 ps short of the recovery (the 5 ps margin and one 2 ps grid step), the recovery is the
entry whatever the search would find, so the search is left out.
report.txt gives both figures and the switch that bound, or the one run that made the search
unnecessary.

Threshold searches
------------------

Every setup, hold and CLK low width is a search for the smallest passing value of a check that
fails below its threshold and passes above it. The search runs on a fixed grid, whole multiples
of 2 ps (1 ps for the other pins' checks), so it lands on the same grid point from wherever it
starts, and the start only sets how many runs it takes. It tests both ends of a bracket, widens
the bracket on the side where the threshold lies outside (doubling the step each time, and never
testing a point twice), and bisects to one grid step. It gives up after 30 runs with the cell,
corner, pin and table point named.

The bracket comes from the points of the same table found so far. The first point of a table,
which has none, takes the bracket the searches had before: 8 ps either side of 50 ps for setup
and of 0 for hold. After that:

.. list-table::
   :header-rows: 1
   :widths: 40 38 22

   * - known points
     - predicted value
     - half width
   * - the point before in the row, and the same two in the row above
     - the row above's step added to the point before
     - 4 ps
   * - the point before in the first row, and the other data edge's table there
     - the other edge's step added to the point before
     - 4 ps
   * - two points before in the row (first row)
     - straight line through them, per table column
     - 32 ps
   * - first point of a new row, two rows above it known
     - straight line through their first points, in transition time
     - 32 ps, or a fifth of the step if larger
   * - first point of the second row
     - the first point above it
     - 32 ps

The B side of a segment is measured after the A side, and its tables have the A side's shape
within a few ps, while their own points drift from a straight line by tens of ps. A B-side search
therefore takes the A-side table's value at the same point plus the B-side table's offset from it
at the nearest point found, with 4 ps either side (8 ps at its first point). Along the first
row, the falling-edge tables of a side take their steps from the rising-edge table of the same
check, which is found first at every point: the step along CLK transition comes from the CLK
edge and the foot, whichever way the data moved. Setup searches first the side state that turns
the change into a mismatch, which bound at every point of the committed tables. The other state,
searched only when it fails at the first state's value, starts from that value as a known
failing lower edge, 16 ps wide. A CLK low width search starts at the recovery plus the
previous transition's excess of the quiet width over the recovery, 16 ps either side (at the first
transition, around the recovery with 20 ps either side).

The widths were set on the committed tables of tsz_mlfoot4_1 at tt, ss and fs_hot: replayed on
those thresholds, the rules above take 6.4 runs per search against 9.4 for the old start around
the previous point's value. The characterisation itself took 6.4 runs per search at tt and
fs_hot and 6.5 at ss (report.txt of each corner, which lists every search with its runs). Most
runs go to the A side's first row and to the first point of each new row (up to 14 runs), since
nothing found before them tells how far a slower CLK or data transition moves the threshold.

Once a cell's library is committed, its searches start there instead. ``make lib`` hands each
corner its committed library (cells/lib/tarsize_CORNER.lib) as ``--previous``, and a setup or hold
point that the library holds starts at its value less the 5 ps guard, moved by as much as the
table's last point moved from its own committed value: that grid point and the one below. Where
the threshold has not moved, the point passes, the one below fails, and the search ends in two
runs. Where it has moved, the bracket widens as above and lands on the same grid point as from
any other start, so the committed start changes the runs and never the value. The library counts
only for a cell whose netlist matches its step record, since both were made from that netlist. A
cell, table or axis that the library does not hold falls back to the extrapolated brackets, and
``make lib COLD=1`` uses those alone. report.txt marks every search that started at the previous
library and counts them on the cell's line. The CLK low width and the other pins' checks do not
use it, because most of them take one run already.

The runs 'cold O1 and warm O1, 2026-12-21' characterised all three drawn cells at every corner
twice with the tool of this change, once without and once with the committed start. Both gave
libraries identical to the committed ones, apart from the first line. With the committed start
tsz_mlfoot4_1 took 2.12, 2.29 and 2.11 runs per search at tt, ss and fs_hot, its setup and hold
phase at tt took 264 simulations against 581, and the cell took 897 s of CPU over the three
corners against 1,373 s without it, each run on a machine shared with other work. In the run 'shifted
start, 2026-12-21' a start from a copy of the tt library with every A0 and B0 constraint 100 ps
higher gave the same library
again in 3.31 runs per search, 13 runs at the first point of each of the eight tables and two at
nearly every other.

A start at the committed value keeps one weakness of any fixed start. If a check were not
monotone near its threshold (passing, failing and passing again within a few grid steps), the
point found would depend on the start, and the committed start would keep finding the committed
point. A cold run can show such a case as a moved entry, and ``make lib COLD=1`` is the one to
run after a change to the characteriser's stimulus. The review of this start ran every one of the
74 checks of tsz_mlfoot4_1 at tt and fs_hot four grid steps either side of its threshold, and
each failed below and passed above (doc/design_review.rst, Committed start review).

Before this grid, a search stopped when its bracket was no wider than 2 ps by a floating-point
comparison, and rounding let some searches bisect once more to 1 ps. Those tables sit on an odd
ps, and the grid moves such entries by 1 ps. The moves are listed with the characterisation in
doc/ci.rst.

signoff's logic check is given vectors in which the data change only while CLK is low, so it
simulates none of these constraints. tests/benches/check_constraints.py simulates each of them
again at one point with decks of its own, and checks that the cell works at the value and is
disturbed 30% short of it.

Transient step
--------------

ngspice runs with method=gear, reltol=1e-3 and trtol=0.02, and the step is bounded by a maximum
internal step. The tight truncation error lets the step grow in the quiet stretches of a run
without losing the edges. On tsz_mlfoot4_1 at tt, with the fastest CLK and 1 fF, a 100 ps maximum
step then stays within 0.6 ps of a 1 ps step, while trtol=0.15 needs 5 ps to stay within 1 ps and
takes twice as long per run.

The characteriser picks the coarsest of 100, 50, 20, 10, 5 and 2 ps whose delays and transitions
stay within 1 ps of a run with a 1 ps maximum step, on the cell's main arc at four points: the
smallest load with transitions of 0.0186, 0.3294 and 1.263 ns, and the largest load with 0.0186
ns. One point is not enough: a study at the fastest point alone chose 100 ps for tsz_pcdrv_4, and
signoff's arcs check then found the falling transition 3 ps high (62.1 against 59.0 ps) at 1.263
ns and 1 fF. The slowest transition (2.5074 ns) is left out of the study, because its 1 ps run
alone takes about 15 s on the match line. The largest load first runs at 100 ps to find the
window that its output settles in, and its 1 ps run and every candidate start with that window.
Started from the small load's transition, the match line's 1 ps run needed three tries more
before its output settled, and so did every candidate. The study and the state sweep read delays
only and run no leakage transients. The leakage states of the Liberty are simulated after the
sweep, at the table step.

The study runs once per cell and corner on each extracted netlist. Its step, the netlist's sha256
and the comparison lines go into build/lib/CORNER/steps.toml, and the committed copy
(cells/lib/steps_CORNER.toml, which ``make commit-lib`` writes) is read back by the next
characterisation. A cell whose netlist has the recorded sha256 takes the recorded step and its
comparison lines without running the study, which saves about 45 s a corner on the match line. A
cell whose netlist differs is studied again, report.txt says so, and signoff's rebuilt check fails
until the new record is committed. The record knows only the netlist, so after a change to the
characteriser's stimulus ``make lib STUDY=1`` ignores the records and studies every cell.
