CI cost
=======

.ci/run is the whole of CI. It installs the packages that the build needs, builds the tool, draws
the cell views, extracts and characterises every cell at tt, ss and fs_hot (``make lib``), runs
the unit tests (``make test``) and then ``signoff run signoff/tarsize.toml`` whole. At the end it
prints signoff/pending, the characterisation time of each cell at each corner and the time of
every step. The plan (Continuous integration) gives CI 60 minutes on a two-core machine. Such a
machine is bound by CPU time rather than by wall time, so the budget is 7,200 CPU seconds, and
every figure on this page is CPU unless it says wall.

Counting CPU
------------

Every step of .ci/run goes through its ``step`` function, which reads bash's ``times`` builtin
before and after the step. The builtin's second line is the user and system time of every
finished child of the shell, so the difference is the step's CPU, and the step's line gives it
beside the wall seconds (``signoff: 1089 s wall, 2083 s CPU``). The last line gives both figures
for the whole run. A child counts once it has ended and been waited for, which every process of a
step has by the time the step returns. The builtin writes to a file, because in a pipe or a
command substitution it would report the children of a subshell.

The characterisation report, build/lib/CORNER/report.txt, goes further. Each cell at each corner
has a line with its wall and CPU seconds, its simulations and the transient step it chose, and
CI prints that line. For a match line the report adds the step study, the state sweep, each
phase with its seconds and simulations, and every threshold search with its runs.

The run before the new method
-----------------------------

The run 'baseline 84d706b, 2 cores, 2026-12-21' is a clean clone of main at 84d706b with only the
CPU reporting of .ci/run added, run with an empty HOME, held to two cores by taskset, with
shared/ beside it. It characterised the three drawn cells at the old method, and the tool was
still built with debug information.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - step
     - wall (s)
     - CPU (s)
   * - packages
     - 6
     - 6
   * - tool
     - 200
     - 370
   * - cell views
     - 1
     - 1
   * - extraction and characterisation
     - 1,189
     - 2,005
   * - unit tests
     - 430
     - 854
   * - signoff
     - 1,089
     - 2,083
   * - total
     - 2,915
     - 5,319

/usr/bin/time gave 5,201.78 s of user and 117.39 s of system time, in 48:35 of wall. The three
cells therefore used 5,319 of the 7,200 CPU seconds.

The unit tests run two at a time, each on one thread, so a test's time is close to its CPU.
Their times add up to 859 s against the step's 854 s. The constraint re-checks of
tsz_mlfoot4_1 (every pin at tt, A0, B0 and CLK at ss and fs_hot) take 595 s of that. The other
17 constraint tests take 110 s and the remaining 150 tests 154 s.

signoff prints the wall time of each check only. It runs every check but faults side by side,
with at most two tool processes at a time, and the faults check after them. Here arcs ended at
528 s and faults took 559 s, which together fill the step's 1,089 s. The split of the step's
2,083 CPU seconds is therefore an estimate. The checks before faults could use at most 2 × 528 s,
so faults took at least 1,027 s, and at the step's mean of 1.91 busy cores it took about 1,070 s.
That leaves about 1,010 s for the checks before it, and arcs ran alone on both cores for the last
298 s of them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 40

   * - check
     - wall (s)
     - CPU (s)
     - basis of the CPU figure
   * - lef, original, lock, routed, rebuilt, pex, lvs, liberty, drc, abutment
     - 83
     - 83
     - taken at their wall
   * - spec
     - 230
     - 223
     - its benches' run times, below
   * - logic
     - 153
     - about 100
     - what the checks before faults leave
   * - arcs
     - 528
     - about 600
     - about 570 s alone on both cores, and its share before that
   * - faults
     - 559
     - about 1,070
     - at least 1,027 s, see above

The bench times come from a later single-fault run, ``signoff run --only faults`` with
keeper_width_halved alone on two cores after the compiler-cache fix, which took 430.6 s of user
and 7.3 s of system time in 4:04 of wall. It ran the whole spec check without the fault, and the
fault's own noise run, and the times of each ngspice run's files give its length. Each run is one
single-threaded ngspice, two at a time, so its length is its CPU.

.. list-table::
   :header-rows: 1
   :widths: 25 12 12 12 12 12 15

   * - bench
     - tt
     - ss
     - fs_hot
     - sf_cold
     - sf_hot
     - total (s)
   * - mlfoot4_noise
     - 37
     - 41
     - 28
     - 35
     - 40
     - 181
   * - mlfoot4_delay
     - 7
     - 8
     - 6
     - 8
     - 7
     - 36
   * - pcdrv4_rise
     - 2
     - 2
     - 2
     -
     -
     - 6

