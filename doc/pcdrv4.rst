tsz_pcdrv_4 precharge clock driver
==================================

Design
------

tsz_pcdrv_4 buffers the precharge clock for eight 4-bit match lines. It is two
inverters in series (CK drives the inner net ckb, and ckb drives X), so X follows CK.
The rising edge of X starts evaluation and is the one we care about. The cell is
skewed for it, with a large stage-1 NMOS and a large stage-2 PMOS. The falling edge
(precharge) matters less and only has to stay reasonable.

The load is the CLK pins of the eight match lines plus their wire, about 60 fF. Into
that load the rising output must be no slower than the kit's sg13g2_buf_4, and the
fall must be no worse than twice the fall of sg13g2_buf_4.

=====  =========  ==========================================
Port   Direction  Use
=====  =========  ==========================================
CK     input      precharge clock
X      output     CLK of the match lines, high to evaluate
VDD    supply     1.2 V
VSS    ground     0 V
=====  =========  ==========================================

Sizes
-----

Every device is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um. The sizes are kept in
``cells/sizes/tsz_pcdrv_4.toml``, which the generator reads, and each entry there
carries its reason. The schematic sweep below picked the first set. The row takes NMOS
fingers up to 0.52 um and no finger under 0.30 um (doc/layout.rst), so the drawn cell
uses the second set, which was then checked on the extracted layout.

======  =====  ===================  ===================  ===================
Device  Stage  Sweep pick (um, ng)  Drawn (um, ng)       sg13g2_buf_4 (um)
======  =====  ===================  ===================  ===================
MN1     1      1.40, 2              1.40, 4              0.74
MP1     1      1.00, 2              1.20, 4              1.68
MN2     2      2.40, 4              2.08, 4              2.96
MP2     2      4.80, 4              4.80, 4              4.48
======  =====  ===================  ===================  ===================

We held the CK gate width (MN1 plus MP1) at 2.40 um, just under the 2.42 um of
sg13g2_buf_4, so whatever drives CK sees about the load of the kit cell. Within that
budget we moved width from the PMOS to the NMOS of stage 1. In stage 2 we put the PMOS
at its finger limit and sized the NMOS down, which also lightens ckb. Four output
fingers match sg13g2_buf_4, and six fingers in all stay well inside the limit of ten.

The search ran in three passes at schematic level. A coarse pass at tt covered one to
three stage-1 fingers and four to nine stage-2 fingers. Finger widths were 0.5 to
0.8 um for MN1, 0.3 to 0.8 um for MP1, 0.3 to 0.6 um for MN2 and 0.8 to 1.2 um for
MP2, in steps of 0.1 or 0.2 um, with the CK gate width at most 10 % above that of
sg13g2_buf_4 (2448 points). The 227 points with at least 20 % rise lead at tt, a fall
within 1.6 times sg13g2_buf_4 and a CK gate width no larger than 2.42 um were run again
at all three corners. The last pass fixed two and four fingers and stepped every finger
width by 0.05 um (675 points per corner). From it we took the point with the largest
worst-corner rise lead among those whose fall stays within 1.4 times sg13g2_buf_4 at
every corner. The surface is flat near the pick. A fifth stage-2 finger adds about 3.5
points of rise lead. Taking 0.05 um a finger off MN2 gains 0.7 points of lead and makes
the fall ratio 0.035 worse.

Testbench
---------

``benches/pcdrv4_rise.sp`` compares the two cells side by side. One ideal ramp
(0 to VDD in 50 ps, rising at 200 ps and falling at 1200 ps) drives two kit
sg13g2_buf_2 cells, and each of them drives the CK pin of one cell. The CK edge is
about 18 ps from 20 % to 80 % at tt. Each output drives a lumped 60 fF capacitor.
Delays run from 50 % of VDD at the cell's own CK pin to 50 % at its X. Transitions are
20 % to 80 % of VDD. The deck holds no models and no subcircuits, because signoff
supplies them.

==================  ============================================================
Figure              Meaning
==================  ============================================================
rise_ps             rising delay of tsz_pcdrv_4
ref_rise_ps         rising delay of sg13g2_buf_4
lead_pct            100 (ref_rise_ps - rise_ps) / ref_rise_ps
rise_slew_ps        rising transition of tsz_pcdrv_4 (ref_rise_slew_ps for the kit cell)
fall_ps             falling delay of tsz_pcdrv_4
ref_fall_ps         falling delay of sg13g2_buf_4
fall_lead_pct       100 (ref_fall_ps - fall_ps) / ref_fall_ps
fall_slew_ps        falling transition of tsz_pcdrv_4 (ref_fall_slew_ps for the kit cell)
==================  ============================================================

