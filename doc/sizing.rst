=====================================
Sizing of the 3.4 pF preamplifier
=====================================

``sylph size designs/preamp_3p4.toml`` (also ``make size``) sizes the split-current cascode preamplifier from the detector capacitance, the charge range and the current budget, predicts every figure at the five sign-off corners and the ten crossings, and writes ``build/preamp/sizing.json``. It reads the device tables of ``doc/tables.rst`` and the limits and corners of ``signoff/preamp.limits.toml``. The sizing file names every table file that was read.

The figures of sections 4 to 6 come from ``make size`` on the code of commit 40f2deb, which took 124.6 s wall for 432 candidates (2026-12-23). The operating-point check of section 7 comes from ``make check-op`` on the netlist that ``make`` built from the same sizing on commit 3dd4f17, whose sizing code gives the same design. The figures after extraction in section 7 come from ``signoff run signoff/preamp.toml`` on the build of commit 3dd4f17. The design signed off before this sizing (commit 7d7c696, nMOS switches widened 1.75 times) is given beside it in section 7 with the runs that measured it.

1 Inputs
========

The design file holds the following fields. The corners come from the specification, and the crossings are listed in the design file.

=======================  ========  ===========================================================
field                    value     meaning
=======================  ========  ===========================================================
c_det_pf                 3.4       detector capacitance
charge_min_fc            3         least charge of the range
charge_max_fc            40        greatest charge, whose amplitude the swing must cover
jitter_charge_fc         8         charge of the jitter row
load_ff                  100       load on OUT
code                     111       nominal gain code (3.33 kOhm)
current_budget_ma        2.0       at most the specification's supply_current
margins.bandwidth        0.20      bandwidth at least 1.2 x 150 MHz at every point
margins.current          0.20      supply at most 0.8 x 2.0 mA at every point
margins.saturation_mv    50        VDS - vdsat of M0, M1 and M5 at every point, after extraction
margins.swing_mv         50        swing bound above the 40 fC amplitude at every point
saturation_allowance     17, 11    mV that the model adds for M0 and M1 (extraction and mismatch)
=======================  ========  ===========================================================

The allowances are learned from ``make crossings``: the model's margin less the extracted one, plus the nominal extracted margin less the least of 40 mismatch samples, at the fast, hot, 1.14 V crossings where the margins are least. The design file names the run that gave them (``doc/extraction.rst``, section 3).

A missing, unknown or garbled field, a code outside 001 to 111, a budget above the specification, a repeated point name and a missing specification file stop the command with a message that names the field.

The ten crossings are mos_ff at 85 C and 1.14 V and mos_ss at -40 C and 1.14 V, each with both rppd extremes, mos_ff at -40 C and 1.26 V (rppd bcs), mos_ss at 85 C and 1.14 V (rppd wcs), and mos_sf and mos_fs at 27 C with both rppd extremes.

2 Procedure
===========

Each candidate fixes M0's length, gm/ID at tt and target current I_M0, I_R1 and M1's gm/ID. I_M0 sets M0's width, and I_M0 less I_R1 is the current for which M5, M6 and R_aux are sized. The current ceiling is the lesser of the design file's budget and the specification's supply_current, less the current margin (1.6 mA for the 2.0 mA budget), and it holds at every point. I_M0 runs in 0.1 mA steps from half the ceiling up to it, so a budget sets its own candidates. The other axes are L 0.13 and 0.15 um, gm/ID 9 to 14 /V in steps of 1, I_R1 at 0.10 and 0.13 of I_M0 and M1's gm/ID 18 and 22 /V, with 4 um fingers for M0 and 0.4 V across R_aux. The rest of each candidate follows the rules below.

