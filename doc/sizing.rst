=====================================
Sizing of the 3.4 pF preamplifier
=====================================

``sylph size designs/preamp_3p4.toml`` (also ``make size``) sizes the split-current cascode preamplifier from the detector capacitance, the charge range and the current budget, predicts every figure at the five sign-off corners and the ten crossings, and writes ``build/preamp/sizing.json``. It reads the device tables of ``doc/tables.rst`` and the limits and corners of ``signoff/preamp.limits.toml``. The sizing file names every table file that was read.

The figures below come from ``make size``, ``make check-op`` and ``signoff run signoff/preamp.toml`` at commit 705ae2d on this machine. ``make size`` took 19 to 22 s for 72 candidates.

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
margins.saturation_mv    50        VDS - vdsat of M0, M1 and M5 at every point
margins.swing_mv         50        swing bound above the 40 fC amplitude at every point
=======================  ========  ===========================================================

A missing, unknown or garbled field, a code outside 001 to 111, a budget above the specification, a repeated point name and a missing specification file stop the command with a message that names the field.

The ten crossings are mos_ff at 85 C and 1.14 V and mos_ss at -40 C and 1.14 V, each with both rppd extremes, mos_ff at -40 C and 1.26 V (rppd bcs), mos_ss at 85 C and 1.14 V (rppd wcs), and mos_sf and mos_fs at 27 C with both rppd extremes.

2 Procedure
===========

Each candidate fixes M0's length, gm/ID at tt and current, and I_R1. The grid is L 0.13, 0.15 and 0.2 um, gm/ID 10 to 16 /V in steps of 2, I_M0 1.1 to 1.3 mA and I_R1 100 and 130 uA, with 4 um fingers for M0 and 0.4 V across R_aux. The rest of each candidate follows the rules below.

===========  =========================================================================================
part         rule
===========  =========================================================================================
M0           W from I_M0 and the table's ID/W at the candidate's gm/ID at tt, in 4 um fingers
M1, M7       L 0.13 um, gm/ID 18 /V at I_R1, 2 um fingers; M7 carries 40 uA at M1's density
R1           (VDD - VGS0) / I_R1 at tt
X            midway between the two saturation edges at tt, then moved (section 3)
M5, M6       L 0.5 um, 7 A/m, 4 um fingers; M5 has 20 times M6's fingers
R_aux        0.4 V over I_aux; M6's degeneration is 20 times R_aux
R_ref        PB over M6's current, less NOR_REF's Ron, with PB = VDD - 0.4 V - VSG6
R_b, R_x     VB1 = X + VGS7 at M7's current; R_x sets the replica's source at X
S0, S1, S2   Ron at most 2% of the segment at the sign-off corner where it is greatest, with the switch's
             source on IN, plus 10% width
S_rst        at least 4 um, and Ron x gm0 of the off state at most 1/3 at every sign-off corner
decode       NOR3 of G2..G0 and its inverse, 2 um / 0.13 um each; NOR_PB (pMOS 2 um) pulls PB to VDD and
             NOR_REF (nMOS 10 um) opens R_ref at code 000, so M5 and M6 carry no current
units        rppd 1 um x 19.19 um, 5.00 kOhm at res_typ; segments of 1, 3 and 6 units
C_PB, C_B    cap_cmim 25 um x 25 um (0.94 pF)
===========  =========================================================================================

"Well below 1/gm0" (S_rst) is taken as a factor of three. The rppd values use the kit's sheet resistance of each corner (260, 234 and 286 Ohm/sq), 70 Ohm um of ends, a width growth of 12 nm and the kit's temperature coefficients.

A candidate is refused when any of the following holds at any sign-off corner: bandwidth below 180 MHz, supply above 1.6 mA, VDS - vdsat of M0, M1 or M5 below 50 mV, phase margin below 50 deg, jitter at 8 fC above 40 ps, the swing bound less than 50 mV above the 40 fC amplitude, a switch Ron above 2% of its segment, or S_rst's Ron x gm0 above 1/3. At the crossings the same gates give misses instead, which are printed and written to ``sizing.json``, so that a crossing that no candidate can meet still leaves a design to mend.