The requirement is met when lead_pct is at least zero at every corner and
fall_lead_pct is at least -100. We aim for a lead of at least 5 % at schematic level,
because extraction adds wire. A measure that fails prints ``failed`` rather than a number, and so do the
figures computed from it.

Schematic-level results
-----------------------

The corners are tt (1.2 V, 25 C, mos_tt), ss (1.08 V, 125 C, mos_ss) and fs_hot
(1.2 V, 125 C, mos_fs). All times are in ps.

======  =============  =====  ==========  =====  ==========  ========
Corner  Cell           Rise   Rise 20-80  Fall   Fall 80-20  CK (fF)
======  =============  =====  ==========  =====  ==========  ========
tt      tsz_pcdrv_4    84.3   63.1        133.7  72.2        4.43
tt      sg13g2_buf_4   112.3  70.7        97.3   55.5        4.52
ss      tsz_pcdrv_4    132.5  97.8        210.7  117.8       4.17
ss      sg13g2_buf_4   177.2  109.6       153.3  90.4        4.28
fs_hot  tsz_pcdrv_4    91.5   73.1        139.7  75.9        4.44
fs_hot  sg13g2_buf_4   120.5  81.6        101.4  58.2        4.49
======  =============  =====  ==========  =====  ==========  ========

======  ========  =============  ===================
Corner  lead_pct  fall_lead_pct  Fall over sg13g2_buf_4 fall
======  ========  =============  ===================
tt      25.0      -37.5          1.37
ss      25.2      -37.4          1.37
fs_hot  24.1      -37.7          1.38
======  ========  =============  ===================

The rising transition of tsz_pcdrv_4 is about 11 % shorter than that of sg13g2_buf_4
at every corner. The CK column is the charge that an ideal 50 ps ramp at the pin
draws over one rise and one fall, divided by twice VDD, with the same 60 fF on X. It
comes from a separate scratch deck that is not in the tree, not from the bench.

With a slower clock (an ideal 200 ps ramp straight at CK, no sg13g2_buf_2) the lead is
21.2 % at tt, 21.1 % at ss and 23.2 % at fs_hot, and the fall is 1.28 to 1.30 times
that of sg13g2_buf_4.

How the figures were made
~~~~~~~~~~~~~~~~~~~~~~~~~

Each run was ngspice-45 in batch mode (``ngspice -b final_tt.sp`` and so on) in a
folder holding the kit's ``.spiceinit`` with ``set num_threads=1`` added, and with
``PDK_ROOT=/opt/pdk`` and ``PDK=ihp-sg13g2`` set. The run deck is the bench with these
lines put between its title line and its body (shown for tt):

.. code-block:: spice

   .param vdd=1.2
   .temp 25
   .lib cornerMOSlv.lib mos_tt
   .include sg13g2_stdcell.spice
   .include tsz_pcdrv_4.sp

``tsz_pcdrv_4.sp`` is a schematic netlist with the four devices of the table above.
It gives no ``ad``, ``as``, ``pd`` or ``ps``. The kit's model wrapper then works them
out from its own diffusion lengths (0.34 um at an outer edge, 0.38 um between
fingers). These match the values written into the kit's netlist of sg13g2_buf_4,
so the two cells are compared on equal terms. For an even finger count
the wrapper puts the drain on the inner strips, and the layout should place X and ckb
the same way.

Extracted results
-----------------

These figures come from ``signoff run signoff/tarsize.toml`` on the committed sizes, where the
bench runs on the netlists that signoff extracts from our layout and from the kit's layouts of
sg13g2_buf_2 and sg13g2_buf_4. The spec rows pcdrv4_rise_lead (at least 0 %) and
pcdrv4_fall_lead (at least -100 %) in signoff/tarsize.toml hold the requirement. All times
are in ps.

======  =====  =========  ==========  =====  =========  ========  =============
Corner  Rise   buf_4      Rise 20-80  Fall   buf_4      lead_pct  fall_lead_pct
======  =====  =========  ==========  =====  =========  ========  =============
tt      85.1   112.4      63.3        126.6  96.8       24.3      -30.7
ss      136.7  179.9      98.3        206.8  154.9      24.0      -33.5
fs_hot  92.1   120.8      73.3        132.0  100.9      23.8      -30.8
======  =====  =========  ==========  =====  =========  ========  =============

Before choosing the drawn set we ran two others through ``signoff sim signoff/tarsize.toml
pcdrv4_rise`` at the three corners. MN1 1.04 um and MP1 1.00 um on two fingers each (CK gate
width 2.04 um) led by 19.9 to 20.4 %. MN2 2.40 um and MP2 4.80 um on five fingers with the drawn
first stage led by 22.2 to 22.6 % with a fall of -26.6 to -29.2 %. The drawn set has the largest
lead of the three at 7 % more CK gate width than sg13g2_buf_4.