The clean spec check (223 s), the fault's noise run (185 s) and its build (10 s) leave 20 s of
the 438 s for the copy and the extraction inside it.

The run after the new method
----------------------------

The run 'final1 2f596d6, 2 cores, 2026-12-21' is a clean clone of main at 2f596d6, run the same
way as the before run. It builds the tool without debug information, its fault copies hit the
compiler cache, its searches start from extrapolated brackets, and each cell's step study comes
from its committed record.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - step
     - before wall (s)
     - before CPU (s)
     - after wall (s)
     - after CPU (s)
   * - packages
     - 6
     - 6
     - 6
     - 6
   * - tool
     - 200
     - 370
     - 149
     - 284
   * - cell views
     - 1
     - 1
     - 1
     - 1
   * - extraction and characterisation
     - 1,189
     - 2,005
     - 854
     - 1,476
   * - unit tests
     - 430
     - 854
     - 523
     - 1,031
   * - signoff
     - 1,089
     - 2,083
     - 850
     - 1,600
   * - total
     - 2,915
     - 5,319
     - 2,383
     - 4,398

The steps add up to /usr/bin/time's total (4,322.5 s of user and 76.0 s of system time), and the
characterisation reports' CPU per cell adds up to the characterising processes' time within the
extraction and Verilog steps. tsz_mlfoot4_1 took 412, 601 and 398 s of CPU at tt, ss and fs_hot,
1,411 s against 1,870 s before, with 2,321 simulations against 3,242. The unit tests gained 53 s
of new tests (the fault copies' builds, the searches' cases and the step records), and the
constraint re-checks, which did not change, took 840 s against 705 s. Their decks hold all probes
of one pin, and decks of the same size vary widely: in the run 'after2 af82069' the hold probes of
A0 at tt took 17.2 s and those of B0 10.3 s.

CPU time on this machine moves between runs of the same work. One make lib of the final method
took 1,189 s for tsz_mlfoot4_1 with the same 2,321 simulations, and the signoff step took
1,260 s and 1,568 s in two runs whose signoff inputs were the same. The fairest comparison is
therefore a pair run side by side, each held to two cores of its own. The pair 'base2 84d706b'
and 'after 60844a5' (before the step records and the later search changes) took 5,160 s and
4,090 s of CPU.

The repair aimed at 4,030 s, 60% of the 112 minutes of an earlier run of 84d706b. That run's
six fault copies compiled 113 of their 126 objects, where the before run here compiled 44 of them,
so the fault copies had less to give here. The run after the new method is 17% below the before
run and 368 s above 4,030 s, and tsz_mlfoot4_1's 1,411 s is 11 s above the 1,400 s set for it.

The run after the committed start
---------------------------------

Three later changes took CI further. Each setup and hold search starts at the committed library
(doc/charlib.rst, Threshold searches), toml11's parser is compiled once for the whole tool, and
the tool compiles at -O1. The pair 'base4 c4b1352' and 'final4 532869b' ran side by side, each
held to two cores of its own, with c4b1352 at the method of the run above. The run 'final5
b11c9f0' then ran alone, the same way as the before run, with the committed start in its final
form. base4 passed 206 of 206 tests and the other two 211 of 211. All three ended in SIGNOFF
OPEN on routed, liberty and spec only, with rebuilt 15 of 15 and faults 6 of 6.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - step (wall / CPU, s)
     - base4 c4b1352
     - final4 532869b
     - final5 b11c9f0
   * - packages
     - 6 / 6
     - 5 / 5
     - 5 / 5
   * - tool
     - 176 / 323
     - 113 / 204
     - 108 / 200
   * - cell views
     - 1 / 2
     - 2 / 1
     - 1 / 2
   * - extraction and characterisation
     - 855 / 1,412
     - 565 / 922
     - 531 / 946
   * - unit tests
     - 653 / 1,145
     - 597 / 1,110
     - 621 / 1,220
   * - signoff
     - 1,054 / 1,806
     - 1,069 / 1,753
     - 780 / 1,502
   * - total
     - 2,745 / 4,694
     - 2,351 / 3,995
     - 2,046 / 3,875

In final5 /usr/bin/time gave 3,798.7 s of user and 76.3 s of system time, in 34:06 of wall.
tsz_mlfoot4_1 took 296, 390 and 190 s of CPU at tt, ss and fs_hot, 876 s in all, with 1,367
simulations and 2.11 to 2.29 runs per search. In the pair it took 854 s against 1,344 s. The
tool step fell from 323 s to 204 s. The constraint re-checks, which did not change, took 849 s
of the unit tests in final5.