The candidates are judged in three passes. Every candidate is predicted at tt. Those that pass get their switches and S_rst sized and X balanced on an operating point at every point (section 3), and are predicted at tt, ss_hot_rhigh and ff_cold_rlow. Of those, the ten with the fewest crossings where the switches lose their Ron, then the least saturation shortfall at the crossings in 5 mV steps, then the least jitter, are predicted at every point and balanced twice more. The candidate with the fewest misses, then the least saturation shortfall, then the least worst-point jitter is chosen.

3 Model
=======

The DC solution finds, at each point, the reference current of M6, R_ref and NOR_REF, the replica's VB1, then M5's current and M0's VGS at I_R1 + I_aux, with I_R1 = (VDD - VGS0)/R1, and X = VB1 - VGS1, iterated until X moves less than 10 uV. Each device's VGS is solved by Newton steps. X is set by the replica and barely moves over the corners while VGS0 moves, so the margin passes from M0 to M1 and back. The sizing moves X by the shift that equalises the worst margins of M0 and M1 over every point, within the range that keeps 50 mV at the sign-off corners.

A device whose source sits above its bulk (M1 and M7 above VSS, M5 and M6 below their wells at VDD, the switches with their source on IN) is looked up as a VSB 0 device at the VGS that carries the same current. The shift comes from the body-effect tables of ``doc/tables.rst``. The junction capacitances stay those of VSB 0, which puts them 7 to 24% high (design review, finding 16).

