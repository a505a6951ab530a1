=====================
Cadiq drawn core
=====================

The core cell ``cadiq_core`` is drawn by ``layout/cadiq_core.tcl``, a Magic script that places
the kit's generated devices and wires them. ``make layout`` writes
``build/layout/cadiq_core.gds`` and the extraction that the benches simulate, and
``make layout-png`` redraws ``doc/layout.png``. Every size comes from the script's size table,
so the tank MIM's side is one line there; the cell is clean in DRC with that side at 8, 8.9 and
13 um. Figures below come from ``signoff run signoff/cadiq_core.toml`` and
``signoff sim signoff/cadiq_core.toml tune``.

1 Floor plan
============

The cell measures 227 by 258 um, 58,683 um2 (``cadiq_core.area_um2`` of ``signoff run
signoff/cadiq_core.toml --only drawn``). The I and Q cores are mirror images about the coupling
channel. Each core has a column of transistors and, on its outer side, a varactor column. The
column holds, from the bottom, half of the tails, the replica and holds, the footer, the coupling
pair, the NMOS and PMOS cross pairs, the tail switches and the other half of the tails, with the
replica's PMOS at the ends of the top row. Each half of the tails is common centroid on its own.
The tails are split about the pairs so that the transistor column spans the same height as the
varactor column, which is centred on it. The tank buses run on metal 4 from the channel to the
varactor column at two levels across the cross pairs, with the tank MIM between them. Q is
coupled from the inverted I tank, so its routes cross in the channel; the routes into I get a
dummy crossover of the same overlap.

Each half of the tails lies under a plate of metal 3 on VDD that spans both cores and carries a
filter MIM, CFP over the upper halves and CFB over the lower ones, half of each MIM on each side.
The tails' sources and well taps reach the plate by via 2 beside the MIM, and the trunks of PBCF,
PGF, RP, DF and DB stay outside it. Below the replica, VSS, EN and ENB step out on metal 4 to lanes
beyond DB, so that they pass the lower plate.

Each tank node has its large varactor slice under its 2 x 2 coupling array, the rows on the side
toward the bus, and its small slice under the single coupling MIM beyond it. The large slice's
gate resistor lies under its own array beyond the rows and reaches the plate through the tongue
of metal 3 that the gates use. The small slice's gate resistor stands in an n-well on VDD beside
the small MIM and reaches down over the large array's far corner, so that nothing runs past the
small MIM's far edge.

The bias block lies under both cores. Its first group of metal 2 lines carries the nets that
the cores' trunks and the bias MIMs reach from above. The bias MIMs, in units sized to the
block's height, cover everything below that group: the block's own lines, one row of
transistors with taps of local interconnect, and the resistor field, whose stripes are the
shortest that let every chain fit across the width. Under the MIMs everything connects by risers
of metal 1 to lines of metal 2. The bypass timer depends on the wiring of END as well as on its
MIM, so END's line is 0.9 um wide under a shield of metal 3 on VSS, which holds its wiring at
73 fF, as before the block went under the MIMs.

2 Parasitics
============

The tank and the varactor gates were drawn for low wiring capacitance. The gate nets carry only
their MIM's bottom plate, the gate bars and the varactor rows under it. The coupling and tank
MIMs use a top plate contact of 10 % of the plate's width and straps of 2 um, because Magic
counts metal 4 over a MIM's bottom plate as wiring between the plates.

The wiring capacitance of each tank and gate net in the sign-off's extraction is listed in the
following table (Q nets equal their I twins within 0.1 fF).

========== ========= ===========================================================================
Net        Wiring    Largest parts
========== ========= ===========================================================================
TIP, TIN   124, 128  own gate net 37 to 38, NS 24, VSS 18 to 19, TL 14 to 15, other tank node 14
VG1P, N    191, 192  VDD 122, own tank node 37 to 38, VSS 23, VB1 6 to 7
VG2P, N    54        VDD 33, VSS 11, own tank node 9
========== ========= ===========================================================================