===========  =========================================================================================
part         rule
===========  =========================================================================================
M0           W from I_M0 and the table's ID/W at the candidate's gm/ID at tt, in an even count of 4 um fingers
M1           L 0.13 um at the candidate's gm/ID at I_R1, 4 um fingers
M7           5 fingers of 4 um at 30 uA whatever M1's density, so that its area sets its mismatch
M8           one finger of M0 at M0's density at tt, diode-connected, fed by R_8 from VDD
R1           (VDD - VGS0) / I_R1 at tt
X            slope and level of the divider of XR chosen at every point (section 3)
M5, M6       L 0.5 um, 7 A/m, 4 um fingers; M5 has 20 times M6's fingers
R_aux        0.4 V over I_aux, as 4 rppd units of 1 um width in parallel; M6's degeneration R_aux6
             is 5 of the same units in series, 20 times R_aux at every resistor corner
R_ref        PB over M6's current, less NOR_REF's Ron, with PB = VDD - 0.4 V - VSG6
R_b          VB1 = X + VGS1 (with M1's body effect), over M7's current
R_t, R_x     XR = VB1 - VGS7 = k (VGS8 + R_t I7) at tt, with k = R_x/(R_t + R_x); divider current
             at most 40 uA
S0, S1, S2   an nMOS part (gate from a second inverter of the code line), a pMOS part S0P to S2P (gate
             from an inverter of the code line, bulk on VDD), or both; the widths of the two parts are
             the least-capacitance pair whose Ron is at most 2% of the segment at every corner and
             crossing, with IN at its own voltage at each point, plus 10% width
S_rst        4 um fingers, at least 4 um, and Ron x gm0 of the off state at most 1/3 at every sign-off corner
inverters    INVkP, INVkN and BUFkP, BUFkN, 2 um / 0.13 um each, for a switch with a pMOS part
decode       NOR3 of G2..G0 and its inverse, 2 um / 0.13 um each; NOR_PB (pMOS 2 um) pulls PB to VDD and
             NOR_REF (nMOS 10 um) opens R_ref at code 000, so M5 and M6 carry no current
units        rppd 1 um x 19.19 um, 5.00 kOhm at res_typ; segments of 1, 3 and 6 units
C_PB, C_B    cap_cmim 25 um x 25 um (0.94 pF)
code lines   R_Gk rppd 0.5 um x 30 um from the pin Gk to GkF, C_Gk a square cap_cmim from GkF to VSS,
             the least side in whole um that puts the corner at most 1/20 of the bandwidth at every
             point; the 1% settling of a code change must stay within 0.2 us at every point
===========  =========================================================================================

"Well below 1/gm0" (S_rst) is taken as a factor of three. The rppd values use the kit's sheet resistance of each corner (260, 234 and 286 Ohm/sq), 70 Ohm um of ends, a width growth of 12 nm and the kit's temperature coefficients.

A candidate is refused when any of the following holds at any sign-off corner: bandwidth below 180 MHz, supply above 1.6 mA, VDS - vdsat of M0 below 67 mV, of M1 below 61 mV or of M5 below 50 mV, phase margin below 50 deg, jitter at 8 fC above 40 ps, the swing bound less than 50 mV above the 40 fC amplitude, a switch Ron above 2% of its segment, or S_rst's Ron x gm0 above 1/3. At the crossings the same gates give misses instead, which are printed and written to ``sizing.json``, so that a crossing that no candidate can meet still leaves a design to mend.

The switch widths come from a linear programme in the two widths. At each point the nMOS and pMOS conductance per width at VDS 0 are read from the switch tables of ``doc/tables.rst`` with IN at its predicted voltage (an nMOS gate at VDD, a pMOS gate at VSS and its bulk at VDD), and their sum times the widths must give a Ron of at most 2% of the segment there. The cost is the capacitance that the two parts put on IN at tt. The ends of the programme are a plain nMOS and a plain pMOS switch. With the nMOS nearly off at mos_ss, -40 C, 1.14 V (IN at 0.65 V) and the pMOS weakest at the fs crossings (IN at 0.56 V), the programme takes both.

The candidates are judged in three passes. Every candidate is predicted at tt with a first switch choice made with IN at the VGS of a 13 A/m M0. Those that pass get their switches chosen again on the candidate's own operating point at every point, S_rst sized and the divider of XR chosen (section 3), and are predicted at tt, ss_hot_rhigh and ff_cold_rlow. Of those, the ten with the least saturation shortfall in 1 mV steps, then the least jitter, are predicted at every point and the level of X is balanced twice more. The candidate with the least saturation shortfall, then the fewest misses at the crossings, then the least worst-point jitter is chosen. The saturation margin comes first, because a cascode or input device out of saturation at a crossing is a design fault. The chosen candidate then takes more current in steps of 25 uA while it ranks better, and the sizing prints what keeps it from the next step: a gate, the current ceiling, or a lower rank. A budget that finds no design prints the gates that refused its candidates, with how many each refused, most first.

The phase margin is a gate at every point, a refusal at the corners and a miss at the crossings, so it is traded in the search and never after it.

3 Model
=======

The DC solution finds, at each point, the reference current of M6, R_ref and NOR_REF, then the bias of the cascode, then M5's current and M0's VGS at I_R1 + I_aux, with I_R1 = (VDD - VGS0)/R1, and X = VB1 - VGS1, iterated until X moves less than 10 uV. Each device's VGS is solved by Newton steps. The bias of the cascode is solved as a circuit: M8 at VDS = VGS8 carries R_8's current less the current of R_t, M7 (with its body effect) carries R_b's current onto XR, and XR = (I7 + VGS8/R_t)/(1/R_t + 1/R_x), iterated until XR moves less than 10 uV.

VGS0 moves from 0.47 V (mos_ff, 85 C, 1.14 V) to 0.64 V (mos_ss, -40 C, 1.14 V), and a fixed X passes the margin from M0 to M1 and back. With M8 a finger of M0, X follows VGS8 with the slope k, less the R_t I7 term, which falls where VGS7 rises. With rho = R_t/R_b, XR = k (VGS8 + rho (VDD - VGS7))/(1 + k rho) at each point, and rho follows from k and the tt level of X. The sizing searches k from 0.20 to 0.50 in steps of 0.02 and, for each, the tt level of X in 1 mV steps, holding each point's vdsat and its offset of X from XR, and takes the pair that makes the least surplus over every point (margin less its required value) greatest, within the divider's 40 uA. Two more rounds move the level by half the difference of the two devices' surplus on the full predictions. tests/test_check_op.py holds the model's VDS - vdsat of M0 and M1 within 3 mV of ngspice on the built netlist at tt and at the fast, hot, 1.14 V crossings.

A device whose source sits above its bulk (M1 and M7 above VSS, M5 and M6 below their wells at VDD) is looked up as a VSB 0 device at the VGS that carries the same current. The shift comes from the body-effect tables of ``doc/tables.rst``. The junction capacitances stay those of VSB 0, which puts them 7 to 24% high (design review, finding 16). The switches carry no DC current, so their Ron is 1/gds at VDS 0, read from the switch tables at the switch's own source, gate and bulk voltages, where ID/VDS at 25 mV read 1.15 to 1.63 times too high (design review, section 6). The tables are swept at four fingers, and the kit's outer fringe capacitance is carried once per device, so the overlaps and fT are taken at each device's own finger count. Before that correction M1's fT was predicted 7.3 to 9.8% low at every point.

The small-signal model has the nodes IN, X and OUT. C_det, Cgs0, the switch capacitances and half of each feedback segment's self-capacitance are at IN, and Cgd0 bridges IN and X. X carries Cjd0, Cgs1, Cjs1, Cjd5 and Cgd5, and M5's output conductance divided by (1 + gm5 R_aux). OUT carries the 100 fF load, Cgd1 and Cjd1 (M1's gate is decoupled), half of R1's self-capacitance, the off switch's drain side and the other half of the segments' capacitance. From it follow the transimpedance and its -3 dB point, the loop gain as the return ratio of gm0 with its phase margin, the output noise of every source from 1 kHz to 10 GHz, and the 8 fC pulse of the detector model through the FFT, from which the 40% slope, the 10% to 90% rise and the jitter are read. The noise sources are the drain noise of M0, M1 and M5 (M5's divided by (1 + gm5 R_aux)^2), R_aux, R1, the feedback resistance, and the bias nodes PB and VB1 with their decoupling capacitors.

The discriminator fires 3.0 mV above the baseline, well below 40% of the 8 fC pulse, where the slope is lower (sylph-sizer architecture, section 10.1). The sizing therefore also reads the slope of the pulse at 3.0 mV and writes it with the jitter there (``slope_threshold_mv_per_ns``, ``jitter_threshold_ps``) and the threshold's share of the amplitude (``threshold_fraction``) beside the 40% figures. No gate uses them. The threshold is the constant ``THRESHOLD_V`` of ``sylph.model`` and not a field of the design file, because it belongs to the discriminator's specification and would not change with a design file for another detector capacitance, and because the jitter bench, which prints the same figure, cannot read the design file. The bench's 3.0 mV is held to the constant by a test. A pulse whose peak is not above the threshold stops the prediction with an error.

The swing bound is (VDD - VGS0 - R1 (I_min + C_L dV/dt_max)) Rf/(R1 + Rf), with I_min one tenth of I_R1 and the greatest slope of the 40 fC pulse.

The model leaves out gmb, the induced gate noise, flicker noise and the wiring of the layout. The wiring costs M0 about 5 mV of margin and M1 about 1.5 mV at the fast, hot, 1.14 V crossings, and the allowances hold it.

4 Chosen design
===============

The chosen candidate is L 0.13 um, gm/ID 11 /V at tt, a target I_M0 of 1.175 mA, I_R1 117.5 uA and M1 at gm/ID 22 /V, with the divider slope k 0.38 and X 0.292 V at tt. Of 432 candidates 67 passed the first two passes, and all ten finalists met every gate at the sign-off corners. The candidate of 1.200 mA passes the gates and ranks lower, because its supply current at mos_ff, -40 C, 1.26 V (1.617 mA) is one more miss at the crossings. The segment switches are transmission gates. The DC solution of section 3 puts 1077 uA through M0 and 959 uA through M5 at tt. The devices are given below. The inverters and decode devices are 2 um / 0.13 um, one finger each, and NOR_REF is 10 um / 0.13 um in 5 fingers.

======  ======  ========  =======  ========
device  L (um)  wf (um)   fingers  W (um)
======  ======  ========  =======  ========
M0      0.13    4         16       64
M1      0.13    4         24       96
M5      0.5     4         40       160
M6      0.5     4         2        8
M7      0.13    4         5        20
M8      0.13    4         1        4
S0      0.13    4         7        28
S0P     0.13    4         75       300
S1      0.13    4         3        12
S1P     0.13    4         25       100
S2      0.13    4         2        8
S2P     0.13    4         13       52
S_rst   0.13    4         6        24
======  ======  ========  =======  ========

The resistors and capacitors are listed in the following table, with their values at res_typ, cap_typ and 27 C, from ``make size`` on commit ad98520 (2026-12-23, 115 s). M8 carries 69 uA at tt and M7 30 uA.

=============  =====================  ==========
part           W x L (um)             value
=============  =====================  ==========
R1             1 x 19.91              5.19 kOhm
R_aux          4 in parallel of       379 Ohm
               1 x 5.62
R_aux6         5 in series of         7.57 kOhm
               1 x 5.62
R_ref          1 x 10.6               2.79 kOhm
R_b            0.5 x 29.69            15.2 kOhm
R_x            0.5 x 8.11             4.26 kOhm
R_t            0.5 x 13.41            6.95 kOhm
R_8            0.5 x 11.16            5.81 kOhm
unit           1 x 19.19              5.00 kOhm
R_G0 to R_G2   0.5 x 30               15.4 kOhm
C_PB, C_B      25 x 25                0.94 pF
C_G0 to C_G2   26 x 26                1.02 pF
=============  =====================  ==========

The R_aux units are drawn as one row (``doc/layout.rst``, section 6), so their end resistance moves R_aux and R_aux6 alike, and the ratio of 20 holds at every resistor corner (379 and 7.57 kOhm at res_typ, 342 Ohm and 6.85 kOhm at res_bcs, 415 Ohm and 8.29 kOhm at res_wcs). Before, R_aux was one resistor of 4 by 5.57 um and R_aux6 one of 1 by 29.17 um, and by the resistor model of section 2 their ratio moved with the end resistance (19.99, 19.91 and 20.05 at res_typ, res_bcs and res_wcs).

The low-pass of each code line has its corner between 8.3 MHz (ss_hot_rhigh) and 12.6 MHz (ff_cold_rlow), 3.4 to 5.0% of the predicted bandwidth at each point, and a code change settles to 1% within 58 to 88 ns. The capacitor is the least square side that keeps the corner below a twentieth of the bandwidth at the worst point (ss_hot_lowv, 5.0%). ``tests/test_schematic.py`` runs ngspice on the generated filter at tt and ff_cold_rlow and holds its corner and settling time against these predictions.

5 Predictions
=============

The predictions at every point are listed below. T0 is the loop gain at 1 kHz, the margins are VDS - vdsat, and share is the greatest switch Ron against its segment.

===================  =====  =====  ====  ====  ======  =====  =====  ======  =====  =====  =====
point                mA     MHz    T0    PM    mV rms  ps     ps     share   M0 mV  M1 mV  M5 mV
                                                       40%    3 mV   %
===================  =====  =====  ====  ====  ======  =====  =====  ======  =====  =====  =====
tt                   1.264  253.5  35.0  70.8  0.518   20.65  31.64  1.14    107.7  163.1  299
ss_hot_rhigh         1.107  214.4  32.8  71.8  0.550   23.55  34.97  1.39    106.5  168.6  293
ss_hot_rlow          1.291  238.9  30.6  72.9  0.537   23.94  34.23  1.53    104.1  177.8  290
ff_cold_rhigh        1.250  280.5  42.3  67.3  0.496   17.18  28.72  0.87    115.6  162.8  306
ff_cold_rlow         1.466  314.6  39.5  68.6  0.481   17.52  27.87  0.97    112.2  171.0  303
ff_hot_lowv_rhigh    1.174  200.0  29.9  73.6  0.527   23.59  34.14  0.77    74.6   66.6   233
ff_hot_lowv_rlow     1.370  224.1  28.2  74.6  0.516   23.94  33.46  0.88    72.5   75.8   230
ss_cold_lowv_rhigh   0.988  261.9  40.8  67.8  0.487   18.07  29.18  1.79    129.6  269.8  348
ss_cold_lowv_rlow    1.154  290.9  37.6  69.3  0.471   18.40  28.29  1.80    125.9  277.8  346
ff_cold_highv        1.588  333.1  41.6  67.7  0.494   17.17  27.90  0.86    119.7  165.6  313
ss_hot_lowv          1.012  199.8  30.9  72.7  0.533   24.28  34.95  1.56    98.3   173.2  282
sf_rhigh             1.196  247.5  37.7  69.5  0.531   20.39  32.19  0.72    114.2  191.1  283
sf_rlow              1.398  276.9  35.1  70.8  0.517   20.77  31.44  0.80    111.2  200.1  280
fs_rhigh             1.153  241.5  35.6  70.2  0.525   20.35  31.95  1.52    106.0  129.8  317
fs_rlow              1.348  270.2  33.4  71.4  0.512   20.72  31.28  1.76    103.5  138.2  314
===================  =====  =====  ====  ====  ======  =====  =====  ======  =====  =====  =====

At the sign-off corners the worst predictions are 1.466 mA (ff_cold_rlow), 214.4 MHz (ss_hot_rhigh), 67.3 deg (ff_cold_rhigh), 23.94 ps at 40% and 34.97 ps at 3.0 mV (ss_hot_rlow and ss_hot_rhigh), 104.1 mV on M0 (ss_hot_rlow) and 162.8 mV on M1 (ff_cold_rhigh). Over the crossings M0 keeps 72.5 mV (ff_hot_lowv_rlow) and M1 66.6 mV (ff_hot_lowv_rhigh), against the 67 and 61 mV that the allowances ask for, the bandwidth keeps 199.8 MHz (ss_hot_lowv), the supply current stays at or below 1.588 mA (ff_cold_highv), and the switch Ron stays within 1.80% of its segment. The model puts 858 to 967 fF besides C_det on IN, of which the switches hold most. At tt, M0 gives 65% of the output noise power, the feedback resistance 9%, R_aux 9%, M5 6%, M1 5%, R1 3% and the bias nodes 4%. The jitter stretch row (20 ps) is predicted to be missed at tt and at the hot corners and crossings, by up to 4.3 ps.

6 Misses at the crossings
=========================

The sized design misses two kinds of gate at the crossings, listed in ``signoff/pending`` as ``sylph:miss:sizing_crossings``. S_rst, an nMOS with its source on IN, is nearly off at mos_ss, -40 C, 1.14 V, where its Ron x gm0 of the off state is 1.50 and 1.95 at rppd wcs and bcs against 1/3. It closes only at code 000, and a parked channel there still passes hits to OUT (``doc/extraction.rst``, section 4). The swing bound at the same point with rppd wcs is 46.6 mV above the 40 fC amplitude (``make size`` on commit ad98520), against the 50 mV margin of the design file. The segment switches no longer miss (design review, findings 18 and 41).

7 Against the built netlist
===========================

``make check-op`` runs an operating point and .ac of the netlist that xschem wrote from the generated schematic at every point of ``sizing.json``, the five sign-off corners and the ten crossings, and compares gm, ID and fT of M0, M1 and M5 (bound 10%) and the bandwidth (bound 20%). A comparison over its bound stays in as a listed miss, a row ``sylph:miss:check_op`` that names the figure, the point and the error; none is listed now. All 150 comparisons pass. The comparison at tt and the greatest errors are listed below.

===================  =========  ===========  ==========  ========
point                figure     predicted    ngspice     error
===================  =========  ===========  ==========  ========
tt                   M0 ID      1077 uA      1078 uA     -0.1%
tt                   M0 gm      11.98 mS     11.99 mS    -0.1%
tt                   M0 fT      23.63 GHz    23.64 GHz   -0.1%
tt                   M1 gm      2.610 mS     2.626 mS    -0.6%
tt                   M1 fT      4.267 GHz    4.318 GHz   -1.2%
tt                   M5 gm      6.622 mS     6.480 mS    +2.2%
tt                   bandwidth  253.5 MHz    237.9 MHz   +6.6%
ff_hot_lowv_rhigh    M1 fT      3.561 GHz    3.625 GHz   -1.8%
ff_cold_rlow         bandwidth  314.6 MHz    289.9 MHz   +8.5%
===================  =========  ===========  ==========  ========

At the slow, cold, 1.14 V crossings the predicted bandwidth was 185.0 MHz against 249.5 MHz from .ac at rppd bcs (-25.9%) and -19.8% at rppd wcs on the design of commit 7d7c696, because the nMOS switches' Ron was read as ID/VDS at 25 mV in weak inversion and that point was never run. With the switch tables and the transmission gates it is 290.9 against 277.6 MHz (+4.8%) and 261.9 against 250.5 MHz (+4.6%).

The figures after extraction and at the crossings are in ``doc/extraction.rst``. The table below gives the design signed off before this sizing and this design side by side, each measured by ``signoff run`` after extraction. The jitter at 3.0 mV above the baseline is the figure of the jitter bench's stretch row ``jitter_8fc_threshold``, from ``signoff sim signoff/preamp.toml jitter`` on each extracted layout (on the build of 3dd4f17 with the bench of 6f04791 for this design, and on 7d7c696 with the same bench for the one before). The figures of the design before come from the CI run of 419b95c, whose design is that of 7d7c696 (``doc/extraction.rst``), and its code coupling and VDD-to-OUT peak at tt from the extracted runs of ``doc/extraction.rst`` and the plan.

=========================  ==============================  ==============================
figure                     this design (3dd4f17)           before (7d7c696)
=========================  ==============================  ==============================
M0                         16 x 4 um, gm/ID 11, 1.175 mA   18 x 4 um, gm/ID 11, 1.2 mA
segment switches           transmission gates, 7 + 75,     nMOS, 72, 24 and 12 fingers
                           3 + 25 and 2 + 13 fingers
supply current             1.390 mA at ff_cold_rlow        1.420 mA at ff_cold_rlow
bandwidth                  182.83 MHz at ss_hot_rhigh      180.84 MHz at ss_hot_rhigh
phase margin               63.40 deg at ff_cold_rhigh      64.84 deg at ff_cold_rhigh
jitter at 40%, 8 fC        25.72 ps at ss_hot_rhigh        25.02 ps at ss_hot_rhigh
jitter at 3.0 mV, 8 fC     33.18 ps at ss_hot_rhigh        32.19 ps at ss_hot_rhigh
jitter at 40% and 3.0 mV   22.29 and 29.75 ps at tt        21.79 and 28.91 ps at tt
linearity 3 to 25 fC       1.32% at ss_hot_rhigh           1.21% at ss_hot_rhigh
baseline sigma             1.504 mV (tt, 40 samples)       1.155 mV
code coupling (G0)         0.030 fC/mV at most             0.63 fC/mV at tt
VDD to OUT peak            0.321 V/V at most               0.55 V/V at tt
layout area                22350 um2                       16122 um2
=========================  ==============================  ==============================

The transmission gates put more capacitance on IN than the widened nMOS switches, so the jitter at 40% is 0.7 ps higher at ss_hot_rhigh, and M0, 8 fingers of 4 um smaller, gives a larger baseline sigma, still within the 5 mV row. The code lines no longer drive a switch gate, so the coupling from G0 into OUT falls more than twentyfold.

8 Equations
===========

``sylph.equations`` holds the Miller capacitor and output-device bound of the FAST3 front-end paper (section II, Eq. 1 and Eq. 2) and the TOFFEE jitter budget. Eq. 1 is C_M = gm20/f_p, with f_p read as an angular frequency. Eq. 2 as printed, C_M GBW K_pm/(4 beta I_d), has the unit of a resistance, so the tool uses the consistent reading: the output device needs gm = K_pm 2 pi GBW C_M, and with the square law W/L is at least gm^2/(4 beta I_d), beta = mu Cox/2. The jitter budget is sigma_t^2 = (N/(dV/dt))^2 + (bin/sqrt 12)^2 + sigma_walk^2.

``tests/test_equations.py`` passes quantities with units (ampere, volt, second and metre) through each function of ``sylph.equations`` and checks the unit of each result, scales each input and checks the power by which the result scales, and holds each bound against the circuit it stands for (the 3 dB point of a gm and C node, the phase margin of a two-pole loop, a square-law device). It also checks the paper's case (C_M 100 fF, GBW 1 GHz, K_pm 2 gives gm 1.257 mS and, at 1 mA with beta 155 uA/V^2 from the tt table at L 1 um and VGS 0.7 V, W/L 2.55), and, by ngspice, that a diode-connected device of the bound's W/L at L 1 um and 200 uA reaches the required gm (1.284 mS against 1.257 mS). The jitter budget is held against a hand calculation.

9 Tests and planted faults
==========================

``tests/test_size.py`` holds a case just past and just inside each gate, the worst-point pick with unequal values in both orders, the split between refusals at the corners and misses at the crossings, garbled, missing, negative and unknown fields of the design file and its allowances, and the choice of the divider of XR: the same choice in either order of the points, a steeper slope than the least where tracking pays, no divider that cannot be built, a shortfall returned as a negative surplus, and no choice without tt. It also holds the switch choice (a plain nMOS where the pMOS is weak everywhere, a plain pMOS in the other case, both where each is weak at its own point, the same widths in either order of the points, the kind with less capacitance in both orders, a width just inside and just past the 400-finger limit, and no choice without tt), the candidate currents of budgets of 1.0, 1.5 and 2.0 mA, the pick among finalists in both orders, what stops more current, the count of the gates that refused every candidate in both orders, and a 0.5 mA budget, which must stop and name the bandwidth gate. ``tests/test_sizing_run.py`` also sizes a 1.8 mA budget, which must find a design with less current than the 2.0 mA one and name what stops more current, and a 1.5 mA budget, which must stop and name the bandwidth gate first. ``tests/test_switches.py`` holds the switch tables against direct ngspice operating points, and the capacitance that the model puts on IN for a transmission gate of 7 + 84 fingers within 10% of an ngspice .ac run at tt (609.6 against 604.7 fF when written). ``tests/test_device_ft.py`` holds the fT of M0-, M1- and M5-like devices within 5% of direct ngspice operating points at equal current. ``tests/test_sizing_run.py`` sizes the default design and holds every prediction against gates written out in the test from ``signoff/preamp.limits.toml`` and ``designs/preamp_3p4.toml`` (a test holds those numbers against the two files), not through the sizing's own judge. Every gate must hold at each sign-off corner. At the crossings the test derives the misses itself, they must equal the sizing's, and they stay in as the listed miss ``sylph:miss:sizing_crossings``. The written ``sizing.json`` is evaluated again with the model at its own points and must give the same figures. ``tests/test_check_op.py`` holds a case just past each bound of the operating-point check in both senses, listed, unlisted and stale misses, garbled and missing sizing and pending files, a crossing without a prediction, runs the check on the built netlist at every point, and holds the predicted VDS - vdsat of M0 and M1 within 3 mV of ngspice at tt and at mos_ff, 85 C, 1.14 V, rppd wcs. ``tests/test_schematic.py`` holds the generated schematic against the committed one and the xschem netlist against the sized devices.

The planted fault ``least_for_greatest`` makes the worst-point pick return the least value where the greatest is asked for, and ``make test-size`` fails on it. The planted fault ``input_w_halved`` builds M0 with half its finger width while ``sizing.json`` keeps its predictions. Its three ``[[fault]]`` entries expect ``make check-op``, the bandwidth row and the jitter row to fail. In the faults check of ``signoff run`` on the build of commit 3dd4f17, ``make check-op`` on the patched copy had 75 of its 150 comparisons over their bound (the predicted gm of M0 up to 36.0% above ngspice's), and after extraction the bandwidth fell to 144.07 MHz at ss_hot_rhigh, below the 150 MHz row. The jitter rose to 30.82 ps at ss_hot_rhigh (21.90 to 30.82 ps over the five corners), inside the 40 ps row, so the jitter entry stands in ``signoff/pending`` (``preamp:faults:input_w_halved_jitter``). The planted fault ``aux_resistor`` draws R_aux at half its length. In the same faults check ``make check-op`` on the patched copy had 90 comparisons over their bound (the predicted ID of M5 up to 38.4% below ngspice's). Its second entry, ``aux_resistor_supply``, expects the supply_current row to fail. After extraction the supply current rose to 1.944 mA at ff_cold_rlow, inside the 2.0 mA row, so that entry stands in ``signoff/pending`` as ``preamp:faults:aux_resistor_supply``.