The pair ran at a heavier load than the earlier pair: c4b1352 took 4,694 s here, where the same
method took 4,113 s in the run 'final2 49257fc'. Within the pair, the new head took 15% less.
final5 is 3,875 s, 155 s below the 4,030 s that the repair aimed at, and 27% below the before
run. Its tsz_mlfoot4_1 is 524 s below the 1,400 s set for it.

The six fault builds took 170 s of CPU at b11c9f0, measured one after another in copies made
like signoff's, with LC_CTYPE set and a compiler cache holding only the main build. The four
view builds took 7.4 to 7.8 s and compiled mlfoot4.cpp only, and the pre-layout pair took 78 s
and 62 s, of which their re-scores were 60 s and 59 s.

The run after the loop's worst case
-----------------------------------

The evaluate delay now runs sixteen states on data that stood through a 5.0 ns low phase, where
it ran eight states on a 750 ps hold, and the noise bench searches a third side. The run 'final8
45d503e' ran alone on a clean clone, held to two cores with an empty HOME, as 'final7 6c376a9'
had before the change. It passed 244 of 244 tests and ended in SIGNOFF OPEN on routed, liberty
and spec only, with rebuilt 15 of 15 and faults 6 of 6.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - step (wall / CPU, s)
     - final7 6c376a9
     - final8 45d503e
   * - packages
     - 5 / 5
     - 2 / 3
   * - tool
     - 105 / 192
     - 70 / 126
   * - cell views
     - 1 / 1
     - 1 / 1
   * - extraction and characterisation
     - 505 / 887
     - 343 / 602
   * - unit tests
     - 491 / 973
     - 588 / 1,161
   * - signoff
     - 838 / 1,578
     - 985 / 1,887
   * - total
     - 1,945 / 3,636
     - 1,989 / 3,780

/usr/bin/time gave 3,716.4 s of user and 63.9 s of system time in 33:10 of wall. The rise of
144 s is the delay bench and its users. The unit tests took 188 s more, the new bench and loop
tests and the sweep checks among them. The signoff step took 309 s more, most of it in the
faults check (432 s of wall against 245 s), whose pre-layout entries re-score two evaluates at
five corners and run the delay bench again. Characterisation took 285 s less: tsz_mlfoot4_1 took
158, 241 and 156 s at tt, ss and fs_hot (555 s, against 825 s in final7). Its state sweep runs 16
simulations instead of 8, and every other phase runs as many as before (at tt 105 table runs and
264 setup and hold runs in both), but each run was shorter: the CLK to MISS tables took 54 s
against 96 s at tt. We have not found out how much of that is the new sizes and how much the load
on the machine during final7. The tool step is lower because the clone's compiler cache held objects of this
machine's earlier builds, which a fresh machine would not have.

The run after the CLK low width
-------------------------------

The CLK low width of tsz_mlfoot4_1 is now searched over four matching compares instead of one,
the bench mlfoot4_width re-simulates the width table at tt, ss and fs_hot inside signoff's spec
check, and the width tests add four runs of that bench on the extracted netlist. The runs 'base
29ab8ba' (the parent, with the locked limits file copied in) and 'width 932a280' ran one after
the other on clean clones on this 8-core machine, each held to two cores with an empty HOME and
shared/ beside it. Both exited 0 with every test passing (244 and 265) and ended in SIGNOFF OPEN
on routed, liberty and spec only, with rebuilt 15 of 15 and faults 6 of 6.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - step (wall / CPU, s)
     - base 29ab8ba
     - width 932a280
   * - packages
     - 2 / 2
     - 5 / 3
   * - tool
     - 49 / 87
     - 104 / 103
   * - cell views
     - 0 / 1
     - 1 / 1
   * - extraction and characterisation
     - 199 / 355
     - 244 / 421
   * - unit tests
     - 279 / 552
     - 445 / 883
   * - signoff
     - 493 / 956
     - 643 / 1,220
   * - total
     - 1,022 / 1,954
     - 1,442 / 2,631

The change costs 677 s. tsz_mlfoot4_1 took 125, 166 and 102 s at tt, ss and fs_hot against 103,
147 and 80 s, most of it the width searches, which ran 75, 81 and 69 simulations against 21, 35
and 8 in the characterisation before the change. The unit tests took 331 s more. The four width
tests on the extracted netlist ran 53 to 73 s each, and the CLK re-checks at tt, ss and fs_hot run
eight probes where they ran two. The signoff step took 264 s more, most of it the new bench in
the spec check (388 s of wall against 167 s). These two runs are faster than 'final8' and 'final9'
above on the same kind of machine, so the figures compare with each other only. The ten-cell
projection below was not made again.

