Cell layout
===========

Every cell is drawn by ``RowBuilder`` (src/cells/row.cpp) as one row of diffusion columns on the
contacted poly pitch. NMOS fingers sit in the lower half of the 3.78 um row and PMOS fingers in the
upper half, with vertical gate poly shared by both where a column pair forms an inverter. A gate
slot with zero width on one side breaks that side's diffusion, which is how a keeper or a second
inverter starts its own diffusion island.

All numbers come from the kit at run time. The contacted pitch is ``Cnt_a + 2 Cnt_f + L``
(0.51 um at L = 0.13 um), and a diffusion break on the same pitch leaves exactly ``Act_b``
between islands. The template (tech/template.toml, measured by tech/measure_template.py from the
kit's sg13g2_inv_1 and sg13g2_fill_1) gives the rails, the ties under them, the NWell and the
PMOS implant.

Vertical plan
-------------

The PMOS diffusion starts where both the NWell (``NW_c``) and the PMOS pSD (``pSD_i``) enclose it,
at y = 2.06 um. Between the two halves there is a band with two levels, each holding a poly pad with
its contact and Metal1 cover. The low level is kept ``M1_b`` clear of the NMOS drain strips and the
high level the same distance from the PMOS strips, and the two pads are ``Gat_b`` apart. That makes
the band 1.06 um, so the NMOS diffusion ends at y = 1.00 um.

.. list-table::
   :header-rows: 1

   * - region
     - y (um)
     - set by
   * - NMOS fingers
     - 0.48 to 1.00
     - ``pSD_j`` from the substrate tie's pSD, and the band
   * - low pad level
     - 1.14 to 1.44
     - drain strips ``M1_b`` below its Metal1
   * - high pad level
     - 1.62 to 1.92
     - the same, from the PMOS side
   * - PMOS fingers
     - 2.06 to 3.30
     - ``NW_c`` and ``pSD_i``

So an NMOS finger is at most 0.52 um and a PMOS finger at most 1.24 um. Wider devices take more
fingers. Where a wide finger meets a narrower one across a shared column, the wide diffusion stops
``Act_c`` past its own gate, so that the narrower gate's endcap keeps ``Gat_d`` from it.

A finger narrower than a contact needs (``Cnt_a + 2 Cnt_c``, 0.30 um) gets a pad of that height
at each of its columns. Those columns stand ``Cnt_a/2 + Cnt_c + Gat_d`` from the gate instead of
``Cnt_a/2 + Cnt_f``, so the pad keeps ``Gat_d`` from the narrow gate's poly. Nothing narrower
than ``Act_a`` is drawn.

Columns and gates
-----------------

Column positions add up gate by gate. A contacted column stands ``Cnt_a/2 + Cnt_f`` from the
edge of each gate beside it, so the pitch grows with a longer gate. An open column is the
uncontacted node between two series NMOS gates (the match lines' branches). It has no contact
and no strip, its two gates are ``Gat_b`` apart, and they must be equally wide. A gate may be
longer on its PMOS side (a complement inverter that must trip low, say), which is drawn as two
poly pieces that meet in the band. A break between two diffusion islands is 0.51 um, which leaves
exactly ``Act_b`` between them.

Wiring
------

Source columns run straight to their rail. A column whose NMOS and PMOS diffusion carry the same
net gets one strip through the band. Gate contacts sit in the band, on pads that never share a
column with a drain strip, and poly bars on the band levels join gates of one net. A bar may pass
under a drain strip, which is how tsz_hskeep_1 brings D from the keeper's drain to both inverters.
Pins are the whole Metal1 of their net, and the LEF abstract is written from the same shapes.
A cell that needs Metal2 inside (only tsz_mlfoot4_1, for its PN and foot buses) gets every Metal2
shape as an obstruction, and each input pin carries the gate area behind it as
ANTENNAGATEAREA.

The diffusion keeps ``Act_b``/2 from the cell side, and more where the implant and well overhangs
of the template need it (``pSD_c`` less the 0.07 um overhang sets 0.11 um). Kit cells keep at least
0.11 um, so abutment with them holds ``Act_b``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - columns (NMOS / PMOS diffusion nets)
     - sites
   * - tsz_hskeep_1
     - keeper (PMOS only) | feedback inverter | break | output inverter
     - 7
   * - tsz_pcdrv_4
     - first stage on an even number of fingers | second stage sharing the last source column
     - 10
   * - tsz_mlfoot4_1
     - complements | four series chains between them | foot and precharge | keeper | feedback
       inverter | output inverter (doc/mlfoot4.rst)
     - 45

Kit files
---------

The plan names the stream map (sg13g2.map) for layer numbers, but that file lists only the metals
and vias. The front-end layers (Activ, GatPoly, Cont, NWell, pSD, prBoundary) come from the layer
properties file of the same KLayout technology (sg13g2.lyp), and where both files name a layer they
must agree. The kit's technology LEF has no SITE statement, so CoreSite is read from
sg13g2_stdcell.lef.
