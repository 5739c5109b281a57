=====================================
First cut of the 3.4 pF preamplifier
=====================================

The first cut is a hand-sized split-current cascode with resistive shunt feedback, drawn as the SPICE netlist ``cells/preamp.spice`` (26 devices), which is kept as ``benches/design/first_cut.spice`` for the design decks since the sized design replaced it. M0 (sg13_lv_nmos, 160 um / 0.2 um, 40 fingers) amplifies, M1 (40 um / 0.13 um, 10 fingers) is the cascode, and R1 (rppd 1 um x 26 um) is the load. M5 (sg13_lv_pmos, 110 um / 0.5 um, 22 fingers) with R_aux (rppd 4 um x 3.4 um) injects the auxiliary current into X. M5 is a 22-finger copy of the reference M6 (5 um / 0.5 um, one finger), and R_aux is close to one 22nd of M6's degeneration resistor (rppd 1 um x 20 um), so I_aux is 22 times the reference current. R_ref (rppd 1 um x 9 um) sets that current. The cascode gate VB1 comes from the replica M7 (16 um / 0.13 um, 4 fingers), fed from VDD by R_b (rppd 0.5 um x 24 um) and stacked on R_x (rppd 0.5 um x 10.5 um). M7 runs at the current density of M1, so X sits at the replica's source voltage. PB and VB1 are each decoupled by a 25 um x 25 um cap_cmim (0.94 pF). The feedback is ten rppd units of 1 um x 19.08 um (5.0 kOhm each) in segments of 1, 3 and 6 units, switched by S0 (60 um / 0.3 um), S1 (20 um) and S2 (10 um) on the IN side.

The code-000 decode (NOR and S_rst) is not part of the first cut. It stands in ``signoff/pending`` as ``sylph:miss:decode``.

The figures below were made by the following runs on commit d87b7f6.

============  =====================================================================  =====================================
name          command                                                                what it gives
============  =====================================================================  =====================================
sign-off      ``signoff run signoff/preamp.toml``                                    op and ac benches on the rc-extracted layout, five corners
schematic     ``signoff sim signoff/preamp.toml op|ac --schematic --corner C``       the same benches on ``cells/preamp.spice``
design deck   ``make first-cut``                                                     device figures and loop gain at tt, schematic (``benches/design/first_cut.sp``)
============  =====================================================================  =====================================

1 DC operating point
====================

The hand values use the kit's rppd sheet resistance at tt (260 Ohm/sq, effective width W + 6 nm) with 35 Ohm um per end, and the device numbers of the flow notes, section 6 (single 10 um fingers at mos_tt). The resistor values are given in the following table.

==========  ===============  ==========
resistor    W x L (um)       hand value
==========  ===============  ==========
R1          1 x 26           6.79 kOhm
R_aux       4 x 3.4          238 Ohm
R_aux6      1 x 20           5.24 kOhm
R_ref       1 x 9            2.40 kOhm
R_b         0.5 x 24         12.47 kOhm
R_x         0.5 x 10.5       5.53 kOhm
unit        1 x 19.08        5.00 kOhm
==========  ===============  ==========

The reference current is I6 = (VDD - VSG6)/(R_aux6 + R_ref). With VSG6 about 0.74 V (pMOS, L 0.5 um, about 10 uA/um) it is 60 uA, so PB = I6 R_ref = 0.144 V and S6 = 0.886 V. M5 copies it 22 times, so I_aux = 1.32 mA and S5 equals S6. In the replica, I7 = (VDD - VB1)/R_b and XR = I7 R_x, with VGS7 about 0.46 V (nMOS, L 0.13 um, 2.6 uA/um). This gives I7 = 41 uA, XR = 0.227 V and VB1 = 0.687 V. M1 runs at nearly the same density (2.7 uA/um), so X = VB1 - VGS1 is close to XR. IN carries no DC current, so OUT = IN = VGS0 at I0 = I_R1 + I_aux. At 8.9 uA/um and L 0.2 um the table gives VGS0 about 0.46 V, and I_R1 = (VDD - VOUT)/R1 = 109 uA.

