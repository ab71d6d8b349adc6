Sizing loop
===========

The loop sizes tsz_mlfoot4_1 on the netlist extracted from its own layout, where PN carries its
real diffusion and wire. Each candidate is a set of device sizes. The generator draws it into the
candidate's own folder under build/loop, ``signoff extract`` extracts it there with a small
configuration of its own, and five processes, one per corner, score it side by side. Each process
holds one ngspice session with one thread. ``make loop`` runs the whole search and ``make rescore``
scores the committed sizes again after a change to the generator or the kit.

Figures
-------

Every candidate is judged on the same figures at tt, ss and fs_hot (the specification's corners)
and at sf_cold and sf_hot (slow-n fast-p at 1.08 V, -40 and 125 C, where the keeper is strongest
against the pull-down). The loop takes its corners from signoff/tarsize.limits.toml and from the
corners that signoff/tarsize.toml defines, so the rows and the picks always cover the same set.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - figure
     - stimulus
     - requirement
   * - evaluate delay
     - a matching compare, then a CLK low phase with the mismatching input rising at its start,
       then the evaluate (below), 10 fF on MISS, CLK 50% to MISS 50%, slowest of sixteen
       single-mismatch states (every bit, both branch types, the other bits matched at 0 and at 1)
     - minimised, as part of the objective
   * - evaluates at all
     - the same run, MISS 1 ns after CLK's second rise begins, lowest state
     - at least 90% of VDD
   * - energy per compare
     - A = 0011, B = 0000 held, one precharge and evaluate from 2 to 4 ns. From VDD, the supply's
       energy over the cycle. From CLK, VDD times the charge the CLK source delivers from 3 to
       4 ns, which is what a CMOS clock driver would draw from its own supply.
     - minimised, as part of the objective
   * - common and single noise margin
     - doc/rules.rst, Noise margin: steps of 0.0125 VDD from zero to the first failure, then five
       halvings, CLK high for 5 ns. The single margin is the smaller of the A side and the B side.
     - at least 40% of VDD
   * - precharge recovery
     - A = 1111, B = 0000 held, CLK falling 50% to PN at 0.95 VDD
     - at most 0.5 ns
   * - quiet match after a mismatch
     - an all-mismatch compare, CLK low for 0.5 ns (50% to 50%), A switching from 1111 to 0000
       as CLK falls (0.0186 ns transition), B held at 0000, then the highest MISS in the matching
       compare
     - under 10% of VDD
   * - area
     - drawn boundary, with the sum of W times L beside it
     - reported

A match reached by B rising to 1111 fails this target at ss on the committed sizes.

The evaluate stimulus is the one of benches/mlfoot4_delay.sp, which signoff runs on its own
extraction, so the two agree to a hundredth of a picosecond on the same layout. Its times are
kept once, in src/sim/standing.hpp for the tool and in the deck for signoff, and the length of
the low phase is kept once, in the cell's precharge record (below), which the loop, the
characteriser's state sweep and benches/mlfoot4_delay.py all read.

.. list-table::
   :header-rows: 1

   * - time
     - CLK (50 ps ramps)
     - data
   * - from 0
     - low, the DC point
     - every input at its matching level
   * - 100 ps
     - rises, a matching compare that discharges the foot node
     -
   * - 600 ps
     - falls (50% at 625 ps)
     -
   * - 650 ps
     - low
     - the mismatching input rises, 50 ps ramp
   * - 600 ps + low phase
     - rises (50% at 625 ps + low phase)
     -
   * - 1 ns later
     - the run ends, MISS is read for the evaluates-at-all figure
     - The recovery time
alone is too short a bound for the CLK low phase (doc/rules.rst, Precharge recovery), so the loop
also runs the quiet match at the 0.5 ns target. A figure that ngspice could not make, a state
that does not evaluate, or sizes that the generator refuses make the candidate infeasible with
that reason. The other figures of the candidate still run, so an infeasible candidate is
reported whole.

Standing data
-------------

While CLK is low, the mismatching branch conducts from the precharged PN into the foot node,
whose own device is off, and the next evaluate must first pull that charge down. The longer the
data has stood, the slower the evaluate. At ss the slowest delay gained 1.90, 0.93, 0.60 and
0.46 ps as the low phase doubled from 0.8 to 12.8 ns (the probes of the record below), so it
settles far more slowly than any time constant of the cell would suggest. We read this as the
foot node creeping on in weak inversion once it is within a threshold of VDD. The
characteriser's tables start from the DC point, which is the end of an endless low phase.

The low phase is therefore chosen by a rule: the least length on a 0.1 ns grid for which doubling
it moves the slowest delay by less than 0.5 ps, at every loop corner. ``make precharge`` (``tarsize
precharge``) runs it on the netlist of ``make extract``, five corners side by side. Each corner
doubles the length from 0.8 ns, close to the 750 ps hold of the loop's first stimulus, until the
rule holds, then bisects between the last failure and that length. The longest of the five
corners is kept. At that length each corner then runs the doubling once more and the sweep over
every state below. The record, cells/sizes/tsz_mlfoot4_1.precharge.toml, holds the length, the
sha256 of the netlist, every probe and the sweep. The loop, the characteriser's state sweep and
benches/mlfoot4_delay.py read the length from it. A sizes change that moves the netlist calls
for ``make precharge`` again after the loop. A test runs the rule on a stand-in whose node
charges through 100 kOhm onto 10 fF while CLK is low, where the hand calculation puts the
boundary at 5.35 ns, and the chosen length must pass while 0.1 ns less must not.

The record on the committed sizes (``make precharge`` of 2026-12-21, 2,108 s of CPU, from 301 s
at tt to 554 s at ss) chose 5.0 ns, set by ss. The same study chose 4.9 ns on the sizes before
the loop's two runs and on the pick of the first. Delays of the slowest state at 5.0 ns and at
twice it:

.. list-table::
   :header-rows: 1

   * - corner
     - least length (ns)
     - delay at 5.0 ns (ps)
     - at 10.0 ns (ps)
     - moved (ps)
   * - tt
     - 1.4
     - 214.99
     - 215.26
     - 0.27
   * - ss
     - 5.0
     - 358.40
     - 358.90
     - 0.498
   * - fs_hot
     - 2.1
     - 213.72
     - 214.07
     - 0.35
   * - sf_cold
     - 1.7
     - 328.63
     - 328.92
     - 0.29
   * - sf_hot
     - 3.2
     - 284.57
     - 284.99
     - 0.42

ss sits on the boundary: 4.9 ns moved the delay by 0.5014 ps. The delays are the same on a
second run of the same netlist, so the choice is repeatable, but any change to the cell can move
it by a grid step either way, and then the loop's picks must be made again (``make rescore``).

The loop's set has sixteen states: every bit and both branch types, with the other three bits
matched all at 0 and all at 1. A matching bit at 1 holds one device of each of its branches on,
so more of the branches' inner diffusion is tied to PN or to the foot node and must be charged or
discharged with them. The full set has 64 states, with every pattern of the other bits, and the
study runs it once at the chosen length at every loop corner. The slowest of the 64 is in the set
at every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - slowest of 64 (ps)
     - slowest, others matched at 0
     - slowest mixed pattern
     - slowest through A and B_N
     - fastest
   * - tt
     - 214.99, bit3_a0b1_rest1
     - 213.13
     - 214.37 (rest101)
     - 213.29
     - 211.16
   * - ss
     - 358.39, bit3_a0b1_rest1
     - 355.98
     - 357.60 (rest101)
     - 355.91
     - 353.07
   * - fs_hot
     - 213.72, bit3_a0b1_rest1
     - 212.00
     - 213.15 (rest101)
     - 212.09
     - 210.11
   * - sf_cold
     - 328.63, bit3_a0b1_rest1
     - 326.60
     - 327.97 (rest101)
     - 326.17
     - 323.78
   * - sf_hot
     - 284.57, bit3_a0b1_rest1
     - 282.49
     - 283.88 (rest101)
     - 283.30
     - 280.90

The mixed patterns are named by the other bits' levels from the highest bit down, so rest101 of
bit 3 has bits 2 and 0 matched at 1. Each bit matched at 1 adds about 0.6 ps at tt, and the
states with all three at 1 lead the next pattern by 0.57 to 0.79 ps. The tests
agreement/sweep_record_tt and _ss run three mixed patterns again in a plain deck of their own,
through the bench runner rather than the tool, on the netlist the record names. They must agree
with the record within 0.05 ps, and agreed within 0.003 ps.

Search
------

The objective is the evaluate delay times the energy per compare (from VDD and from CLK) at tt,
and every requirement must hold at every loop corner. The loop first scores the committed sizes
and the two keeper points of the paper, K = 1 and K = 2, with K taken against the whole
evaluating path (doc/mlfoot4.rst). It then searches from the best feasible of the three by single
moves, each one step up or down on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - move
     - devices
     - step
     - range
   * - branch width
     - MNA, MNAN, MNB, MNBN together
     - 0.04 um
     - 0.30 to 0.52 um
   * - foot fingers
     - MNFOOT, 0.52 um fingers
     - one finger
     - 2 to 4, never fewer than MPC's
   * - precharge width
     - MPC, per finger
     - 0.08 um
     - 0.24 to 0.64 um
   * - keeper length
     - MPK, W stays at 0.30 um
     - 0.02 um
     - 0.13 to 0.40 um
   * - output PMOS width
     - MPO, per finger
     - 0.12 um
     - 0.64 to 1.24 um

A move that improves the objective is taken at once, and the next move starts from it. After a
pass over every move, the loop stops if the pass gained less than 1%, or earlier at a fixed count
of candidates. The pick is then scored once more with the keeper study: the evaluate delay with
the keeper 2% narrower and 2% wider, and the single margin with it 2% narrower. A cell that ends
without a feasible candidate, or at the count while still improving, is printed as a miss with
its last figures and goes into signoff/pending.

Outputs
-------

The loop rewrites three files in cells/sizes, and each says in its first line that the loop made
it.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - tsz_mlfoot4_1.toml
     - the sizes, the netlist every figure came from (its source and sha256), the area, and the
       figures of the pick at every corner with its schematic delay beside the extracted one
   * - tsz_mlfoot4_1.picks.sp
     - one ``.param pick_CORNER_ps`` per corner, for the agreement bench
   * - tsz_mlfoot4_1.loop.txt
     - every candidate with its figures, the stop reason, the CPU time and any miss

The schematic delay runs the same stimulus on the circuit description with no layout, so the
kit's models take their own default diffusion. The gap between it and the extracted delay is
what the loop exists to close.

The first sizes that the loop started from, with the reasons for each, are in the history of
cells/sizes/tsz_mlfoot4_1.toml before the loop first rewrote it.

Agreement and provenance
------------------------

benches/mlfoot4_delay.sp prints error_pct, the distance of its delay from the pick of the corner
it runs at. A plain deck can't know its corner. signoff gives it the supply and temperature, but
ss and sf_hot are both 1.08 V and 125 C, and signoff refuses parameters on the locked corners.
The bench therefore runs through benches/mlfoot4_delay.py, a ``command`` bench that writes the
pick of SIGNOFF_CORNER ahead of the plain deck and runs ngspice on it. The script loads the
kit's .spiceinit rather than signoff's own start-up file. At tt the figures were the same either
way.

Two rows read error_pct. The locked mlfoot4_agreement allows 5%. Our own mlfoot4_pick_agreement
allows 1%, because the pick and the bench run the same stimulus on the same netlist and agree to
0.01 ps, while a pick made on any other netlist is off by more.

tests/benches/check_provenance.py passes only when the committed sizes name the extracted
netlist as their source and its sha256 is that of the netlist ``make extract`` writes now. CI
runs it on every landing, so a change to the generator that moves the layout fails it until the
loop or ``make rescore`` runs again.

The fault loop_prelayout_netlist patches the loop's netlist choice to the schematic, and its
build re-scores the committed sizes' delays (``tarsize loop --rescore --delays-only``) into new
picks. It is judged three ways, by the locked row, by our 1% row and by the provenance check.

Run
---

The committed sizes come from two ``make loop`` runs (``tarsize loop --count 40``) of
2026-12-21 on the standing-data stimulus with the 4.9 ns low phase and the B-side margin, each
on this 8-core machine with five scoring processes at a time. The report of the second is
cells/sizes/tsz_mlfoot4_1.loop.txt.

The first started from the sizes of the loop's first run and scored 12 candidates in 20 min 43 s,
with 5,718 s of CPU in the scoring processes. Its last move, the output PMOS one step narrower
(0.76 to 0.64 um a finger, the bottom of its range), gained 0.12% in delay times energy at tt,
and the pass ended the search under the 1% rule. The second started from that pick and scored 13
candidates in 20 min 7 s, with 5,332 s of CPU (1,052 to 1,104 s a corner, ss the most). Its
first pass took the precharge PMOS one step narrower, from 0.32 to 0.24 um a finger, the bottom
of its range, for 1.1%. Its second pass gained nothing, so a run from the committed sizes comes
back to them. Against the sizes of the loop's first run the two steps gain 1.3%: the delay at tt
moves from 212.4 to 215.0 ps on the new stimulus and the energy from 59.8 to 58.4 fJ.

The narrower precharge costs more than the objective sees. A 0.24 um finger is narrower than a
contact, so its columns stand back behind contact pads (doc/layout.rst), and the cell grew from
45 to 46 sites. The recovery at ss went from 347 to 441 ps against the 500 ps bound, and the quiet
match at ss, A falling, from 3.3% to 8.6% of VDD against 10%. The loop weighs no area, and both of
these figures are pass or fail to it.

The keeper points gave the same picture in both runs. At K = 0.99 the cell evaluates at every
corner, 8% worse. At K = 1.99 it takes 387 ps at tt and does not evaluate at sf_cold, where
MISS stands at 0.1% of VDD after 1 ns of evaluate. The search was bounded by the quiet match at
ss, A falling, which the wider output PMOS failed once the precharge was narrow (10.6% of VDD),
and by the common margin at fs_hot, which the next keeper step failed (35.7%).

The precharge study on the pick chose 5.0 ns, because ss missed the rule at 4.9 ns by 0.0014 ps,
so ``make rescore`` scored the pick again at 5.0 ns and wrote the figures and picks that are
committed (its [loop] table in the sizes file says so; the report is the second run's). No figure moved by more than 0.1 ps or 0.1 points.

Figures of the pick on its extracted layout, with the schematic delay of the same sizes beside
the extracted one. The gap is the extracted delay over the schematic one, less one. The single
margins are the A side and the B side.

.. list-table::
   :header-rows: 1

   * - corner
     - delay (ps)
     - schematic (ps)
     - gap
     - energy, VDD + CLK (fJ)
     - common / single A / single B
     - recovery (ps)
     - quiet match (A falling)
     - delay at keeper -2% / +2% (ps)
   * - tt
     - 215.0
     - 210.7
     - 2.0%
     - 51.5 + 6.9
     - 100% / 49.8% / 49.7%
     - 279
     - 0.1%
     - 214.1 / 215.9
   * - ss
     - 358.4
     - 347.5
     - 3.1%
     - 41.3 + 5.3
     - 100% / 51.8% / 52.1%
     - 441
     - 8.6%
     - 356.5 / 360.3
   * - fs_hot
     - 213.7
     - 213.8
     - -0.0%
     - 53.1 + 7.1
     - 100% / 40.5% / 40.2%
     - 336
     - 0.2%
     - 212.9 / 214.5
   * - sf_cold
     - 328.6
     - 307.8
     - 6.8%
     - 41.5 + 5.4
     - 100% / 61.2% / 61.4%
     - 281
     - 0.4%
     - 326.1 / 331.3
   * - sf_hot
     - 284.6
     - 274.3
     - 3.8%
     - 42.0 + 5.5
     - 100% / 49.9% / 50.3%
     - 309
     - 1.0%
     - 283.1 / 286.1

Against the loop's first pick (209.2 ps at tt and 349.1 ps at ss, on the 750 ps hold with the
other bits matched at 0), the worst state is now bit 3 through A_N and B with the other bits
matched at 1 at every corner. On those same sizes the new stimulus alone gave 212.4 ps at tt and
354.3 ps at ss (the first candidate of the first run).

The schematic is faster than the extracted cell by up to 6.8% (sf_cold), because it leaves out
the PN and foot buses and takes the models' default diffusion. At fs_hot the two agree within
0.1 ps, where on the 750 ps hold the schematic was 0.7% faster. We have not looked into why. Only
at sf_cold does the gap exceed the locked row's 5%, so the pre-layout fault fails the locked row
there. The drawn boundary is 83.5 um2 (46 sites), and the devices' W times L add up to 3.21 um2.

The B-side margin at fs_hot is 40.2%, 0.3 points under the A side, and the smaller of the two is
40.1% with the keeper 2% narrower, so the keeper can't be weakened much further. The next step
of keeper length lost the common margin first.
