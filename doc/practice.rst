How we work
===========

Sign-off is ``signoff run signoff/tarsize.toml``, and only a last line of ``SIGNOFF PASS`` counts.
We do not wrap or re-implement its checks. Where signoff itself is wrong or cannot express a
design, the item stays in signoff/pending with a reason starting ``tool:``, and the smallest check
of our own stands in until it can.

signoff/tarsize.limits.toml is a locked copy of the specification and is never edited. Refresh
it, and only it, with ``rsync -rl --exclude pending`` from the lock. Our own rows (the clock
driver against sg13g2_buf_4, for example) go in signoff/tarsize.toml.

Open items
----------

signoff/pending holds one row for every figure not met and every cell, row, fault or part of the
plan not built, with its reason. CI prints it on every run, and no release is cut while it has a
row. A row whose item passes is removed in the same change. A test case that fails stays in the
tree as a listed miss rather than being swapped for one that passes.

Simulations and checks
----------------------

- Each worker has its own run folder, and each ngspice run uses one thread.
- Seeds are fixed, and searches stop after a fixed count of steps, never after a time.
- A measure that ngspice could not make fails the run with its name. It is never read as zero.
- A check or measurement we write gets short tests: a case just past each limit, unequal values in
  both orders wherever it picks a worst case, and a missing or garbled input, which must fail.
- Every figure that signoff does not simulate again is compared once with a hand calculation or a
  second simulation, tightly enough to catch a factor of 2 or a swapped edge.
- A test of a wrong kit name uses the made-up kit nokit.

Faults
------

Each fault of the specification is a ``[[fault]]`` entry, added with the part it tests. The bug is
a patch in tests/faults that the fault's build applies to a copy, and its first lines say that it
is a deliberate test bug. A design is never weakened so that a fault gets caught.

Files
-----

We commit sources, sizes, the small views (LEF, CDL, Verilog, later Liberty) and short reports.
GDS, extraction output, waveforms and logs stay in build/. Generated files say so in their first
line and name their generator. Test inputs we write go in tests/cases, and files taken from
elsewhere in tests/fixtures.