The run after the held D input
------------------------------

tsz_hskeep_1's keeper is longer and its D input is held (doc/charlib.rst, Static cells). The
bench hskeep_path runs at tt, ss and fs_hot inside signoff's spec check, the fault
hskeep_keeper_short adds a copy whose row runs at the same three corners, and the tests add one
run of that bench on a stand-in cell plus three one-edge charge runs. The runs 'base 0698224' and
'held 83d163a' ran on clean clones on this 8-core machine, each held to two cores with an empty
HOME and shared/ beside it. Both exited 0 with every test passing (265 and 292) and ended in
SIGNOFF OPEN on routed, liberty and spec only, with rebuilt 15 of 15 and faults 6 of 6 and 7 of 7.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - step (wall / CPU, s)
     - base 0698224
     - held 83d163a
   * - packages
     - 2 / 2
     - 3 / 2
   * - tool
     - 51 / 90
     - 51 / 93
   * - cell views
     - 1 / 1
     - 0 / 1
   * - extraction and characterisation
     - 239 / 412
     - 228 / 393
   * - unit tests
     - 425 / 842
     - 469 / 932
   * - signoff
     - 594 / 1,126
     - 892 / 1,713
   * - total
     - 1,312 / 2,473
     - 1,643 / 3,134

The change costs 661 s. The characterisation did not move, because tsz_hskeep_1 takes 3 to 5 s
a corner either way. The unit tests took 90 s more, of which the bench run on the stand-in was
79 s of wall. Signoff took 587 s more. Its spec check took 533 s of wall against 320 s, most of
it the three runs of hskeep_path at about 90 s of CPU each, and its faults check 358 s against
221 s, the new fault's extraction and three bench runs. The ten-cell projection below was not
made again.

The run after the NAND4 driver
------------------------------

The bench hskeep_path drives D from a third kit gate, sg13g2_nand4_1, so its grid grows from 84
to 126 cases, and the tests add one more run of it, the keeper at L = 0.44 um at ss. The run
'nand4 a1f2939' is a clean clone of main at a1f2939 on this 8-core machine, held to two cores with
an empty HOME and shared/ beside it. It exited 0 with 295 of 295 tests passing and ended in
SIGNOFF OPEN on routed, liberty and spec only, with rebuilt 15 of 15 and faults 7 of 7. The run
before it, 'base fa95937', is the clean-clone run of fa95937 made the same way on the machine of
the session before. Only its CPU per step and its total wall were kept.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - step (wall / CPU, s)
     - base fa95937 (CPU)
     - nand4 a1f2939
   * - packages
     - 2
     - 3 / 3
   * - tool
     - 86
     - 50 / 90
   * - cell views
     - 1
     - 1 / 0
   * - extraction and characterisation
     - 387
     - 251 / 437
   * - unit tests
     - 909
     - 652 / 1,297
   * - signoff
     - 1,609
     - 1,380 / 2,360
   * - total
     - 2,994 (1,559 of wall)
     - 2,337 / 4,187

The change costs 1,193 s. Extraction and characterisation took 50 s more on another machine,
while tsz_hskeep_1 took 3 to 5 s a corner as before. The unit tests took 388 s more, of which
195 s of wall is the run on the L = 0.13 um stand-in (79 s in 'held 83d163a') and 202 s the new run at
ss. Signoff took 751 s more. Each run of hskeep_path is now about 200 s of CPU against about
90 s (196 to 218 s in runs outside signoff at the three corners), and signoff makes six of them,
three in its spec check (722 s of wall) and three in the fault hskeep_keeper_short, whose faults
check took 658 s of wall. The ten-cell projection below was not made again.

Projection for the ten-cell library
-----------------------------------

The projection counts, for each cell and corner, the runs of each kind at the new
characterisation method and multiplies them by a measured CPU per run. The same is done for the
unit tests' re-checks, signoff's arcs, logic and spec rows, and the faults. Each table says which
of its lines are measured and which are estimates.

Cost of a run
~~~~~~~~~~~~~

