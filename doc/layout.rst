======================================
Layout of the 3.4 pF preamplifier
======================================

``make layout`` (``python -m sylph.layout``) draws the preamplifier from ``sizing.json``. The device cells come from Magic's SG13G2 generators, and klayout.db places and wires them. The code is a package whose files follow the steps: ``cells.py`` runs the generators and reads each cell's terminals, ``floorplan.py`` orders the devices by role, ``routing.py`` places the rows, wires the channels and draws the guard rings, and ``check.py`` is the layout check (``python -m sylph.layout_check``). Every device instance carries its name as GDS property 1, which the check and the floorplan picture read.

The figures of sections 4 and 5 come from ``signoff run signoff/preamp.toml`` on the code of commit 669d352 (the layout called new there, before the changes of section 7, 17 min 53 s wall) and from a sign-off run on a clean clone of commit 4f0bcc9, whose layout is the first one (that run was stopped after its op, ac and loop benches, and its extracted netlist was kept). ``python -m sylph.layout.parasitics`` read the two extracted netlists. Sections 3, 7 and 8 name their own runs. The CI run is ``.ci/run`` on a clean clone of commit 419b95c on 2026-12-23.

1 Floorplan
===========

The floorplan below is drawn by ``make floorplan-picture`` (``python -m sylph.layout.picture``, generated, committed as ``doc/layout_floorplan.png``), here from the layout of commit a6d343e.

.. image:: layout_floorplan.png

The transistor row runs, left to right, S2, S1, S0, S_rst, M7, M1, M8, M0 between its two dummies, M5 with M6 beside it, and the code-000 decode. M5 sits against M0's right dummy, so that X runs from M0 to M5 with no device between. M1 sits on M0's other side, with M8 (the replica of M0 in the bias of X) between them (section 7). The resistor row above holds the ten feedback units in the order C B C A C B C B C C between two dummy units, then R1, R_b, R_x, R_t, R_8, R_ref, the nine units of R_aux and R_aux6 (section 6), the two MIM capacitors C_PB and C_B, and the low-pass of each code line (R_G0 and C_G0, then G1 and G2). With transmission-gate switches (section 8) each pMOS part follows its nMOS part at the left end of the row, and the six inverters of the switches sit between M6 and the decode. The rows are chosen by role in ``floorplan.py``, so a re-sized design draws without code changes, and an interleaving for other unit counts is spread so that each segment's share of the row follows its share of all units.

The layout is built as follows.

- M0 is one cell of 18 fingers (22 before section 7). Its dummies DM0L and DM0R are one-finger cells of the same finger width and length, 0.6 um from M0, with gate, source, drain and ring on VSS. Each dummy's gate drops to the ground bus on the side away from M0.
- M0's gate bar is tapped only at its two ends, over the outer VSS strips, so no gate drop runs between the X drops. Each tap is a 2 by 2 via array from Metal2 to Metal5, because the gate's series resistance adds its noise to M0's. M0 must have an even finger count, so that both outer strips are on VSS; the layout refuses an odd count.
- IN runs in a Metal4 track of its own between two VSS guard tracks, which join the ground column at the block's left edge. No other net lies beside IN.
- IN's pin sits on the block's lower edge, at the end of a Metal5 strap that drops from M0's left gate tap, so that no track lies in series between the detector and M0's gate. OUT and FB sit at the left end of their tracks on the block's left edge, and VDD and VSS are labelled on their buses at the same edge. G0, G1 and G2 sit on the right edge, beside their low-pass filters (section 6).
- In the channel above the transistor row, the lowest lanes hold IN between its VSS guards, X comes next, so that the drain drops of M0 and M5 cross few tracks, and OUT, FB and NC each have an empty lane on either side. X, S5 and OUT run 1.5 um wide. The code lines take the highest lanes of the channel, each between VSS guard tracks (section 6).
- M5 and M6 abut, so that M6 lies in M5's n-well. One n+ ring on VDD in a common n-well surrounds both. This ring and the n+ ring of every pMOS device join a Metal2 n-well bus below the transistor row, which takes VDD at the single VDD point of section 6.
- A closed p+ ring on VSS (Activ in pSD, 0.6 um wide, with a row of contacts, under Metal1) surrounds the block 1.5 um outside its drawn shapes, strapped to the ground bus every 20 um.
- Each dummy unit of the feedback row has both ends and its body on VSS.

