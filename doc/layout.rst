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

The cell measures 225 by 345 um, 77,523 um2 (``cadiq_core.area_um2`` of ``signoff run
signoff/cadiq_core.toml --only drc,lvs,pex,goals`` at commit 9104ffd), over the 60,000 um2 goal for the reason given in
section 6. The I and Q cores are mirror images about the coupling channel. Each core has a column
of transistors and, on its outer side, a varactor column. The column holds, from the bottom, half of the tails, the replica and holds, the footer, the coupling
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
toward the bus, and its small slice under the single coupling MIM beyond it. Every finger is
4 um wide with its gate contacted at both ends, so that the poly adds R_sh W_f / (12 L), 32 ohm,
to each finger. Each half of the large slice takes two rows of 55 fingers and the small slice
three rows of 20. The rows stand 0.3 um apart, so that the contacts of two facing rows share one
bar of metal 1, and a well tap closes each stack at both ends. Every gate bar runs to a tongue of
the plate's metal 3 on the inner side. A bar of metal 1 across the middle of each row joins its
strips and runs with the taps to the VDD trunk beyond the tongue.

The gate resistors are single stripes. The large slice's resistor lies on the substrate under its
array, beyond the rows on the outer side, next to the VB1 trunk, and its gate end runs on metal 2
under the plate to the tongue. The small slice's resistor stands beside its rows in their own
n-well on VDD, with its gate end on the farthest gate bar and its bias end on metal 2 to the VB2
trunk.

The bias block lies under both cores. Its first group of metal 2 lines carries the nets that
the cores' trunks and the bias MIMs reach from above, with VC between VB1 and VB2. The bias MIMs
cover everything below that group: the block's own lines, one row of transistors with taps of
local interconnect, and the resistor field, whose stripes are the shortest that let every chain
fit across the width. Under the MIMs everything connects by risers of metal 1 to lines of metal 2.
The MIMs stand in columns, and the block is made as tall as they need to fit across the width,
154 um. The timer's MIM CTD hangs in the first column, beside its resistor and inverter, with CKB
and CKP under it. Their plates jog on metal 4 in the gap above them to risers beside the column.
The units are listed in the following table.

========= ============ ============= =================================================
MIM       Top, bottom  Columns, rows Unit (um)
========= ============ ============= =================================================
CTD       END, VSS     1 x 2         8.37 x 30
CKB       EN, PGF      1 x 1         5.6 x 22.4
CKP       EN, PBCF     1 x 1         8.32 x 30
CV1       VC, VB1      3 x 5         29.94 x 29.46
CV2       VC, VB2      3 x 5         25.67 x 29.46
CLP       VCF, VSS     1 x 5         16.84 x 29.46
========= ============ ============= =================================================

The netlist names VC as the compensation MIMs' top plate, so their bottom plates on VB1 and VB2
lie over the block. CV1, CV2 and CTD have top plate contacts 3 um wide, because Magic counts the
metal 4 over a bottom plate as wiring on the tap or on END. END's line runs only between its
own risers.

2 Parasitics
============

The tank and the varactor gates were drawn for low wiring capacitance. The gate nets carry only
their MIM's bottom plate, the gate bars and the varactor rows under it. The coupling and tank
MIMs use a top plate contact of 10 % of the plate's width and straps of 2 um, because Magic
counts metal 4 over a MIM's bottom plate as wiring between the plates.

The wiring capacitance of each tank, gate, tap and timer net in the extraction of ``signoff run
signoff/cadiq_core.toml`` at commit b2db62c is listed in the following table (Q nets equal their
I twins within 0.1 fF).

========== ========= ===========================================================================
Net        Wiring    Largest parts
========== ========= ===========================================================================
TIP, TIN   124, 129  own gate net 37.5 to 38, NS 23 to 24, VSS 18 to 20, TL 14 to 16, other tank
                     node 14
VG1P, N    238       VDD 166, own tank node 37.5 to 38, VSS 31, VB1 2 to 3
VG2P, N    70        VDD 50 to 51, VSS 8.5 to 9, own tank node 8.6
VB1        565       VC 216, VSS 196, VB2 28, VDD 28
VB2        533       VC 205, VSS 199, VB1 28, VDD 21
END        54        VSS 30, unnamed bias nets 20, VDD 2
========== ========= ===========================================================================

Of each large gate's 166 fF to VDD, 103 fF belongs to the four rows themselves: a lone row of
55 fingers contacted at both ends shows 25.6 fF from its gate to its strips and well. The bars
across the rows' middles add 12 fF. The 37.5 fF from a tank node to its gate is metal 4 over the
coupling MIM's bottom plate and only adds to that 4.5 pF MIM.

A tap is compensated when its upper resistor times C_V equals its lower resistor times the gate
side, which asks for 27.6 pF on VB1 and 6.4 pF on VB2. The wiring to VC adds to C_V, by 0.8 % on VB1 and 0.9 % on VB2, and about
140 fF of it is the metal 4 of CV1's contacts over its bottom plate. The rest of each tap's
wiring adds to the gate side, mostly as the bottom plate over the substrate (VSS): 349 fF, or
1.3 %, on VB1, and 328 fF, or 5.1 %, on VB2. The fifteen units of each compensation MIM also hold
0.8 % more than the schematic's single square (section 3). On the extraction VB1 is therefore
balanced within 0.4 %, and VB2 carries 3.4 % more on its gate side than its compensation assumes.