The CPU per run comes from the run 'make lib, new method, 2026-12-21', which characterised the
three drawn cells at the new method on three cores, one corner per core, while other work used
the other cores. For tsz_mlfoot4_1 its report gives each phase's seconds and simulations, and the
characteriser's CPU equals its wall (433 s of both at tt). The report gives whole seconds, so the
state sweep's figure is good to about 0.06 s.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - phase of tsz_mlfoot4_1
     - runs (tt, ss, fs_hot)
     - tt (s a run)
     - ss (s a run)
     - fs_hot (s a run)
   * - step study
     - 19, 19, 18
     - 2.68
     - 3.63
     - 2.83
   * - state sweep
     - 8, 8, 8
     - 0.50
     - 0.75
     - 0.50
   * - CLK to MISS tables with their leakage runs
     - 105, 54, 105
     - 0.90
     - 1.91
     - 0.75
   * - input energy and capacitance
     - 69, 70, 69
     - 0.43
     - 0.61
     - 0.39
   * - setup and hold
     - 632, 646, 633
     - 0.38
     - 0.55
     - 0.34
   * - CLK low width
     - 21, 38, 20
     - 0.62
     - 0.71
     - 0.55

The searches were refined after that run: setup takes the mismatching side state first, and the
falling-edge tables follow the rising edge's steps along their first row. At tt that took the
match line from 854 simulations to 803 (582 of them setup and hold), with the same Liberty. The
projection keeps the counts of the earlier run, which puts its match-line lines about 6% high.

An instrumented copy of 84d706b at the old method, one corner per core, gives 0.30 to 0.51 s for
its setup, hold and settled-delay runs at tt, which brackets the new method's 0.38 s. The new
method's gain on tsz_mlfoot4_1 comes from fewer runs (854 at tt against 1,092).

For a cell that is not drawn we scale the footed cell's CPU per run by the ratio of devices, on
the assumption that these runs spend their time in the transistor models. The extracted
tsz_mlfoot4_1 has 45 devices and 149 capacitors. Its output stage (CLK foot in four fingers,
precharge in two, keeper, feedback inverter, output inverter in four) is 13 devices, and we use
it for every domino stage.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 54

   * - cell
     - devices
     - ratio
     - basis
   * - tsz_hskeep_1, tsz_pcdrv_4
     - 5, 16
     -
     - extracted, measured directly
   * - tsz_mlfoot4_1
     - 45
     - 1
     - extracted
   * - tsz_mlcm4_1
     - 48
     - 1.07
     - estimate: the footed cell with the mirror pair and a gate clamp
   * - tsz_mlfree4_1
     - 25
     - 0.56
     - estimate: 16 branch devices and the stage without its foot
   * - tsz_orcomb4_1
     - 17
     - 0.38
     - estimate: four inputs and the stage
   * - tsz_eqstat4_1
     - 50
     - 1.11
     - estimate: the kit's tree of four sg13g2_xor2_1, sg13g2_nor4_1 and sg13g2_inv_1
   * - 4-bit segment
     - 45
     - 1
     - estimate: as the footed cell
   * - tsz_mlfoot8_1
     - 105
     - 2.33
     - estimate: two segments and a two-input OR stage
   * - tsz_mlfoot16_1
     - 197
     - 4.38
     - estimate: four segments and a four-input OR stage
   * - tsz_mlfoot32_1
     - 381
     - 8.47
     - estimate: eight segments and an eight-input OR stage

tsz_pcdrv_4 checks the scaling at the small end. It ran 0.34 s a run at tt, against 0.32 s for
the footed cell's CLK to MISS runs scaled to 16 devices. At the large end the first review gives
the check. The old method's CLK to MISS runs of tsz_mlfoot4_1 took 0.066 s per simulated ns at
tt, the same as the first review's 0.33 s per 5 ns transient of a 37-transistor match line.
Scaled by devices to 320 transistors that is 4.7 s per 10 ns, while the first review measured 6
to 15 s. The slices' lines below may therefore be 1.3 to 3.2 times higher than shown.

Characterisation
~~~~~~~~~~~~~~~~