2 Dummies and LVS
=================

Before the layout relied on the dummies, ``signoff run signoff/preamp.toml --only drc,lvs`` ran on the layout of commit 9688881. Magic extracted 24 sg13_lv_nmos of 4 um by 0.13 um (M0's 22 fingers and the two dummies) and two rppd units with every terminal on VSS, and netgen matched 38 devices on each side with the dummies left out of the schematic. The sign-off command drops shorted dummies, so they are not stated in the schematic.

3 Layout check
==============

``make layout-check`` runs in ``make test`` and prints what it found. On the layout of commit a6d343e (``make layout-check`` after ``make``, 2026-12-23) it reads as follows.

::

    devices: 72 named instances in preamp
    dummies of M0: DM0L 0.6 um left, DM0R 0.6 um right, nmos_w4_l0p13_nf1
    feedback row: D C B C A C B C B C C D, rppd_w1_l19p19
    guard ring: closed, 304.6 x 86.4 um, on VSS, encloses 72 devices, 2290 contacts
    n-well of M5 and M6: XM5, XM6 in one n-well, n+ ring 44.0 x 9.3 um, on VDD
    segment switches: A tgate, B tgate, C tgate, XS0P, XS1P, XS2P in n-wells with n+ rings on VDD
    R_aux unit: 4 R_aux units in parallel, 5 R_aux6 units in series, ratio 20, rppd_w1_l5p62, PolyRes 1 x 5.62 um
    VDD point: 25 group terminals take VDD at one place, 15 Via2 cuts (Metal2 to Metal3) at 7.40, -4.20 um
    layout check: pass

The check confirms a one-finger nMOS dummy of M0's length and finger width at each end of M0, within 1 um and with no device between, the order of the feedback units between their dummy units in one row, a closed p+ ring of the top cell round every device, covered by Metal1, with contacts, on the net labelled VSS alone, and M5 and M6 in one n-well inside a closed n+ ring on VDD. The nets are traced from Metal1 to Metal5 over the whole hierarchy, and only labels of the top cell name them, because the generators label terminals inside each cell. A missing or unreadable GDS or cell exits with status 2. ``tests/test_layout_check.py`` holds a layout with one dummy missing, the order with two units swapped (neighbours and distant), a ring with a gap one grid step (5 nm) wide, a ring on VDD, a missing and a garbled GDS, M6 outside M5's well and a well ring with a gap, each of which fails.

Two rows of the check concern the auxiliary branch. The row R_aux unit confirms that R_aux is drawn as units XRAUXU1 to XRAUXUn in parallel and R_aux6 as units XRAUX6U1 to XRAUX6Um in one series chain, that every unit has the PolyRes width and length of the others, that n times m is 20 (RATIO of the sizing), and that the units sit in one row with no other device between them. The row VDD point finds the VDD net from its label. Its group is made of the VDD ends of those units, the VDD ends of XR8 and XRB, the Metal5 bottom plate of XCPB and the Metal1 of every n+ ring in an n-well. The net's metal is broken into trapezoids of each merged layer, joined by via arrays and by the edges where trapezoids meet, and the check counts the fewest such places whose removal parts the group from the pin and from every other contact on VDD. One place passes and is printed with its position, layers and cut count. More places fail, and each is printed with the group terminals behind it. A straight run of metal is one trapezoid, so a join in the middle of it is not seen as one place, and the check then fails. ``tests/test_layout_check.py`` holds, among its cases for these rows, a second join, a unit 5 nm longer or wider than the others, 4 by 6 units against 20, a device between the units, the units in both orders, a missing instance, a missing VDD label and an unreadable GDS, each of which fails.

4 Parasitics
============

The capacitance of IN, X and OUT in the two extracted netlists is listed below. Each figure is the sum of the wiring capacitors on the net, device-internal strips included, from Magic's rc extraction.

=====================  ===========  ===========
figure                 first (fF)   new (fF)
=====================  ===========  ===========
IN                     312.3        342.5
X                      185.9        158.2
OUT                    65.4         79.7
IN to OUT coupling     7.11         0.01
IN to X coupling       7.35         3.81
X to OUT coupling      44.37        59.17
=====================  ===========  ===========

The guard tracks take the IN to OUT coupling from 7.1 fF to 0.01 fF, and the end taps halve the IN to X coupling. IN gains 30 fF, mostly to VSS through its guards, which is small beside the 3.4 pF detector. X falls by 28 fF (15%), because its track lies low in the channel and its drops from M0 and M5 cross few tracks (48.8 fF to S5 against 79.5 fF). Most of what remains lies inside the devices (to S5 within M5, to OUT within M1, to VSS within M0). OUT gains 14 fF, from its track, which now runs to the left edge, and from M1's drops crossing the wide X track, which also raises the X to OUT coupling.

Two steps on the way were measured at tt with ``signoff sim`` on their extracted layouts and dropped. With IN's pin at the left end of its track, 108 um of Metal4 lay between the detector and M0's gate, and the jitter rose to 22.96 ps (noise 0.437 mV); with X as the highest lane, X held 195.6 fF.

5 Figures after extraction
==========================

The op, ac and loop figures at the five corners are listed below, the first layout before the new one.

===============  ===============  ===============  ===============  ===============  ===============
corner           idd_ma           bw_mhz           pm_deg           ugf_mhz          loop_gain_1k
===============  ===============  ===============  ===============  ===============  ===============
tt               1.136 / 1.141    205.8 / 212.3    71.6 / 70.4      139.3 / 141.7    32.54 / 32.61
ss_hot_rhigh     0.999 / 1.003    177.4 / 182.7    72.3 / 71.2      120.4 / 122.4    30.46 / 30.51
ss_hot_rlow      1.154 / 1.159    198.4 / 203.7    73.0 / 72.1      134.7 / 136.6    28.04 / 28.07
ff_cold_rhigh    1.129 / 1.134    222.4 / 230.6    69.1 / 67.5      148.9 / 152.0    40.10 / 40.25
ff_cold_rlow     1.312 / 1.319    250.6 / 259.2    69.8 / 68.4      167.5 / 170.8    36.99 / 37.13
===============  ===============  ===============  ===============  ===============  ===============

The worst bandwidth rises from 177.4 to 182.7 MHz (ss_hot_rhigh) and the worst phase margin falls from 69.1 to 67.5 deg (ff_cold_rhigh), against limits of 150 MHz and 50 deg. The supply current rises by 4 to 7 uA. The jitter at 8 fC falls from 20.97 to 20.21 ps at tt and from 23.92 to 23.14 ps at ss_hot_rlow (stretch 20 ps still missed at tt and at both slow corners). The area grows from 13698 to 16158 um2 with the guard rings, the dummies and the wider channel. In that run lock, drc, lvs, pex and spec passed (7 of 7 rows, 548 s). The faults check caught guard_ring (layout check), rf_segment_open and feedback_short (lvs), poly_spacing (drc), table_corner, least_for_greatest, input_w_halved and aux_resistor. It did not catch input_w_halved_bandwidth (150.6 MHz at ss_hot_rhigh, 0.6 MHz above the limit) or input_w_halved_jitter (26.8 ps at ss_hot_rlow) on that layout. The run ended SIGNOFF FAIL, because the pending row for input_w_halved_bandwidth was written after it. The fault now halves M0's finger width instead of its finger count, because the layout refuses an odd count. On the present design the bandwidth row catches it (149.72 MHz at ss_hot_rhigh), and only input_w_halved_jitter stands in ``signoff/pending`` (29.2 ps at ss_hot_rhigh, against 40 ps), both from the CI run of commit 419b95c (``doc/extraction.rst``, section 5).

6 Unit resistors, VDD point and code lines
==========================================

R_aux is drawn as four units XRAUXU1 to XRAUXU4 in parallel and M6's degeneration R_aux6 as five units XRAUX6U1 to XRAUX6U5 in series (inner nets S6U1 to S6U4), all rppd of 1 by 5.62 um. The nine units sit in one row between R_ref and C_PB, in the order R_aux6 U1, R_aux U1, R_aux6 U2 and so on, so that a gradient along the row moves both resistors alike and the end resistance, which is the same for every unit, leaves their ratio at 20.

R_aux, R_aux6, R_8, R_b and C_PB take VDD from a net of their own in the layout, VDDP, which also feeds a Metal2 n-well bus at y = -1.8 um, below the transistor row. The n+ ring round M5 and M6 and the n+ ring of every pMOS device join that bus. VDDP meets the rest of VDD at one place, an array of 15 Via2 cuts at (7.40, -4.20) um that joins VDDP's feed column to the supply bus beside the VDD pin, so that a supply disturbance reaches R_aux and C_PB, whose balance sets the supply rejection, through the same wiring. The supply bus runs at y = -4.2 um and the ground bus at -6.6 um.

Each code line Gk enters on the block's right edge and passes R_Gk (rppd 0.5 by 30 um) to GkF, which C_Gk (cap_cmim 26 by 26 um) holds to VSS. The filters sit at the right end of the resistor row, after C_B, and the NOR decode and the inverters of the switches take their gates from GkF. The unfiltered stretch of each line runs in the highest lanes of the middle channel, from the pin to its resistor, between VSS guard tracks that adjacent lines share and that join a Metal3 ground column 1.5 um right of the block's right edge. There only the filters' own feeds and capacitor drops cross the lines.

The layout check reads both rows as met (section 3). The capacitance of IN, X, OUT and FB is listed below for four layouts: commit 41b4a0a (before the repairs), 9f4b346 (the code lines between VSS guards in the lowest lanes of the channel), ad98520 (the code lines in the highest lanes) and a6d343e (FB and NC spaced as well). Each comes from ``python -m sylph.layout.parasitics`` and the wiring capacitors of the extracted netlist of ``signoff run signoff/preamp.toml`` (the whole run on a6d343e, its extraction steps alone on the others), with each net's extraction suffix removed. The bandwidth at ss_hot_rhigh is the ac bench's, from ``signoff sim signoff/preamp.toml ac`` on the layout of 41b4a0a and from ``signoff run`` on the last two.

=====================  ============  ============  ============  ============
figure                 41b4a0a       9f4b346       ad98520       a6d343e
=====================  ============  ============  ============  ============
IN (fF)                376.4         not kept      376.7         376.7
X (fF)                 166.4         226.8         166.4         166.4
OUT (fF)               98.1          127.1         98.7          96.7
FB (fF)                47.2          not kept      45.8          35.4
X to OUT (fF)          70.5          97.7          70.5          70.5
FB to NC (fF)          0.31          not kept      7.45          1.87
bandwidth (MHz)        182.8         not run       178.7         182.2
block (um)             300.02 x      303.02 x      304.78 x      304.78 x
                       74.50         84.03         82.75         86.59
=====================  ============  ============  ============  ============

With the code lines in the lowest lanes, the drops of X and OUT from M0, M1 and M5 had to cross the code lines and their guard tracks, and X gained 60 fF. In the highest lanes X and OUT are back where they were, but FB then ran beside NC, and 7.5 fF across the feedback resistor took 4.1 MHz from the bandwidth at ss_hot_rhigh. On the layout before, G0 ran beside FB (14.4 fF), where it held FB to an AC ground. With an empty lane on either side of FB and NC, 1.9 fF remains, and the bandwidth is within 0.6 MHz of the layout before. In a copy of the ac deck run outside signoff on the netlist of ad98520 (178.6 MHz as extracted), removing the FB to NC capacitors alone gave 182.7 MHz, so these capacitors account for the loss.

On the extracted netlist of a6d343e, G0, G1 and G2 couple 34.1, 24.2 and 14.3 fF to VSS, at most 0.20 fF to the filtered lines and at most 0.04 fF to any other net. The filtered lines couple most to VSS and to each other (11.0 fF from G0F to G1F) and to the decode and inverters (up to 4.6 fF), and at most 0.52 fF to a node of the amplifier (G0F to VB1). The block is 304.78 by 86.59 um (``make layout``), 26392 um2 in ``signoff run``, against 22350 um2 before the repairs.

7 Replica bias of X
===================

The bias of X was changed so that X follows VGS0 (``doc/sizing.rst``, section 3), and the layout changed with it. The changes are listed below.

- M8, one finger of M0 at M0's length and finger width, and the resistors R_8 and R_t are new; M7 is now 5 fingers of 4 um.
- The switches, S_rst, M1 and M7 use 4 um fingers, like M0 and M5. With 2 um fingers the higher IN of the new sizing made the switches 263 fingers long and the block 325 um wide (27066 um2, above the 20000 um2 stretch row). The switches are also 1.75 times wider than the 2% rule asks, to keep the bandwidth at the slow, cold, 1.14 V crossings (``doc/sizing.rst``, section 2).
- M1 and M7 moved from the right of M6 to the left of M0. M5's current runs along X to M0, and the replica sets X at M1's source. With M1 right of M6, M0's drains sat 8 mV below M1's source at mos_ff, 85 C, 1.14 V, rppd bcs.
- OUT runs 1.5 um wide. At 0.3 um its track held 122 Ohm between R1 and M1's drains, which took 8.4 mV from M1's VDS at the same crossing.

Together the two wiring changes moved the extracted margins at mos_ff, 85 C, 1.14 V, rppd wcs from 69.4 to 71.9 mV (M0) and from 63.3 to 69.0 mV (M1) on one trial sizing (``signoff run --only drc,lvs,pex`` and the margin deck of ``sylph.crossings``). M0's sources still sit about 4 mV above VSS at that point, through the Metal1 and Metal3 ground bus, and that drop is held by the sizing's allowance.

The capacitance of IN, X and OUT after the change is listed below, from ``python -m sylph.layout.parasitics`` on the netlist of the sign-off run named in ``doc/extraction.rst``.

=====================  ============  ============
figure                 before (fF)   after (fF)
=====================  ============  ============
IN                     342.5         341.6
X                      158.2         178.0
OUT                    79.7          104.5
IN to OUT coupling     0.01          0.28
IN to X coupling       3.81          3.67
X to OUT coupling      59.17         79.37
=====================  ============  ============

IN keeps its capacitance: the switches are 1.75 times wider, and their 4 um fingers carry fewer strips for the same width. X and OUT gain 20 and 25 fF, most of it as coupling between them inside M1, which is now 108 um wide (44 um before). The block is 226.55 by 71.17 um (``make layout`` on commit 419b95c), and its area is 16122 um2 in the CI run of that commit.


8 Segment switch kinds
======================

Each segment switch (S0 for segment A, S1 for B, S2 for C) is an nMOS, a pMOS or a transmission gate. The kind follows from the parts that ``sizing.json`` holds, and the choice's ``switch_kind`` table, where present, must name the same kind for every switch. The parts of each kind are listed below, for switch k on code line Gk.

==========  ==========================================  ======================  ==========
kind        devices                                     gates                   bulks
==========  ==========================================  ======================  ==========
nmos        Sk                                          Gk                      VSS
pmos        SkP, INVkP, INVkN                           GkB                     VDD
tgate       Sk, SkP, INVkP, INVkN, BUFkP, BUFkN         GkBB (Sk), GkB (SkP)    VSS, VDD
==========  ==========================================  ======================  ==========

Every part has its drain on the segment end (NA, NB or NC) and its source on IN. GkB is the output of a minimum-size inverter of Gk inside the block (INVkP from VDD, INVkN to VSS, 2 by 0.13 um, like the NOR devices), so at code 000 GkB sits at VDD and the pMOS part is off. In a transmission gate the nMOS part takes its gate from a second inverter of the same size (BUFkP and BUFkN), whose input is GkB and whose output GkBB follows Gk. No switch gate then sits on a code line. ``sylph.circuit`` refuses a segment with no part, a pMOS part without both inverter devices, an inverter without its pMOS part, a transmission gate without both second-inverter devices, a second inverter beside a switch of another kind, a ``switch_kind`` that differs from the parts and a device whose ``kind`` differs from its role, and names the segment or device in the message.

The pMOS part sits right of its nMOS part, in the place of the nMOS switch, so IN still runs in its own lane between VSS guards from the leftmost switch to M0. Each pMOS part keeps the generator's n-well and n+ ring, which its bulk drop joins to the supply bus, as the NOR's pMOS devices do. The inverters sit between M6 and the NOR decode, which takes the same code lines, each second inverter right of its first (INV0N, INV0P, BUF0N, BUF0P, then those of S1 and S2). The layout check prints a row for the switches. It confirms that each segment has a part, that every part and inverter device is a MOS cell of its kind, that a pMOS part comes with both inverter devices, that a transmission gate comes with both second-inverter devices and a switch of another kind with neither, and that every pMOS part's p+ Activ lies in an n-well inside a closed n+ ring with contacts and a closed Metal1 strap, on the net labelled VDD alone. ``tests/test_layout_check.py`` holds, among its switch cases, a transmission gate without XBUF0N, the second inverter of S0 left in place with its pMOS part removed, and XBUF0P drawn as an nMOS cell, each of which fails.

The three layouts below were built on commit 8796f16 with ``make layout`` and ``make layout-check``, both passing, and ``signoff run signoff/preamp.toml --only drc,lvs,pex``, with drc, lvs and pex passing for each. That commit precedes the second inverter, so the mixed layout's S0 took its nMOS gate from G0. The nMOS sizing is that of ``make size``. The pMOS sizing is a hand-made ``sizing.json`` with pMOS switches of 86, 30 and 15 fingers of 4 um and that sizing otherwise. The mixed one adds S0's nMOS part to it and makes S2 an nMOS of 12 fingers.

=============================================  ================  ===========
switches (fingers of 4 um)                     block (um)        area (um2)
=============================================  ================  ===========
nMOS 72, 24, 12                                226.55 x 71.17    16122
pMOS 86, 30, 15                                267.38 x 73.09    19541
S0 tgate (72 and 86), S1 pMOS 30, S2 nMOS 12   296.65 x 72.45    21491
=============================================  ================  ===========

The block grows by the wider pMOS switches (131 fingers against 108) and by the six inverter cells in the transistor row. ``python -m sylph.layout.parasitics`` on the extracted netlists of the nMOS and pMOS runs gives 341.6 and 388.4 fF of wiring on IN, most of it coupling to NA inside S0 (172.6 and 196.7 fF), while X (178.0 fF) and the IN to X and IN to OUT couplings (3.67 and 0.28 to 0.29 fF) stay as they were. The device capacitance of the switches is not in these figures.

In ``make`` on commit 3dd4f17 the sizing chose a transmission gate for every segment, with the parts listed below, all of 4 um fingers at L 0.13 um. The inverters are 2 by 0.13 um.

=======  =========  ============  ============  ============================
switch   segment    nMOS part     pMOS part     inverters
=======  =========  ============  ============  ============================
S0       A          7 fingers     75 fingers    INV0P, INV0N, BUF0P, BUF0N
S1       B          3 fingers     25 fingers    INV1P, INV1N, BUF1P, BUF1N
S2       C          2 fingers     13 fingers    INV2P, INV2N, BUF2P, BUF2N
=======  =========  ============  ============  ============================

``make layout`` on commit 3dd4f17 drew this design as 59 devices in a block of 300.02 by 74.50 um. ``make layout-check`` on the same commit printed the switch row below.

::

    segment switches: A tgate, B tgate, C tgate, XS0P, XS1P, XS2P in n-wells with n+ rings on VDD

In ``signoff run signoff/preamp.toml`` on that build, drc, lvs and pex passed, and the area was read as 22350 um2, which misses the 20000 um2 stretch row. The block is 73.47 um wider and 3.33 um taller than the nMOS layout of commit 8796f16 in the table above, and its transistor row holds 125 switch fingers against 108 and twelve inverter cells. ``python -m sylph.layout.parasitics`` was not run on the extracted netlist of this build, so its wiring capacitance on IN is not given here.