The hand values are compared in the table below with the tt figures printed by the op bench (``v_*`` and ``idd_ma``) in the schematic run and in the sign-off run.

=============  ========  =========  ===========
figure         hand      schematic  sign-off
=============  ========  =========  ===========
IN, OUT        0.46 V    0.471 V    0.471 V
X              0.227 V   0.208 V    0.212 V
VB1            0.687 V   0.691 V    0.691 V
XR             0.227 V   0.226 V    0.224 V
PB             0.144 V   0.130 V    0.130 V
S5             0.886 V   0.916 V    0.907 V
S6             0.886 V   0.916 V    0.911 V
I6             60 uA     54.6 uA    not printed
I_aux (M5)     1.32 mA   1.195 mA   not printed
I7             41 uA     41.3 uA    not printed
I_R1 (M1)      109 uA    108 uA     not printed
I0 (M0)        1.43 mA   1.303 mA   not printed
idd_ma         1.53 mA   1.399 mA   1.334 mA
=============  ========  =========  ===========

The branch currents of the schematic column come from the design deck. The hand supply current is 9% above the schematic run because VSG6 is 0.78 V in simulation, not 0.74 V, which lowers I6 and with it I_aux. After extraction the supply current falls a further 5%. The extracted op deck of the sign-off run, run again with every net piece printed, shows about 15 mV lost in the wiring from the VDD pin to R_aux and 11 mV along S5 at tt, and both come off the drop across R_aux. The layout draws X and S5 as 1.5 um tracks, the supply lanes 2 um wide, and every current path through via arrays. With single vias and 0.3 um tracks, the first layout (sign-off run on commit d7f48e9) lost 51 mV on VDD and drew 1.19 mA.

The stack margin is the tightest figure of the design. The design deck gives VDS0 - vdsat0 = 0.049 V and VDS1 - vdsat1 = 0.127 V at tt. The crossings outside CI (fast and hot at 1.14 V among them) have not been run in the project and stand in ``signoff/pending`` as ``sylph:crossings``.

2 Small-signal figures
======================

Because X sits at only 0.21 V, the output conductance of M0 there is close to gm1. The signal current of M0 divides at X between M1 and the conductances of M0 and M5, so the effective transconductance is Gm = gm0 gm1/(gm1 + gds0 + gds5). The following table gives the hand values at tt beside the design deck's.

================================================  ==============  ================
figure                                            hand            design deck
================================================  ==============  ================
gm0 (gm/ID 13 at 1.43 mA)                         18.6 mS         17.3 mS
gds0 (gm/gds 10 at VDS 0.2 V)                     1.9 mS          1.61 mS
gm1 (gm/ID 18 at 109 uA)                          2.0 mS          2.02 mS
gds1                                              0.2 mS          0.196 mS
Gm                                                9.3 mS          9.4 mS
switch Ron of S0, S1, S2                          not estimated   42, 127, 254 Ohm
Rf at code 111 with the switches                  3.36 kOhm       3.36 kOhm
loop gain at 1 kHz, Gm (R1 || r_out)              38              45.3
loop gain at 10 MHz, Gm (R1 || r_out || Rf)       17              18.8
================================================  ==============  ================

The cascode output resistance r_out = r_o1 (1 + gm1/(gds0 + gds5)) is about 10 kOhm. At 1 kHz IN is open, and the loop gain is Gm (R1 || r_out). Above 1/(2 pi Rf C_in), about 11 MHz, C_in holds IN, Rf loads OUT, and the open-loop gain falls to Gm (R1 || r_out || Rf). The loop gain of the design deck comes from a double-injection probe between OUT and FB.

The closed-loop transimpedance at DC follows from the same model as Z0 = (Gm - 1/Rf)/((Gm + G_out)/Rf), with G_out = 1/(R1 || r_out). This gives 3.17 kOhm, against 3.176 kOhm in the schematic run and 3.215 kOhm in the sign-off run at tt (``zt_kohm``). The extracted wiring adds to Rf.

3 Bandwidth and phase margin
============================