The three drawn cells are measured. tsz_mlcm4_1 takes the footed cell's runs, since it has the
same pins and checks. The other cells' runs per corner are counted as below, with the CLK to MISS
tables at 98 runs (the two slowest states differ) and seven leakage runs, and a CLK low width
search at all four CLK points (four recoveries, four probes and four searches of 7 runs). A data
to output arc gets a 7 by 7 table for one pin per class and a check of every other pin at two
points, as the slices' pin checks do. A slice takes its step from a step study of its own, but a
segment takes that of the footed family.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 16 18 9 8 15

   * - cell (runs at tt)
     - step study
     - state sweep
     - output tables and leakage
     - constraints
     - energy
     - low width
     - pin checks
   * - tsz_mlfree4_1 (799)
     - 19
     - 8
     - 105 + 220 (A0, A0_N, B0, B0_N tables, 12 pins at 2 points)
     - 276 (setup to the falling CLK edge, 3 by 3 for the same four pins in searches of 7 runs, 2
       runs for each other pin)
     - 135
     - 36
     -
   * - tsz_orcomb4_1 (327)
     - 19
     - 4
     - 105 + 55 (M0 table, 3 pins at 2 points)
     - 69 (the same for M0, 2 runs for each other pin)
     - 39
     - 36
     -
   * - tsz_eqstat4_1 (165)
     - 19
     - 32 (4 side states a pin)
     - 110 (A0 and B0 tables with their energy, 6 pins at 2 points) + 4 leakage
     -
     -
     -
     -
   * - segment, one set per slice (694)
     -
     -
     -
     - 632, as tsz_mlfoot4_1
     - 62
     -
     -
   * - tsz_mlfoot8_1 own runs (327)
     - 19
     - 16
     - 105
     -
     - 7
     - 36
     - 144 (9 pins)
   * - tsz_mlfoot16_1 own runs (375)
     - 19
     - 32
     - 105
     -
     - 7
     - 36
     - 176 (11 pins)
   * - tsz_mlfoot32_1 own runs (471)
     - 19
     - 64
     - 105
     -
     - 7
     - 36
     - 240 (15 pins)

A slice checks every data pin of one segment and one pin of every other segment, each at the
middle point and at the slowest CLK point, with six checks and two settled-delay runs a point.
Each column takes the CPU per run of its phase, and constraints and pin checks that of setup and
hold. The segment's tables are measured with the MISS load inside its slice, and those loads
differ, so each slice gets a set of its own.

.. list-table::
   :header-rows: 1
   :widths: 32 12 12 12 12 20

   * - cell
     - tt (s)
     - ss (s)
     - fs_hot (s)
     - total (s)
     - basis
   * - tsz_hskeep_1
     - 11
     - 15
     - 11
     - 37
     - measured
   * - tsz_pcdrv_4
     - 24
     - 24
     - 23
     - 71
     - measured
   * - tsz_mlfoot4_1
     - 433
     - 599
     - 386
     - 1,418
     - measured
   * - tsz_mlcm4_1
     - 462
     - 639
     - 412
     - 1,513
     - estimate
   * - tsz_mlfree4_1
     - 296
     - 530
     - 260
     - 1,086
     - estimate
   * - tsz_orcomb4_1
     - 99
     - 175
     - 89
     - 363
     - estimate
   * - tsz_eqstat4_1
     - 188
     - 345
     - 173
     - 706
     - estimate
   * - segments, three sets
     - 804
     - 1,175
     - 712
     - 2,691
     - measured per run
   * - tsz_mlfoot8_1 own runs
     - 544
     - 910
     - 494
     - 1,948
     - estimate
   * - tsz_mlfoot16_1 own runs
     - 1,110
     - 1,836
     - 1,009
     - 3,955
     - estimate
   * - tsz_mlfoot32_1 own runs
     - 2,488
     - 4,050
     - 2,270
     - 8,808
     - estimate
   * - total
     - 6,459
     - 10,298
     - 5,839
     - 22,596
     -

Before the new method the drawn cells took 2,012 s (tsz_mlfoot4_1 516, 770 and 584 s of wall of
its single-threaded process at tt, ss and fs_hot). They now take 1,526 s.

The table counts every search from its extrapolated bracket, which is what a cell's first
characterisation costs. In CI a cell whose library is committed starts its searches at that
library (doc/charlib.rst, Threshold searches). In the runs 'cold O1 and warm O1, 2026-12-21'
that took tsz_mlfoot4_1 from 1,373 s to 897 s over the three corners, 35% less, and its setup and
hold phase at tt from 581 simulations to 264. The table is not recomputed for it. If every line fell
by the same 35%, the characterisation line would fall by about 7,900 s, and the total below would
still be above 120,000 s.

Unit tests
~~~~~~~~~~

Each cell with constraints is re-checked as tsz_mlfoot4_1 is today, every pin at tt and one pin
per class with CLK at ss and fs_hot. A re-check puts every probe of one pin into one deck, each
probe an instance of the cell, so its cost scales with the cell's devices. Today a data pin takes
48.6 s at tt on average (35.3 to 73.0 s), 43.7 s at ss and 46.5 s at fs_hot, and CLK 10.7, 7.8
and 7.4 s. A monotonic-input pin has one constraint (setup to the falling CLK edge) against the
footed pin's four, so it is taken at a quarter of the probes. A slice copies one table per side
from its segment, so its classes are A and B.