The small-signal model has the nodes IN, X and OUT. C_det, Cgs0, the switch capacitances and half of each feedback segment's self-capacitance are at IN, and Cgd0 bridges IN and X. X carries Cjd0, Cgs1, Cjs1, Cjd5 and Cgd5, and M5's output conductance divided by (1 + gm5 R_aux). OUT carries the 100 fF load, Cgd1 and Cjd1 (M1's gate is decoupled), half of R1's self-capacitance, the off switch's drain side and the other half of the segments' capacitance. From it follow the transimpedance and its -3 dB point, the loop gain as the return ratio of gm0 with its phase margin, the output noise of every source from 1 kHz to 10 GHz, and the 8 fC pulse of the detector model through the FFT, from which the 40% slope, the 10% to 90% rise and the jitter are read. The noise sources are the drain noise of M0, M1 and M5 (M5's divided by (1 + gm5 R_aux)^2), R_aux, R1, the feedback resistance, and the bias nodes PB and VB1 with their decoupling capacitors.

The swing bound is (VDD - VGS0 - R1 (I_min + C_L dV/dt_max)) Rf/(R1 + Rf), with I_min one tenth of I_R1 and the greatest slope of the 40 fC pulse.

The model leaves out gmb, the induced gate noise, flicker noise and the wiring of the layout.

4 Chosen design
===============

The chosen candidate is L 0.13 um, gm/ID 12 /V at tt, I_M0 1.2 mA and I_R1 130 uA, with X 0.273 V at tt (30 mV below the tt balance). All ten finalists met every gate at the sign-off corners and missed the same kind of gates at the crossings (section 6). The devices are given below. The decode devices are 2 um / 0.13 um, one finger each, and NOR_REF is 10 um / 0.13 um in 5 fingers.

======  ======  ========  =======  ========
device  L (um)  wf (um)   fingers  W (um)
======  ======  ========  =======  ========
M0      0.13    4         22       88
M1      0.13    2         22       44
M5      0.5     4         40       160
M6      0.5     4         2        8
M7      0.13    2         7        14
S0      0.13    2         83       166
S1      0.13    2         28       56
S2      0.13    2         14       28
S_rst   0.13    2         15       30
======  ======  ========  =======  ========

The resistors are listed in the following table, with their values at res_typ and 27 C.

========  ============  ==========
resistor  W x L (um)    value
========  ============  ==========
R1        1 x 18.6      4.85 kOhm
R_aux     4 x 5.5       374 Ohm
R_aux6    1 x 28.83     7.48 kOhm
R_ref     1 x 10.34     2.73 kOhm
R_b       0.5 x 21.48   11.0 kOhm
R_x       0.5 x 12.52   6.50 kOhm
unit      1 x 19.19     5.00 kOhm
========  ============  ==========

5 Predictions
=============

The predictions at every point are listed below. T0 is the loop gain at 1 kHz, and the margins are VDS - vdsat.

===================  =====  =====  ====  ====  ======  =====  ======  =====  =====  =====
point                mA     MHz    T0    PM    mV rms  ps     mV 8fC  M0 mV  M1 mV  M5 mV
===================  =====  =====  ====  ====  ======  =====  ======  =====  =====  =====
tt                   1.193  262.6  33.5  73.7  0.520   18.92  18.51   75.7   175.5  339
ss_hot_rhigh         1.045  219.3  31.1  74.8  0.551   21.42  18.05   67.4   189.0  339
ss_hot_rlow          1.216  242.2  28.8  75.9  0.535   21.97  16.29   59.6   202.4  343
ff_cold_rhigh        1.183  298.1  41.3  70.1  0.502   15.69  21.65   95.2   163.6  337
ff_cold_rlow         1.386  333.0  38.4  71.4  0.486   16.20  19.39   86.6   175.6  339
ff_hot_lowv_rhigh    1.106  208.7  29.1  76.1  0.537   21.48  17.45   67.7   51.2   249
ff_hot_lowv_rlow     1.290  233.5  27.3  77.1  0.523   22.04  15.80   59.9   65.1   252
ss_cold_lowv_rhigh   0.937  166.0  37.8  73.9  0.582   14.30  32.09   62.0   322.7  423
ss_cold_lowv_rlow    1.093  128.8  34.5  78.3  0.602   13.64  34.97   54.1   333.7  426
ff_cold_highv        1.501  356.3  40.9  70.3  0.501   15.93  20.21   102.2  160.6  342
ss_hot_lowv          0.955  201.2  28.9  75.9  0.533   21.92  17.24   52.0   202.2  336
sf_rhigh             1.135  257.2  35.7  72.5  0.532   18.38  19.94   75.2   212.2  330
sf_rlow              1.325  284.8  33.1  73.7  0.516   18.90  17.95   67.0   225.2  333
fs_rhigh             1.084  249.2  34.6  73.2  0.531   18.89  19.38   86.4   129.3  346
fs_rlow              1.265  278.6  32.3  74.3  0.516   19.42  17.48   78.5   142.0  349
===================  =====  =====  ====  ====  ======  =====  ======  =====  =====  =====

At the sign-off corners the worst predictions are 1.386 mA (ff_cold_rlow), 219.3 MHz (ss_hot_rhigh), 70.1 deg (ff_cold_rhigh), 21.97 ps (ss_hot_rlow), 59.6 mV on M0 (ss_hot_rlow) and 163.6 mV on M1 (ff_cold_rhigh). Over the crossings M0 keeps 52.0 mV (ss_hot_lowv) and M1 51.2 mV (ff_hot_lowv_rhigh), and the swing bound keeps at least 52.4 mV above the 40 fC amplitude (ss_cold_lowv_rhigh). At tt, M0 gives 64% of the output noise power, the feedback resistance 10%, R_aux 8%, M1 7%, M5 5%, R1 3% and the bias nodes 3%. The jitter stretch row (20 ps) is predicted to be missed at the slow corners and crossings, by up to 2.0 ps.

6 Misses at the crossings
=========================

The sized design misses four kinds of gate at the crossings, listed in ``signoff/pending`` as ``sylph:miss:sizing_crossings``. At mos_ss, -40 C and 1.14 V, IN sits at 0.65 V and the nMOS switches, with their gate at 1.14 V and their source 0.65 V above VSS, are in weak inversion: S0 has 7.2 and 11.5 kOhm at rppd wcs and bcs, so the feedback falls apart and the bandwidth is 166.0 and 128.8 MHz, the second below the 150 MHz row. S_rst misses its rule there too (Ron x gm0 2.3 and 3.1). At mos_ss 85 C 1.14 V and at mos_sf with rppd bcs the switches keep 2.8% and 2.1% of their segments, and S_rst 0.36 and 0.35. No width mends the first case (design review, finding 18).

7 Against the built netlist
===========================

``make check-op`` runs an operating point and .ac of the netlist that xschem wrote from the generated schematic, at every sign-off corner, and compares gm, ID and fT of M0, M1 and M5 with ``sizing.json`` (bound 10%) and the bandwidth (bound 20%). No comparison misses. The comparison at tt and the greatest errors are listed below.

==============  =========  ===========  ==========  ========
point           figure     predicted    ngspice     error
==============  =========  ===========  ==========  ========
tt              M0 ID      1104 uA      1104 uA     +0.0%
tt              M0 gm      13.49 mS     13.49 mS    -0.0%
tt              M0 fT      18.5 GHz     19.72 GHz   -6.2%
tt              M1 gm      2.356 mS     2.347 mS    +0.4%
tt              M1 fT      7.251 GHz    7.784 GHz   -6.9%
tt              M5 ID      972.5 uA     972.4 uA    +0.0%
tt              M5 gm      6.688 mS     6.54 mS     +2.3%
tt              bandwidth  262.6 MHz    261.4 MHz   +0.5%
ss_hot_rhigh    M1 fT      6.649 GHz    7.209 GHz   -7.8%
ff_cold_rlow    M5 gm      8.282 mS     8.017 mS    +3.3%
ff_cold_rhigh   bandwidth  298.1 MHz    292.1 MHz   +2.1%
==============  =========  ===========  ==========  ========

After extraction, ``signoff run`` measured a supply current of 1.136 mA at tt and 1.312 mA at ff_cold_rlow, and a bandwidth of 205.8 MHz at tt and 177.4 MHz at ss_hot_rhigh. The layout costs about 21% of the bandwidth that the schematic has (the extracted netlist holds 1020 fF of wiring), so the 20% bandwidth margin of the sizing holds on the schematic and not after extraction. The layout step, with placement by role, is where that loss is to be recovered.

The table below compares the worst corners with those of the hand-sized first cut, both measured by ``signoff run`` after extraction.

=====================  =============================  ===================================
figure                 sized design (705ae2d)         first cut (d87b7f6)
=====================  =============================  ===================================
supply current         1.312 mA at ff_cold_rlow       1.557 mA at ff_cold_rlow
bandwidth              177.4 MHz at ss_hot_rhigh      220.2 MHz at ss_hot_rhigh
layout area            13698 um2                      6723 um2
=====================  =============================  ===================================

8 Equations
===========

``sylph.equations`` holds the Miller capacitor and output-device bound of the FAST3 front-end paper (section II, Eq. 1 and Eq. 2) and the TOFFEE jitter budget. Eq. 1 is C_M = gm20/f_p, with f_p read as an angular frequency. Eq. 2 as printed, C_M GBW K_pm/(4 beta I_d), has the unit of a resistance, so the tool uses the consistent reading: the output device needs gm = K_pm 2 pi GBW C_M, and with the square law W/L is at least gm^2/(4 beta I_d), beta = mu Cox/2. The jitter budget is sigma_t^2 = (N/(dV/dt))^2 + (bin/sqrt 12)^2 + sigma_walk^2.

The tests check the units of both forms, the paper's case (C_M 100 fF, GBW 1 GHz, K_pm 2 gives gm 1.257 mS and, at 1 mA with beta 155 uA/V^2 from the tt table at L 1 um and VGS 0.7 V, W/L 2.55), and, by ngspice, that a diode-connected device of the bound's W/L at L 1 um and 200 uA reaches the required gm (1.284 mS against 1.257 mS). The jitter budget is held against a hand calculation.

9 Tests and planted faults
==========================

``tests/test_size.py`` holds a case just past and just inside each gate, the worst-point pick with unequal values in both orders, the split between refusals at the corners and misses at the crossings, and garbled, missing and unknown fields of the design file. ``tests/test_sizing_run.py`` sizes the default design, checks that every gate is met at the sign-off corners and that the sizing file names its tables and holds every prediction, and keeps the crossing misses as a listed miss. ``tests/test_check_op.py`` holds a case just past each bound of the operating-point check in both senses, garbled and missing sizing files, and runs the check on the built netlist. ``tests/test_schematic.py`` holds the generated schematic against the committed one and the xschem netlist against the sized devices.

The planted fault ``least_for_greatest`` makes the worst-point pick return the least value where the greatest is asked for, and ``make test-size`` fails on it. The planted fault ``input_w_halved`` builds M0 with half its fingers while ``sizing.json`` keeps its predictions. Its three ``[[fault]]`` entries expect ``make check-op``, the bandwidth row and the jitter row to fail. In the sign-off run check-op caught it (gm0 28 to 31% under its prediction) and so did the bandwidth row (148.6 MHz at ss_hot_rhigh after extraction). The jitter entry stands in ``signoff/pending``, because the jitter bench does not exist yet.