The input capacitance is C_in = C_det + Cgg0 + the Miller part of Cgd0 + the switches, about 3.4 + 0.30 + 0.45 + 0.15 = 4.3 pF. Cgg0 is gm0/(2 pi fT) with fT about 10 GHz. The gain from IN to X is gm0/(gm1 + gds0 + gds5), about 4.7, and it multiplies the gate-drain capacitance of M0 (about 0.6 fF/um, 96 fF). The loop gain above 11 MHz is then an integrator, A/(2 pi f Rf C_in), with two more poles. The first is at OUT, from R1 || r_out || Rf (1.83 kOhm) and 0.16 pF (load, M1 drain, resistor ends), at 543 MHz. The second is at X, from 1/(gm1 + gds0 + gds5) (250 Ohm) and about 0.4 pF, at 1.6 GHz.

The integrator alone crosses unity at A/(2 pi Rf C_in) = 187 MHz, and the two poles bring the crossing to about 177 MHz. The phase margin is 90 - atan(177/543) - atan(177/1600) = 66 deg. A two-pole loop with 66 deg closes with a damping of about 0.62 and a -3 dB bandwidth of about 1.6 times the crossing, near 280 MHz. These are compared with the runs below.

=============================  =========  ============  ===========
figure (tt)                    hand       design deck   sign-off
=============================  =========  ============  ===========
loop crossing                  177 MHz    187 MHz       not measured
phase margin                   66 deg     69.4 deg      not measured
bw_mhz                         280 MHz    299 MHz       276 MHz
=============================  =========  ============  ===========

The phase margin row of the specification has no bench yet and stands in ``signoff/pending`` as ``preamp:spec:phase_margin``. No peaking shows in the schematic run at tt (the largest transimpedance is 3.181 kOhm at 32 MHz against 3.176 kOhm at 1 kHz).

4 Figures at every corner
=========================

The following table gives the op and ac figures of the sign-off run (rc extraction) at the five corners, with the schematic run beside them.

===============  ============  ============  ============  ============  ==========
corner           idd_ma        idd_ma        bw_mhz        bw_mhz        zt_kohm
                 sign-off      schematic     sign-off      schematic     sign-off
===============  ============  ============  ============  ============  ==========
tt               1.334         1.399         276.5         298.7         3.215
ss_hot_rhigh     1.166         1.217         220.2         235.3         3.546
ss_hot_rlow      1.324         1.390         241.0         257.4         2.906
ff_cold_rhigh    1.361         1.426         323.5         355.6         3.530
ff_cold_rlow     1.557         1.643         361.3         396.7         2.897
limit            at most 2.0   at most 2.0   at least 150  at least 150  none
===============  ============  ============  ============  ============  ==========

The worst bandwidth is 220 MHz at ss_hot_rhigh, 47% above the 150 MHz limit, and the largest supply current is 1.557 mA at ff_cold_rlow against 2.0 mA. The sign-off node voltages keep X between 0.207 and 0.218 V over the five corners, so the replica holds X as intended. Extraction costs 6 to 9% of the bandwidth at every corner.

5 Layout
========

The layout (``make``, 121.4 um x 55.4 um, 6723 um2) places the eight MOS devices in one row (S2, S1, S0, M0, M1, M7, M6, M5) with the resistors and capacitors in a row above, routed in two Metal4 channels with Metal3 and Metal5 drops. The sign-off run passes DRC, LVS and rc extraction. Dummies, the interleaving of the feedback units and the block guard ring are not drawn yet and stand in ``signoff/pending`` as ``sylph:layout_check``.

Three planted faults under ``tests/faults/`` guard the layout in every sign-off run, as listed below. Each patch changes ``sylph/layout.py`` in a copy of the project, and ``make layout`` draws the faulty block.

=================  ===========================================================  =============
fault              change                                                       must fail
=================  ===========================================================  =============
rf_segment_open    the vias of one feedback unit (XRFC3) to its track left out  lvs
feedback_short     a Metal5 strap from the FB track to the OUT track            lvs
poly_spacing       feedback units XRFB1 and XRFB2 drawn 0.1 um apart in poly    drc
=================  ===========================================================  =============