.. list-table::
   :header-rows: 1
   :widths: 26 16 22 12 24

   * - cell
     - pins at tt
     - classes at ss and fs_hot
     - CPU (s)
     - basis
   * - tsz_mlfoot4_1
     - 8 and CLK
     - 2 and CLK
     - 595
     - measured
   * - tsz_mlcm4_1
     - 8 and CLK
     - 2 and CLK
     - 635
     - estimate
   * - tsz_mlfree4_1
     - 16 and CLK
     - 4 and CLK
     - 172
     - estimate
   * - tsz_orcomb4_1
     - 4 and CLK
     - 1 and CLK
     - 37
     - estimate
   * - tsz_mlfoot8_1
     - 16 and CLK
     - 2 and CLK
     - 2,296
     - estimate
   * - tsz_mlfoot16_1
     - 32 and CLK
     - 2 and CLK
     - 7,712
     - estimate
   * - tsz_mlfoot32_1
     - 64 and CLK
     - 2 and CLK
     - 28,083
     - estimate
   * - the other unit tests
     -
     -
     - 264
     - measured, carried unchanged
   * - total
     -
     -
     - 39,794
     -

The tests that each new cell adds beside its re-checks are not counted.

Sign-off
~~~~~~~~

Today's arcs CPU (about 600 s) is shared among the drawn cells by items times devices, which puts
517 s on tsz_mlfoot4_1 and gives 0.44 s per item and device over the three corners. An item is
one capacitance per input, one energy per pin, three leakage states, the delay and slew of each
timing edge and each constraint that signoff simulates (none for a cell with ``vectors``). The
footed cell has 26. signoff walks the configured vectors up to each change, so a slice's longer
vector list makes each of its trials longer too, which this count leaves out.

Today's logic CPU (about 100 s) is shared by vector steps times devices, 0.045 s per step and
device over the five corners. The footed cell walks 48 steps (16 compares), and each one-input
cell about 4. A slice is taken at 3 steps for each of 2 × bits + 8 compares. The footless and
static cells, which signoff walks by itself, are taken at its limit of 600 steps, and the OR cell
at 100.

The noise bench of a single-rail cell gains the B side, about a third more probes than today's
common and A-side searches. The footless cell runs two searches as today (common and match), and
the OR cell one. The delay bench holds one instance per single-mismatch state, so it scales by
states (2 × bits, 4 for the OR cell) and devices. Both run at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - cell
     - arcs (s)
     - logic (s)
     - noise bench (s)
     - delay bench (s)
     - total (s)
   * - tsz_hskeep_1
     - 20
     - 1
     -
     -
     - 21
   * - tsz_pcdrv_4
     - 64
     - 3
     -
     - 6
     - 73
   * - tsz_mlfoot4_1
     - 517
     - 96
     - 243
     - 36
     - 892
   * - tsz_mlcm4_1
     - 551
     - 103
     - 259
     - 38
     - 951
   * - tsz_mlfree4_1
     - 993
     - 668
     - 101
     - 20
     - 1,782
   * - tsz_orcomb4_1
     - 225
     - 76
     - 45
     - 7
     - 353
   * - tsz_eqstat4_1
     - 1,148
     - 1,337
     -
     -
     - 2,485
   * - tsz_mlfoot8_1
     - 1,947
     - 337
     - 566
     - 168
     - 3,018
   * - tsz_mlfoot16_1
     - 6,436
     - 1,053
     - 1,062
     - 630
     - 9,181
   * - tsz_mlfoot32_1
     - 23,213
     - 3,667
     - 2,054
     - 2,438
     - 31,372
   * - total
     - 35,114
     - 7,341
     - 4,330
     - 3,343
     - 50,128

