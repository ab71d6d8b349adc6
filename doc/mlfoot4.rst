tsz_mlfoot4_1
=============

tsz_mlfoot4_1 is the footed 4-bit match line. While CLK is low the precharge PMOS holds PN high
and MISS low. When CLK rises the foot turns on, and any bit whose A and B differ opens one of its
two series branches, PN falls and MISS rises. A feedback inverter from PN drives the PMOS keeper,
so the keeper lets go as soon as PN starts to fall, whatever MISS is loaded with.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - A0 to A3, B0 to B3
     - input
     - compare data, single rail, stable while CLK is high
   * - CLK
     - input
     - low precharges, high evaluates
   * - MISS
     - output
     - ``CLK & ((A0 ^ B0) | (A1 ^ B1) | (A2 ^ B2) | (A3 ^ B3))``

Circuit
-------

Each bit has two branches from PN to the common foot node, A then B_N, and A_N then B. The
devices on A and A_N sit next to PN, and those on B_N and B next to the foot. The complements
come from inverters inside the cell, and their outputs are the internal nets an0 to an3 and bn0
to bn3. One foot NMOS on CLK ties the foot node to VSS.

.. list-table::
   :header-rows: 1

   * - devices
     - drain, gate, source
     - sizes
   * - MPC
     - PN, CLK, VDD
     - precharge
   * - MNFOOT
     - foot, CLK, VSS
     - foot
   * - MNAi, MNBNi
     - PN, Ai, mai and mai, bni, foot
     - class MNA and MNBN
   * - MNANi, MNBi
     - PN, ani, mbi and mbi, Bi, foot
     - class MNAN and MNB
   * - MPIAi, MNIAi, MPIBi, MNIBi
     - ani from Ai, bni from Bi
     - class MPI and MNI
   * - MPO, MNO
     - MISS from PN
     - high-skew output inverter
   * - MPF, MNF
     - fb from PN
     - feedback inverter
   * - MPK
     - PN, fb, VDD
     - keeper

The sizes file (cells/sizes/tsz_mlfoot4_1.toml) gives one size per class, and every bit uses it.
The keeper ratio K is the keeper's W/L over the W/L of the path that evaluates one mismatching
bit, both branch devices and the foot in series (1/K_eff is the sum of their L/W).

Sizes
-----

The sizes come from the sizing loop (doc/loop.rst), which judges every candidate on its extracted
layout. Its first run started from the first sizes, chosen on the schematic, and moved three
classes: the precharge PMOS from 0.80 to 0.64 um, the keeper from L = 0.21 to 0.25 um, and the
output PMOS from 3.36 to 2.28 um (25 candidates). Two more runs, on data that stood through a
4.9 ns low phase and with the B-side margin, took the output PMOS on to 1.92 um and the precharge
PMOS to 0.48 um, each the bottom of its range (doc/loop.rst, Run). The reasons below come from
those runs.

.. list-table::
   :header-rows: 1

   * - class
     - W/L (um), fingers
     - why
   * - MNA, MNAN, MNBN, MNB
     - 0.52/0.13, 1
     - the widest NMOS finger the row takes; 0.48 um was 3.6% to 4.3% worse in delay times energy
   * - MNFOOT
     - 2.08/0.13, 4
     - three fingers were 0.3% to 0.7% worse
   * - MPC
     - 0.48/0.13, 2
     - the bottom of the loop's range; 1.1% better in delay times energy than 0.64 um, for a site
       of width, 441 ps of recovery at ss and MISS at 8.6% of VDD in a match reached by A falling
       after a 0.5 ns CLK low at ss; a match reached by B rising fails the 10% target at ss
   * - MPI, MNI
     - 0.30/0.20 and 0.52/0.20, 1
     - complements that trip low (0.376 VDD at fs_hot), see Noise below; not moved by the loop
   * - MPO, MNO
     - 1.92/0.13, 3 and 0.30/0.13, 1
     - high-skew output stage; each 0.12 um step down per finger gained 0.6% to 1.5% in the first
       run and the last one 0.12%, which ends the range; with the narrow precharge, 2.28 um lets
       MISS reach 10.6% of VDD at ss in a match reached by A falling after a 0.5 ns CLK low
   * - MPF, MNF
     - 0.60/0.13 and 0.30/0.13, 1
     - feedback inverter; not moved by the loop
   * - MPK
     - 0.30/0.25, 1
     - K = 0.675; at L = 0.27 um the common margin at fs_hot falls to 35.5%

