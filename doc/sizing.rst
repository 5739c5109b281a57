=====================================
Sizing of the 3.4 pF preamplifier
=====================================

``sylph size designs/preamp_3p4.toml`` (also ``make size``) sizes the split-current cascode preamplifier from the detector capacitance, the charge range and the current budget, predicts every figure at the five sign-off corners and the ten crossings, and writes ``build/preamp/sizing.json``. It reads the device tables of ``doc/tables.rst`` and the limits and corners of ``signoff/preamp.limits.toml``. The sizing file names every table file that was read.

The figures of sections 4 to 6 come from ``make size`` on the code of commit 419b95c, which took 48.9 s wall for 96 candidates (``make`` in a clone of that commit, 2026-12-23). The operating-point check of section 7 comes from ``make check-op`` in the CI run, which is ``.ci/run`` on a clean clone of commit 419b95c on 2026-12-23, and whose sizing took 49.0 s and printed the same design and predictions. On commit d651630, whose divider search built every pair that raised the best so far, ``make size`` took 86 to 108 s and chose the same design. The comparison with the first cut in section 7 names its own runs.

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

Each candidate fixes M0's length, gm/ID at tt and target current I_M0, I_R1 and M1's gm/ID. I_M0 sets M0's width, and I_M0 less I_R1 is the current for which M5, M6 and R_aux are sized. The grid is L 0.13 and 0.15 um, gm/ID 10, 10.5, 11 and 12 /V, I_M0 1.1, 1.2 and 1.3 mA, I_R1 130 and 160 uA and M1's gm/ID 18 and 22 /V, with 4 um fingers for M0 and 0.4 V across R_aux. The rest of each candidate follows the rules below.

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
R_aux        0.4 V over I_aux; M6's degeneration is 20 times R_aux
R_ref        PB over M6's current, less NOR_REF's Ron, with PB = VDD - 0.4 V - VSG6
R_b          VB1 = X + VGS1 (with M1's body effect), over M7's current
R_t, R_x     XR = VB1 - VGS7 = k (VGS8 + R_t I7) at tt, with k = R_x/(R_t + R_x); divider current
             at most 40 uA
S0, S1, S2   Ron at most 2% of the segment at the sign-off corner where it is greatest, with the switch's
             source on IN, plus 10% width; then widened by 1.25 to 3 times, the least factor that keeps
             the predicted bandwidth at 180 MHz at every point, where that costs no gate at a corner
S_rst        4 um fingers, at least 4 um, and Ron x gm0 of the off state at most 1/3 at every sign-off corner
decode       NOR3 of G2..G0 and its inverse, 2 um / 0.13 um each; NOR_PB (pMOS 2 um) pulls PB to VDD and
             NOR_REF (nMOS 10 um) opens R_ref at code 000, so M5 and M6 carry no current
units        rppd 1 um x 19.19 um, 5.00 kOhm at res_typ; segments of 1, 3 and 6 units
C_PB, C_B    cap_cmim 25 um x 25 um (0.94 pF)
===========  =========================================================================================

"Well below 1/gm0" (S_rst) is taken as a factor of three. The rppd values use the kit's sheet resistance of each corner (260, 234 and 286 Ohm/sq), 70 Ohm um of ends, a width growth of 12 nm and the kit's temperature coefficients.

A candidate is refused when any of the following holds at any sign-off corner: bandwidth below 180 MHz, supply above 1.6 mA, VDS - vdsat of M0 below 67 mV, of M1 below 61 mV or of M5 below 50 mV, phase margin below 50 deg, jitter at 8 fC above 40 ps, the swing bound less than 50 mV above the 40 fC amplitude, a switch Ron above 2% of its segment, or S_rst's Ron x gm0 above 1/3. At the crossings the same gates give misses instead, which are printed and written to ``sizing.json``, so that a crossing that no candidate can meet still leaves a design to mend.

The candidates are judged in three passes. Every candidate is predicted at tt. Those that pass get their switches and S_rst sized and the divider of XR chosen on an operating point at every point (section 3), and are predicted at tt, ss_hot_rhigh and ff_cold_rlow. Of those, the ten with the least saturation shortfall in 1 mV steps, then the fewest crossings where the switches lose their Ron, then the least jitter, are predicted at every point and the level of X is balanced twice more. The candidate with the least saturation shortfall, then the fewest misses, then the least worst-point jitter is chosen. The saturation margin comes first, because a cascode or input device out of saturation at a crossing is a design fault, while the switch misses at the slow, cold crossing are shared by every candidate. Each finalist's switches are then widened where a point falls below 180 MHz (the rule above); a widening that costs a gate at a sign-off corner is not taken.

3 Model
=======

The DC solution finds, at each point, the reference current of M6, R_ref and NOR_REF, then the bias of the cascode, then M5's current and M0's VGS at I_R1 + I_aux, with I_R1 = (VDD - VGS0)/R1, and X = VB1 - VGS1, iterated until X moves less than 10 uV. Each device's VGS is solved by Newton steps. The bias of the cascode is solved as a circuit: M8 at VDS = VGS8 carries R_8's current less the current of R_t, M7 (with its body effect) carries R_b's current onto XR, and XR = (I7 + VGS8/R_t)/(1/R_t + 1/R_x), iterated until XR moves less than 10 uV.

VGS0 moves from 0.47 V (mos_ff, 85 C, 1.14 V) to 0.64 V (mos_ss, -40 C, 1.14 V), and a fixed X passes the margin from M0 to M1 and back. With M8 a finger of M0, X follows VGS8 with the slope k, less the R_t I7 term, which falls where VGS7 rises. With rho = R_t/R_b, XR = k (VGS8 + rho (VDD - VGS7))/(1 + k rho) at each point, and rho follows from k and the tt level of X. The sizing searches k from 0.20 to 0.50 in steps of 0.02 and, for each, the tt level of X in 1 mV steps, holding each point's vdsat and its offset of X from XR, and takes the pair that makes the least surplus over every point (margin less its required value) greatest, within the divider's 40 uA. Two more rounds move the level by half the difference of the two devices' surplus on the full predictions. The model's VDS - vdsat of M0 and M1 lie within 0.4 mV of ngspice on the built netlist at tt and at the fast, hot, 1.14 V crossings (tests/test_check_op.py holds them within 3 mV).

A device whose source sits above its bulk (M1 and M7 above VSS, M5 and M6 below their wells at VDD, the switches with their source on IN) is looked up as a VSB 0 device at the VGS that carries the same current. The shift comes from the body-effect tables of ``doc/tables.rst``. The junction capacitances stay those of VSB 0, which puts them 7 to 24% high (design review, finding 16).

The small-signal model has the nodes IN, X and OUT. C_det, Cgs0, the switch capacitances and half of each feedback segment's self-capacitance are at IN, and Cgd0 bridges IN and X. X carries Cjd0, Cgs1, Cjs1, Cjd5 and Cgd5, and M5's output conductance divided by (1 + gm5 R_aux). OUT carries the 100 fF load, Cgd1 and Cjd1 (M1's gate is decoupled), half of R1's self-capacitance, the off switch's drain side and the other half of the segments' capacitance. From it follow the transimpedance and its -3 dB point, the loop gain as the return ratio of gm0 with its phase margin, the output noise of every source from 1 kHz to 10 GHz, and the 8 fC pulse of the detector model through the FFT, from which the 40% slope, the 10% to 90% rise and the jitter are read. The noise sources are the drain noise of M0, M1 and M5 (M5's divided by (1 + gm5 R_aux)^2), R_aux, R1, the feedback resistance, and the bias nodes PB and VB1 with their decoupling capacitors.

The discriminator fires 3.0 mV above the baseline, well below 40% of the 8 fC pulse, where the slope is lower (sylph-sizer architecture, section 10.1). The sizing therefore also reads the slope of the pulse at 3.0 mV and writes it with the jitter there (``slope_threshold_mv_per_ns``, ``jitter_threshold_ps``) and the threshold's share of the amplitude (``threshold_fraction``) beside the 40% figures. No gate uses them. The threshold is the constant ``THRESHOLD_V`` of ``sylph.model`` and not a field of the design file, because it belongs to the discriminator's specification and would not change with a design file for another detector capacitance, and because the jitter bench, which prints the same figure, cannot read the design file. The bench's 3.0 mV is held to the constant by a test. A pulse whose peak is not above the threshold stops the prediction with an error.

The swing bound is (VDD - VGS0 - R1 (I_min + C_L dV/dt_max)) Rf/(R1 + Rf), with I_min one tenth of I_R1 and the greatest slope of the 40 fC pulse.

The model leaves out gmb, the induced gate noise, flicker noise and the wiring of the layout. The wiring costs M0 about 5 mV of margin and M1 about 1.5 mV at the fast, hot, 1.14 V crossings, and the allowances hold it.

4 Chosen design
===============

The chosen candidate is L 0.13 um, gm/ID 11 /V at tt, a target I_M0 of 1.2 mA, I_R1 130 uA and M1 at gm/ID 22 /V, with the divider slope k 0.36 and X 0.286 V at tt, and its switches widened 1.75 times. The DC solution of section 3 puts 1103 uA through M0 and 970 uA through M5 at tt (section 7). All ten finalists met every gate at the sign-off corners. M0 at gm/ID 11 has about 14 mV more headroom (VGS0 - vdsat0) at mos_ff, 85 C than at gm/ID 12, and M1 at gm/ID 22 about 8 mV less vdsat than at gm/ID 18. The devices are given below. The decode devices are 2 um / 0.13 um, one finger each, and NOR_REF is 10 um / 0.13 um in 5 fingers.

======  ======  ========  =======  ========
device  L (um)  wf (um)   fingers  W (um)
======  ======  ========  =======  ========
M0      0.13    4         18       72
M1      0.13    4         27       108
M5      0.5     4         40       160
M6      0.5     4         2        8
M7      0.13    4         5        20
M8      0.13    4         1        4
S0      0.13    4         72       288
S1      0.13    4         24       96
S2      0.13    4         12       48
S_rst   0.13    4         7        28
======  ======  ========  =======  ========

The resistors are listed in the following table, with their values at res_typ and 27 C. M8 carries 69 uA at tt, M7 30 uA and the divider 36 uA.

========  ============  ==========
resistor  W x L (um)    value
========  ============  ==========
R1        1 x 17.97     4.69 kOhm
R_aux     4 x 5.5       374 Ohm
R_aux6    1 x 28.83     7.48 kOhm
R_ref     1 x 10.34     2.73 kOhm
R_b       0.5 x 30.19   15.5 kOhm
R_x       0.5 x 8.28    4.35 kOhm
R_t       0.5 x 14.94   7.73 kOhm
R_8       0.5 x 11.5    5.98 kOhm
unit      1 x 19.19     5.00 kOhm
========  ============  ==========

5 Predictions
=============

The predictions at every point are listed below. T0 is the loop gain at 1 kHz, and the margins are VDS - vdsat.

===================  =====  =====  ====  ====  ======  =====  ======  =====  =====  =====
point                mA     MHz    T0    PM    mV rms  ps     mV 8fC  M0 mV  M1 mV  M5 mV
===================  =====  =====  ====  ====  ======  =====  ======  =====  =====  =====
tt                   1.288  258.6  34.0  70.0  0.501   20.08  17.62   104.3  162.5  305
ss_hot_rhigh         1.128  219.7  31.9  71.0  0.532   22.88  17.20   102.7  168.1  299
ss_hot_rlow          1.315  246.8  29.8  72.1  0.519   23.10  15.73   100.3  177.1  297
ff_cold_rhigh        1.274  282.9  41.2  66.6  0.480   16.82  20.30   112.8  162.3  312
ff_cold_rlow         1.493  319.5  38.5  67.8  0.466   17.07  18.42   109.5  170.3  309
ff_hot_lowv_rhigh    1.196  202.0  29.2  73.1  0.510   23.15  16.27   72.1   64.5   238
ff_hot_lowv_rlow     1.396  228.1  27.5  74.0  0.500   23.37  14.91   70.0   73.6   235
ss_cold_lowv_rhigh   1.006  207.4  39.6  67.4  0.539   15.86  27.02   125.3  271.1  355
ss_cold_lowv_rlow    1.175  185.0  36.6  70.8  0.560   15.12  29.25   121.8  278.9  353
ff_cold_highv        1.618  336.2  40.5  66.9  0.478   16.75  19.09   117.2  164.6  319
ss_hot_lowv          1.031  207.1  30.1  71.8  0.517   23.34  16.57   94.3   172.9  289
sf_rhigh             1.218  255.3  36.7  68.4  0.515   19.57  19.04   110.5  190.9  289
sf_rlow              1.424  287.7  34.2  69.6  0.502   19.78  17.37   107.7  199.6  287
fs_rhigh             1.175  240.2  34.7  69.8  0.507   20.27  18.16   102.8  129.0  323
fs_rlow              1.373  271.1  32.5  70.9  0.494   20.50  16.57   100.4  137.2  320
===================  =====  =====  ====  ====  ======  =====  ======  =====  =====  =====

At the sign-off corners the worst predictions are 1.493 mA (ff_cold_rlow), 219.7 MHz (ss_hot_rhigh), 66.6 deg (ff_cold_rhigh), 23.10 ps (ss_hot_rlow), 100.3 mV on M0 (ss_hot_rlow) and 162.3 mV on M1 (ff_cold_rhigh). Over the crossings M0 keeps 70.0 mV (ff_hot_lowv_rlow) and M1 64.5 mV (ff_hot_lowv_rhigh), against the 67 and 61 mV that the allowances ask for, the bandwidth keeps 185.0 MHz (ss_cold_lowv_rlow), and the swing bound keeps at least 62.5 mV above the 40 fC amplitude (ss_cold_lowv_rhigh). At tt, M0 gives 65% of the output noise power, the feedback resistance 9%, R_aux 9%, M5 5%, M1 5%, R1 3% and the bias nodes 4%. The wider switches add 1.3 ps of predicted jitter at tt. The jitter stretch row (20 ps) is predicted to be missed at tt and at the hot corners and crossings, by up to 3.4 ps.

6 Misses at the crossings
=========================

The sized design misses three kinds of gate at the crossings, listed in ``signoff/pending`` as ``sylph:miss:sizing_crossings``. At mos_ss, -40 C and 1.14 V, IN sits at 0.63 to 0.65 V and the nMOS switches, with their gate at 1.14 V and their source on IN, are in weak inversion: even 1.75 times wider, their Ron is 72% and 142% of their segments at rppd wcs and bcs, where the plan asks for 2%, though the bandwidth keeps 207.4 and 185.0 MHz. S_rst misses its rule there too (Ron x gm0 1.9 and 2.6), and keeps 0.35 at mos_ss 85 C 1.14 V. No width mends the switch share (design review, finding 18). The supply current at mos_ff, -40 C, 1.26 V is 1.618 mA, above the sizing's 1.6 mA and below the 2.0 mA row.

7 Against the built netlist
===========================

``make check-op`` runs an operating point and .ac of the netlist that xschem wrote from the generated schematic, at every sign-off corner, and compares gm, ID and fT of M0, M1 and M5 with ``sizing.json`` (bound 10%) and the bandwidth (bound 20%). No comparison misses. The comparison at tt and the greatest errors are listed below. M1's fT, which the tables read at gm/ID 22 in weak inversion, comes within 0.3% of its bound at ss_hot_rhigh.

==============  =========  ===========  ==========  ========
point           figure     predicted    ngspice     error
==============  =========  ===========  ==========  ========
tt              M0 ID      1103 uA      1104 uA     -0.1%
tt              M0 gm      12.66 mS     12.67 mS    -0.1%
tt              M0 fT      21.05 GHz    22.38 GHz   -5.9%
tt              M1 gm      2.926 mS     2.943 mS    -0.6%
tt              M1 fT      3.929 GHz    4.311 GHz   -8.8%
tt              M5 ID      970.4 uA     971.4 uA    -0.1%
tt              M5 gm      6.668 mS     6.524 mS    +2.2%
tt              bandwidth  258.6 MHz    245.1 MHz   +5.5%
ss_hot_rhigh    M1 fT      3.532 GHz    3.913 GHz   -9.7%
ff_cold_rlow    M5 gm      8.26 mS      7.998 mS    +3.3%
ff_cold_rhigh   bandwidth  282.9 MHz    263.5 MHz   +7.4%
==============  =========  ===========  ==========  ========

The figures after extraction and at the crossings are in ``doc/extraction.rst``. The table below compares the worst corners of the hand-sized first cut, the first sized design and this design, each measured by ``signoff run`` after extraction.

=====================  ==========================  ==========================  ==============================
figure                 this design (CI run)        first sized (705ae2d)       first cut (d87b7f6)
=====================  ==========================  ==========================  ==============================
supply current         1.420 mA at ff_cold_rlow    1.312 mA at ff_cold_rlow    1.557 mA at ff_cold_rlow
bandwidth              180.8 MHz at ss_hot_rhigh   177.4 MHz at ss_hot_rhigh   220.2 MHz at ss_hot_rhigh
layout area            16122 um2                   13698 um2                   6723 um2
=====================  ==========================  ==========================  ==============================

8 Equations
===========

``sylph.equations`` holds the Miller capacitor and output-device bound of the FAST3 front-end paper (section II, Eq. 1 and Eq. 2) and the TOFFEE jitter budget. Eq. 1 is C_M = gm20/f_p, with f_p read as an angular frequency. Eq. 2 as printed, C_M GBW K_pm/(4 beta I_d), has the unit of a resistance, so the tool uses the consistent reading: the output device needs gm = K_pm 2 pi GBW C_M, and with the square law W/L is at least gm^2/(4 beta I_d), beta = mu Cox/2. The jitter budget is sigma_t^2 = (N/(dV/dt))^2 + (bin/sqrt 12)^2 + sigma_walk^2.

``tests/test_equations.py`` passes quantities with units (ampere, volt, second and metre) through each function of ``sylph.equations`` and checks the unit of each result, scales each input and checks the power by which the result scales, and holds each bound against the circuit it stands for (the 3 dB point of a gm and C node, the phase margin of a two-pole loop, a square-law device). It also checks the paper's case (C_M 100 fF, GBW 1 GHz, K_pm 2 gives gm 1.257 mS and, at 1 mA with beta 155 uA/V^2 from the tt table at L 1 um and VGS 0.7 V, W/L 2.55), and, by ngspice, that a diode-connected device of the bound's W/L at L 1 um and 200 uA reaches the required gm (1.284 mS against 1.257 mS). The jitter budget is held against a hand calculation.

9 Tests and planted faults
==========================

``tests/test_size.py`` holds a case just past and just inside each gate, the worst-point pick with unequal values in both orders, the split between refusals at the corners and misses at the crossings, garbled, missing, negative and unknown fields of the design file and its allowances, and the choice of the divider of XR: the same choice in either order of the points, a steeper slope than the least where tracking pays, no divider that cannot be built, a shortfall returned as a negative surplus, and no choice without tt. ``tests/test_sizing_run.py`` sizes the default design and holds every prediction against gates written out in the test from ``signoff/preamp.limits.toml`` and ``designs/preamp_3p4.toml`` (a test holds those numbers against the two files), not through the sizing's own judge. Every gate must hold at each sign-off corner. At the crossings the test derives the misses itself, they must equal the sizing's, and they stay in as the listed miss ``sylph:miss:sizing_crossings``. The written ``sizing.json`` is evaluated again with the model at its own points and must give the same figures. ``tests/test_check_op.py`` holds a case just past each bound of the operating-point check in both senses, garbled and missing sizing files, runs the check on the built netlist, and holds the predicted VDS - vdsat of M0 and M1 within 3 mV of ngspice at tt and at mos_ff, 85 C, 1.14 V, rppd wcs. ``tests/test_schematic.py`` holds the generated schematic against the committed one and the xschem netlist against the sized devices.

The planted fault ``least_for_greatest`` makes the worst-point pick return the least value where the greatest is asked for, and ``make test-size`` fails on it. The planted fault ``input_w_halved`` builds M0 with half its finger width while ``sizing.json`` keeps its predictions. Its three ``[[fault]]`` entries expect ``make check-op``, the bandwidth row and the jitter row to fail. In the faults check of the CI run, ``make check-op`` on the patched copy missed 24 comparisons (gm0 24.3 to 26.0% under its prediction, which the check prints as errors of +32.1 to +35.2%), and after extraction the bandwidth fell to 149.72 MHz at ss_hot_rhigh, below the 150 MHz row. The jitter rose to 29.19 ps at ss_hot_rhigh (21.15 to 29.19 ps over the five corners), inside the 40 ps row, so only the jitter entry stands in ``signoff/pending`` (``preamp:faults:input_w_halved_jitter``). The planted fault ``aux_resistor`` draws R_aux at half its length. In the same faults check ``make check-op`` on the patched copy missed 30 comparisons (M5's ID 53.5 to 62.4% above its prediction, printed as -34.9 to -38.4%). Its second entry, ``aux_resistor_supply``, expects the supply_current row to fail. After extraction the supply current rose to 1.984 mA at ff_cold_rlow (``signoff sim`` op on commit 419b95c with the patch applied), inside the 2.0 mA row, so that entry stands in ``signoff/pending`` as ``preamp:faults:aux_resistor_supply``.