The figures of mlfoot4_delay and pcdrv4_rise are measured, and every other figure in this table
is an estimate. The drawn checks (83 s today) are scaled by drawn area to 1,000 s, from 61 sites
to about 730 (the 8-bit and 16-bit slices at their references' 80 and 158 sites, the 32-bit slice
at twice that, the other new cells at 12 to 47 sites). The cell views and the extraction (1 s and
about 2 s today, from the file times of the before run's extraction) scale the same way, to 40 s.

Faults
~~~~~~

The specification adds no faults for the other cells, so the six entries stay. The pre-layout
pair re-scores the cell with the largest gap between schematic and extracted delay, which may be
a slice. The projection takes the widest slice, since the budget has to hold whichever cell it
is.

.. list-table::
   :header-rows: 1
   :widths: 42 12 46

   * - part
     - CPU (s)
     - basis
   * - four view builds and two tool builds
     - 61
     - measured, six fault copies built one after another with the cache fix (8.7, 9.2, 8.2,
       10.3, 21.6 and 2.6 s)
   * - two re-scores by the pre-layout pair
     - 8,203
     - today's 121 s on tsz_mlfoot4_1, times 8 for its 64 single-mismatch states against 8,
       times 8.47
   * - the keeper fault's noise run
     - 243
     - the footed cell's noise bench, from the sign-off table
   * - the pre-layout fault's agreement row
     - 2,438
     - the re-scored slice's delay bench, from the sign-off table
   * - the CLK swap fault's logic check
     - 7,341
     - the fault names the whole check, so its copy walks every cell
   * - two LVS faults and the provenance command
     - 12
     - estimate
   * - six copies with their extraction
     - 120
     - 20 s a copy, the remainder of the single-fault run
   * - total
     - 18,418
     -

With tsz_mlfoot4_1 as the re-scored cell the re-scores would take 121 s and the agreement row
36 s.

Step by step
~~~~~~~~~~~~

The routed block is not built yet, so it stands at its budget line. The tool build took 204 s in
the run 'final4 532869b' for its 30 compiles at -O1 without -g, with toml11 compiled once, and
is taken at that.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - step
     - budget (CPU s)
     - projected (CPU s)
     - over by (s)
   * - packages and build (4 min)
     - 480
     - 210
     - within
   * - unit tests (5 min)
     - 600
     - 39,794
     - 39,194
   * - cells and extraction (2 min)
     - 240
     - 40
     - within
   * - characterisation at three corners, ten cells (20 min)
     - 2,400
     - 22,596
     - 20,196
   * - routed block (5 min)
     - 600
     - 600
     - the line itself
   * - signoff run, with faults (20 min)
     - 2,400
     - 69,546
     - 67,146
   * - margin (4 min)
     - 480
     -
     -
   * - total
     - 7,200
     - 132,786
     - 125,586

Where the plan does not close
-----------------------------

The ten-cell library comes to about 133,000 CPU seconds, 18.4 times the budget, or 18.4 hours
on two cores. It exceeds the 60 minutes by about 125,600 CPU seconds. Three lines exceed their
budget. Sign-off is 29 times its line, unit tests 66 times and characterisation 9 times. Packages
and build, and cells and extraction, stay within theirs.

The slices make most of it. Their characterisation is 17,402 s (segments 2,691 s, own runs
14,711 s), their re-checks 38,091 s, their arcs 31,596 s, their logic 5,058 s, their noise and
delay benches 6,918 s, and the pre-layout pair on tsz_mlfoot32_1 10,641 s. Without the three
slices the library still comes to about 17,500 s, 2.4 times the budget. There the largest parts
are characterisation (5,194 s), the signoff rows of the footless and static cells, whose logic
walks run to 600 steps, and the re-checks of the footed and current-mirror cells, which alone
fill the unit-test line twice.

The plan's own list acts on these parts as follows, with figures from the same scaling:

- What the slices' benches simulate. If the project's own simulations of a slice (its own
  characterisation runs, its re-checks, its noise and delay benches and a re-score) ran the
  segment on the path and the OR stage in full, with the other segments reduced to their load on
  the OR node, a slice would cost 1.3 to 1.5 times the footed cell instead of 2.3 to 8.5 times.
  That takes the slices' own runs to about 3,900 s, their re-checks to about 8,600 s, their
  benches to about 1,700 s and the pre-layout pair to about 1,800 s, which saves about 54,000 s.
- Which rows run at which corners. The noise and delay benches at tt, ss and fs_hot rather than
  five corners save 40% of them, about 3,100 s. Every pin at tt is the largest part of the
  re-checks, 26,400 s for tsz_mlfoot32_1 alone.
- Segment width. 8-bit segments take about 15% of the devices out of the 16-bit and 32-bit
  slices, but a segment's own set then has 16 data pins and 1.7 times the devices, so the total
  barely moves.

None of the three reaches signoff's arcs and logic on the slices (36,654 s, and 5,058 s again in
the CLK swap fault's copy), which simulate the whole extracted slice at every corner, and none
brings the seven other cells within the budget. The tables above count a step study for every
cell at every corner, 2,640 s of the slices' lines. The characteriser now records each study with
its netlist (doc/charlib.rst, Transient step), as the plan has it, so a landing that leaves a
netlist alone runs none of them. The least certain lines are signoff's arcs and logic, which
start from today's estimates out of wall times, and the slices, which the first review's
320-transistor figure puts higher still.