Noise
-----

Single-rail data makes common noise special. When A and B rise together, A_N and B_N fall, so a
common pulse above the complement inverters' trip point turns every branch off. Just below the
trip point, however, A and A_N are both half on and all eight branches leak at once. With the
complements at L = 0.13 um that window sat from 0.436 to about 0.47 V at fs_hot, and the common
margin there was 36.2% on the extracted cell. At L = 0.20 um for both devices of the
complement pair the trip point drops to 0.376 VDD, where the NMOS barely conducts, and the window
is gone at tt, ss and fs_hot. With ff devices at 125 C it returns, and the common margin fails the
40% floor there, as do both single sides at 1.2 V. The noise bench steps by 0.0125 VDD because of
this window (doc/rules.rst, Noise margin).

Layout
------

The cell is one row, left to right:

.. code-block:: text

   B0 complement | chain 0 | A0 and B1 complements | chain 1 | ... | chain 3 | A3 complement
   | foot fingers, precharge on the last two | keeper | feedback inverter | output inverter

Each chain is four NMOS gates on one diffusion, foot | bn | ma | A | PN | an | mb | B | foot. The
series nodes ma and mb carry no contact, so their gates sit at poly spacing (0.31 um apart
instead of the 0.51 um contacted pitch), and both gates around an open node must be equally wide.
Each complement pair is an ordinary pair of inverters with its output strip through the band.

The chains need PN and the foot node joined across the whole cell, and the complement inverters'
VSS and VDD strips cut every Metal1 path along the row. Both nodes therefore run on Metal2 buses,
with Via1 stacked on the diffusion contacts. This is the cell's one departure from the plan's
Metal1-only wiring.

.. list-table::
   :header-rows: 1

   * - net
     - wiring, y (um)
     - reaches
   * - foot
     - Metal2, 0.445 to 0.645
     - both foot columns of each chain and every foot finger
   * - PN
     - Metal2, 1.19 to 1.39
     - the PN column of each chain, a jog up to the precharge drains at the high band level, and
       the PN gate bar of the feedback and output inverters
   * - bni
     - Metal1, low band level
     - from the complement's strip to the bn gate, leftwards
   * - ani
     - Metal1, high band level
     - from the complement's strip to the an gate, rightwards
   * - Ai
     - Metal1 from a high pad on the chain gate, up and over at y = 2.52 to 2.78
     - the complement's gate; this metal is the pin
   * - Bi
     - poly track at y = 2.43 to 2.59 from the complement's gate to the chain gate
     - a Metal1 bar 0.21 um wide on the track, over the chain's left foot, is the pin
   * - CLK
     - poly bar at the low band level over the foot gates
     - a Metal1 bar 0.21 um wide above the first precharge finger is the pin

The PN bus sits at the low band level, 0.545 um above the foot bus. At the 0.21 um minimum
spacing the two buses alone coupled 3.8 fF between PN and foot, which cost 22 ps at tt. Every
signal pin has Metal1 at least 0.25 um above the PN bus, so a router reaches each pin with a
Via1 from above. From below, Metal2 cannot cross the buses, which blocks about 37 of the 45
Metal2 tracks over the cell for routes that would pass through the row. The LEF lists the buses
as Metal2 obstructions and gives every input its gate area as ANTENNAGATEAREA.

The cell is 46 sites (22.08 um, 83.5 um2), against 38 sites for four sg13g2_xor2_1 and one
sg13g2_nor4_1. It was 45 until the loop took the precharge fingers to 0.24 um, narrower than a
contact, whose columns then stand back behind contact pads (doc/layout.rst). On the 45-site cell
the chains took 6.56 um, the eight complements 4.64 um and the ten diffusion breaks 5.1 um, so
the breaks and complements are where a smaller cell must come from.

