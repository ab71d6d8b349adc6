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
     - CLK 0 to VDD in 50 ps from 1 ns, one mismatching input up at 0.2 ns, 10 fF on MISS, CLK
       50% to MISS 50%, slowest of the eight single-mismatch states (every bit, both branch types)
     - minimised, as part of the objective
   * - evaluates at all
     - the same run, MISS at 1995 ps as CLK starts to fall, lowest state
     - at least 90% of VDD
   * - energy per compare
     - A = 0011, B = 0000 held, one precharge and evaluate from 2 to 4 ns. From VDD, the supply's
       energy over the cycle. From CLK, VDD times the charge the CLK source delivers from 3 to
       4 ns, which is what a CMOS clock driver would draw from its own supply.
     - minimised, as part of the objective
   * - common and single noise margin
     - doc/rules.rst, Noise margin: steps of 0.0125 VDD from zero to the first failure, then five
       halvings, CLK high for 5 ns
     - at least 40% of VDD
   * - precharge recovery
     - A = 1111, B = 0000 held, CLK falling 50% to PN at 0.95 VDD
     - at most 0.5 ns
   * - quiet match after a mismatch
     - an all-mismatch compare, CLK low for 0.5 ns (50% to 50%), the inputs switching to a match
       as CLK falls (0.0186 ns transition), then the highest MISS in the matching compare
     - under 10% of VDD
   * - area
     - drawn boundary, with the sum of W times L beside it
     - reported

The evaluate stimulus is the one of benches/mlfoot4_delay.sp, which signoff runs on its own
extraction, so the two agree to a hundredth of a picosecond on the same layout. The recovery time
alone is too short a bound for the CLK low phase (doc/rules.rst, Precharge recovery), so the loop
also runs the quiet match at the 0.5 ns target. A figure that ngspice could not make, a state
that does not evaluate, or sizes that the generator refuses make the candidate infeasible with
that reason. The other figures of the candidate still run, so an infeasible candidate is
reported whole.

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

The committed sizes come from one ``make loop`` run (``tarsize loop --count 40``), whose report
is cells/sizes/tsz_mlfoot4_1.loop.txt. It scored 25 candidates in 19 min 50 s on this 8-core
machine with five scoring processes at a time, and the scoring processes used 5015 s of CPU. It
stopped because a pass over every move gained 0.64%, under the 1% rule, well before its count of
40. The pick is 7.8% better than the first sizes in delay times energy at tt, 1.6% of it in delay
(212.7 to 209.2 ps) and 6.3% in energy (63.9 to 59.9 fJ).

The keeper points come first. At K = 0.99 (keeper 0.30/0.17 um) the cell evaluates at every
corner, 5% worse than the first sizes at K = 0.80. At K = 1.99 (0.46/0.13 um) it takes 387 ps at
tt and 765 ps at ss, and does not evaluate at sf_cold or sf_hot, where MISS stands at 0.1% and
11% of VDD as CLK starts to fall. The free search then moved the precharge PMOS, the keeper length
and the output PMOS (doc/mlfoot4.rst, Sizes). Its bounds were a quiet match at ss, which the
next precharge step down failed (MISS at 13.0% of VDD), and the common margin at fs_hot, which the
next keeper step failed (35.4%).

Figures of the pick on its extracted layout, with the schematic delay of the same sizes beside
the extracted one. The gap is the extracted delay over the schematic one, less one.

.. list-table::
   :header-rows: 1

   * - corner
     - delay (ps)
     - schematic (ps)
     - gap
     - energy, VDD + CLK (fJ)
     - common / single margin
     - recovery (ps)
     - quiet match
     - delay at keeper -2% / +2% (ps)
   * - tt
     - 209.2
     - 203.2
     - 2.9%
     - 52.6 + 7.2
     - 100% / 49.7%
     - 232
     - 0.1%
     - 208.3 / 210.1
   * - ss
     - 349.1
     - 335.4
     - 4.1%
     - 42.3 + 5.6
     - 100% / 51.8%
     - 355
     - 4.2%
     - 347.2 / 351.1
   * - fs_hot
     - 207.0
     - 205.5
     - 0.7%
     - 54.1 + 7.4
     - 100% / 40.5%
     - 275
     - 0.1%
     - 206.2 / 207.8
   * - sf_cold
     - 325.0
     - 307.5
     - 5.7%
     - 42.5 + 5.7
     - 100% / 61.2%
     - 235
     - 0.3%
     - 322.4 / 327.6
   * - sf_hot
     - 276.2
     - 264.8
     - 4.3%
     - 43.0 + 5.7
     - 100% / 49.8%
     - 255
     - 0.7%
     - 274.7 / 277.8

The schematic is faster at every corner, by 0.7% to 5.7%, because it leaves out the PN and foot
buses and takes the models' default diffusion. The gap is largest at sf_cold, where the pull-down
is weakest against the keeper. Only there does it exceed the locked row's 5%, so the pre-layout
fault fails the locked row at sf_cold and our 1% row at every corner but fs_hot. The drawn
boundary is 81.6 um2 (45 sites), and the devices' W times L add up to 3.27 um2.

The single margin at fs_hot is 40.5%, and 40.3% with the keeper 2% narrower, so the keeper can't
be weakened much further. The next step of keeper length lost the common margin first.