The 1 pF of CTD is 18.6 times END's 54 fF. Of END's 30 fF to VSS, about 17 fF is metal 4 over
CTD's bottom plate. The netlist that the benches simulate holds 7,560 fF of wiring in all (the
sign-off's ``cadiq_core.wiring_fF``).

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
It holds 67 transistors, 21 resistors and the MIMs, and the 200 fF of the stripe links is
dropped.

``merge.py`` leaves the MIMs as Magic extracted them, one line for each unit, so CV1 and CV2
appear as fifteen units each. Parallel capacitors simulate as their sum, and each unit draws its
own mismatch, which together give the mismatch of the whole area. LVS joins the units itself.
The kit widens every unit by 0.15 um in width and length, however, so the units of CV1 and CV2
hold 0.8 % more than the schematic's single squares. Joining them into one square would hide
that, and the extraction must simulate as Magic drew it.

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

The varactors of 4 um fingers, the short gate resistors and the compensated taps came next.
The following table gives the band edges of the present circuit on the schematic (``signoff sim
signoff/cadiq_core.toml tune --schematic``) and on the extraction (``signoff run
signoff/cadiq_core.toml``), both at commit b2db62c with the other blocks as schematics.

========= ============ ============ ============ ============
Corner    Schematic    Extraction   Schematic    Extraction
          0.2 V (GHz)  0.2 V (GHz)  1.6 V (GHz)  1.6 V (GHz)
========= ============ ============ ============ ============
tt        2.2903       2.2155       2.9030       2.6829
ss_cold   2.2603       2.1842       2.9351       2.6756
ff_hot    2.2169       2.1471       2.7199       2.5529
========= ============ ============ ============ ============

The extraction lowers the band by 3.1 to 3.4 % at Vc = 0.2 V and by 6.1 to 8.8 % at Vc = 1.6 V.
Against the cell before this change, the extracted top edge fell by 0.7 % at tt (2.7025 GHz) and
by 0.6 % at ff_hot (2.568 GHz), and ``tune_top_drawn`` keeps 1.3 % at ff_hot against 2.52 GHz.

5 Design notes
==============

5.1 Gate resistor's well tap inside the varactor rows
------------------------------------------------------

The small slice's gate resistor first had its well tap on the end toward the large array. Below
the bus that end faces the array's first varactor row, and the tap ran through its poly, which
Magic read as 24 varactor devices. The tap was moved to the resistor's far end. The resistor of
6 kohm now stands in the rows' own well and has no tap of its own.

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
------------------------------------

The small slice's gate resistors came out of the first extraction with their body on VSS. The
n-well is drawn in the top cell around the generated resistor, and Magic, extracting the cells
one by one, gave the resistor the substrate of its own cell. ``extract.tcl`` now flattens the
cell first, as the sign-off does, and the body is VDD.

5.6 Bottom plates of the bias MIMs floated
------------------------------------------

When the small bias MIMs were first hung in one column, the tongue of each bottom plate was drawn
at the array's right end before its riser looked for a free place, and the riser took a place
further left. The bottom plates of CTD, CV1, CV2 and CLP floated (LVS found VB1 and VB2 with no
MIM), and the risers left slivers of metal 4 that failed m4.2 and m4.4a. The riser's place is now
chosen first and the tongue drawn under it.

5.7 Block one row of MIM units too tall
---------------------------------------

The block's height is the least at which the MIM columns fit across the width. The check that a
column of hung MIMs fits that height compared the heights exactly, and the units' lengths,
rounded to the grid, made every column fail until the MIMs took a sixth row, which made the
block 3 um taller. The check now allows 0.1 um.

6 Open items
============

The cell measures 77,523 um2 against the 60,000 um2 goal, and the goal's failure makes the
verdict of ``signoff run signoff/cadiq_core.toml`` FAIL. Its MIM plates alone add up to
44,600 um2, of which the bias MIMs hold 27,900 um2 and CV1 and CV2 24,600 um2. Over the core
region the trunks of metal 3 and the tank buses on metal 4 leave about 6,900 um2 in pieces that
would take a 12 um unit, so the bias MIMs stay over the bias block, which grows from 68 to
154 um. The four corners beside the small coupling MIMs, freed by the short gate resistors, could
take about 2,000 um2 of CV2 with a VC trunk up each side, which would save about 2 % of the area.
The goal needs the core region's trunks moved off metal 3, or a second layer of MIMs.

VB2 carries 3.4 % more on its gate side than its compensation assumes (section 2), mostly CV2's
bottom plate over the substrate.


Each cross pair's units are single fingers, so a tank node carries 17.5 um2 of NMOS drain where
the schematic's shared strips give 8.7 um2. Units of two fingers with a shared drain would halve
it.