Two parts are not wiring in the usual sense. Of each large gate's 122 fF to VDD, 63 fF is the
generator's own fringe from the gate fingers to the contact strips, which a lone varactor cell
shows too. The 37 fF from a tank node to its gate is metal 4 over the coupling MIM's bottom
plate and only adds to that 4.5 pF MIM. The netlist that the benches simulate holds 7,740 fF of
wiring in all (the sign-off's ``cadiq_core.wiring_fF``).

3 Extraction for simulation
===========================

Magic extracts each finger and each resistor stripe as its own device. ``layout/extract.tcl``
writes that netlist without Magic's merge, and ``layout/merge.py`` then joins fingers with the
same terminals, model, width and length into one device with ``m`` and the summed junction
areas, and joins the stripes of each resistor into one device. Each joined device also gets
``mult`` equal to ``m``, because the kit scales its mismatch by the area in ``w``, ``l`` and
``mult`` and never by ngspice's ``m``: without it, a quadrature Monte Carlo on the extraction
read 3.8 degrees of sigma, each group drawing the mismatch of a single finger. Writing the
groups as the schematic does, with the total width in ``w`` and the fingers in ``nf``, was tried
too and refused, since the kit's models treat ``nf`` fingers differently from single fingers
(a 30 um, ten-finger NMOS at 0.9 V carries 2.94 mA with ``nf`` and 2.71 mA as ten fingers), and
the extraction must simulate as Magic drew it. The inner nets that the benches probe (the
varactor gates, the tail nodes, the taps, the filtered tail gates and the bypass line) carry
labels in the layout, so they keep the schematic's names in the extraction. The cell's ``extracted`` key in
``signoff/cadiq_core.toml`` points the benches at the result, ``build/layout/cadiq_core.spice``.
It holds 69 transistors, 21 resistors and the MIMs, and the 355 fF of the stripe links is
dropped.

4 Tuning on the extraction
==========================

The tune bench gives the following band edges on the schematic and on the extraction. The two
tt runs ran side by side, one ngspice thread each.

========= ============ ============ ============ ============ ==========================
Corner    Schematic    Extraction   Schematic    Extraction   Wall time at tt
          0.2 V (GHz)  0.2 V (GHz)  1.6 V (GHz)  1.6 V (GHz)
========= ============ ============ ============ ============ ==========================
tt        2.3144       2.2473       2.9263       2.7266       57 s and 68 s
ss_cold   2.2817       2.2156       2.9694       2.7183
ff_hot    2.2448       2.1814       2.7612       2.6065
========= ============ ============ ============ ============ ==========================

These runs used an 8.9 um tank MIM. The extraction lowers the band by 2.8 to 2.9 % at Vc = 0.2 V and by 5.6 to 8.5 % at
Vc = 1.6 V. At the top of the band the varactors sit near their least capacitance, so a gate's
capacitance to ground reaches the tank almost whole through its 4.5 pF coupling MIM, and the
gate nets cost about as much as the tank's own wiring. Part of the difference is the device
model itself, since the schematic's devices have ``nf`` fingers and the extraction's are single
fingers.

The tank MIM is now 9.8 um, which centres the extracted band between the corners. The
following table gives the band edges on the extraction (``signoff sim signoff/cadiq.toml tune``
at each corner, commit 8d37fd4).

========= ============ ============
Corner    0.2 V (GHz)  1.6 V (GHz)
========= ============ ============
ss_cold   2.1914       2.6756
ss_hot    2.3043       2.7395
ff_cold   2.2759       2.7625
ff_hot    2.1581       2.5682
========= ============ ============

The bottom edge keeps 2.4 % against 2.36 GHz (ss_hot) and the top edge 1.9 % against 2.52 GHz
(ff_hot). On the schematic the same MIM puts ss_hot's bottom edge at 2.374 GHz, above
2.36 GHz (the same bench with ``--schematic``), so the schematic is no longer held to the tuning
rows: the extraction is the view that is signed off.

The core and the bias block were later rearranged to meet the area goal (design notes, section
6). On the rearranged cell ``signoff sim signoff/cadiq.toml tune --corner tt`` gives 2.2231 and
2.7025 GHz against 2.2238 and 2.7025 GHz before, and ``signoff sim signoff/cadiq_core.toml tune
--corner ss_cold`` gives a top edge of 2.7002 GHz, as before.

5 Design notes
==============

5.1 Gate resistor's well tap inside the varactor rows
------------------------------------------------------

The small slice's gate resistor first had its well tap on the end toward the large array. Below
the bus that end faces the array's first varactor row, and the tap ran through its poly, which
Magic read as 24 varactor devices. The tap now sits on the resistor's far end on both sides of
the bus, and the resistor below the bus hangs from its top.

5.2 Gate bars of staggered contacts
-----------------------------------

The bias switches of four fingers at L = 0.15 um get their gate contacts in two staggered rows.
Only the first row was carried to the gate's drop, and two fingers of MBPN floated. Every bar
of a device is now joined to its drop.

5.3 Via 4 too small
-------------------

The second row of bias MIMs rises to the lines on metal 5. Via 4 was drawn at its cut size, but
Magic's via 4 includes the metal 4 enclosure (1.18 um), so no cut was written and four MIM
plates floated. The via is now drawn at 1.18 um.

5.4 Magic's merged fingers counted the junction ten times
---------------------------------------------------------

Magic's own merge (``ext2spice merge aggressive``) lumps a net's diffusion area onto one finger
and writes it beside ``m``, so the simulator multiplied a cross pair's 17.5 um2 of drain by
ten. The tune bench then showed 4.8 % and 8.3 % less frequency than the schematic. The fingers
are now joined by ``merge.py``, which sums the areas and shares them out over ``m``.

5.5 Gate resistors on the wrong body
-----------------------------------

The small slice's gate resistors came out of the first extraction with their body on VSS. The
n-well is drawn in the top cell around the generated resistor, and Magic, extracting the cells
one by one, gave the resistor the substrate of its own cell. ``extract.tcl`` now flattens the
cell first, as the sign-off does, and the body is VDD.

6 Open items
============

Each cross pair's units are single fingers, so a tank node carries 17.5 um2 of NMOS drain where
the schematic's shared strips give 8.7 um2. Units of two fingers with a shared drain would halve
it.