Figures
-------

Extracted cell, from ``signoff run signoff/tarsize.toml`` of 2026-12-21 on the loop's sizes
(benches mlfoot4_delay and mlfoot4_noise, CLK an ideal 50 ps ramp, MISS loaded with 10 fF, the
data standing through a 5.0 ns CLK low phase before the evaluate, which is held for 1 ns in the
delay bench and 5 ns in the noise bench). The delays agree with the loop's picks to 0.0021% or
better.

.. list-table::
   :header-rows: 1

   * - corner
     - evaluate delay (ps), worst state
     - common margin
     - single margin, A / B
     - MISS at end of evaluate
   * - tt (1.2 V, 25 C)
     - 215.0, bit 3, B high, others at 1
     - 100%
     - 49.8% / 49.7%
     - 100% of VDD
   * - ss (1.08 V, 125 C)
     - 358.4, bit 3, B high, others at 1
     - 100%
     - 51.8% / 52.1%
     - 100%
   * - fs_hot (fs, 1.2 V, 125 C)
     - 213.7, bit 3, B high, others at 1
     - 100%
     - 40.5% / 40.2%
     - 100%
   * - sf_cold (sf, 1.08 V, -40 C)
     - 328.6, bit 3, B high, others at 1
     - 100%
     - 61.2% / 61.4%
     - 100%
   * - sf_hot (sf, 1.08 V, 125 C)
     - 284.6, bit 3, B high, others at 1
     - 100%
     - 49.9% / 50.3%
     - 100%

The four bits are drawn alike, so the worst bit differs from the others by well under 1 ps. The
branch type (B high, through A_N and B) and the other bits' level are the real differences, 1.7
and 1.9 ps at tt (doc/loop.rst, Standing data). The B-side margin at fs_hot is 0.2 points above the
floor, and the keeper fault depends on the single-side rows.

CLK low width
~~~~~~~~~~~~~

The Liberty's CLK low width (doc/rules.rst, Precharge recovery) holds for a match reached by any
one side switching as CLK falls. These are the committed tables, from the characterisation of
2026-12-22, in ns over the CLK transition.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.0186 ns
     - 0.51636 ns
     - 1.263 ns
     - 2.5074 ns
   * - tt
     - 0.335
     - 0.605
     - 0.893
     - 1.173
   * - ss
     - 0.549
     - 0.823
     - 1.257
     - 1.731
   * - fs_hot
     - 0.363
     - 0.623
     - 0.901
     - 1.295

B falling binds everywhere but fs_hot at 2.5074 ns, where PN's recovery sets the entry. At these
widths benches/mlfoot4_width.py, in ``signoff run signoff/tarsize.toml --only spec`` of the same
day, found MISS at most 8.2% of VDD at tt, 8.6% at ss and 8.2% at fs_hot in the matching compare,
and 7.3%, 7.7% and 6.9% with B rising at 0.0186 ns.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch (tests/faults)
     - must fail
   * - every contact on the VSS side of the foot fingers removed
     - foot_contacts_removed.patch
     - lvs
   * - the metal from the feedback inverter to the keeper gate left out
     - keeper_feedback_cut.patch
     - lvs
   * - the keeper drawn at half its width, in layout and schematic alike
     - keeper_width_halved.patch
     - mlfoot4_single_noise at fs_hot (35.6% against 40.5% sized; the B side reads 35.5%)
   * - the loop scoring the schematic netlist, its picks made again from those delays
     - loop_prelayout_netlist.patch
     - mlfoot4_agreement at sf_cold (6.8%), mlfoot4_pick_agreement at every corner but fs_hot
       (0.04% there), and the provenance check

A keeper finger of 0.15 um cannot hold a contact, so the row builder draws any finger narrower
than a contact needs with a pad of contactable diffusion at each of its columns, set back so the
pad keeps ``Gat_d`` from the narrow gate. The halved keeper is therefore a legal, DRC-clean
device, and the product keeper stays at the 0.30 um floor rather than twice as wide and twice
as long for the same K, which was 8% slower at tt on the first sizes.
