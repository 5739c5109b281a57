=====================================
Sizing of the 3.4 pF preamplifier
=====================================

``sylph size designs/preamp_3p4.toml`` (also ``make size``) sizes the split-current cascode preamplifier from the detector capacitance, the charge range and the current budget, predicts every figure at the five sign-off corners and the ten crossings, and writes ``build/preamp/sizing.json``. It reads the device tables of ``doc/tables.rst`` and the limits and corners of ``signoff/preamp.limits.toml``. The sizing file names every table file that was read.

The figures below come from ``make size`` at commit f52aaba (the sizing code is unchanged since) on this machine, which took 17 to 19 s (144 candidates).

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

Each candidate fixes M0's length, gm/ID at tt, M0's current, I_R1 and the drop across R_aux. The grid is L 0.13, 0.15 and 0.2 um, gm/ID 10 to 16 /V in steps of 2, I_M0 1.1 to 1.3 mA, I_R1 100 and 130 uA, and 0.3 and 0.4 V, with 4 um fingers for M0. The rest of each candidate follows the rules below, at tt.

===========  =========================================================================================
part         rule
===========  =========================================================================================
M0           W from I_M0 and the table's ID/W at the candidate's gm/ID, in 4 um fingers
M1, M7       L 0.13 um, gm/ID 18 /V at I_R1, 2 um fingers; M7 carries 40 uA at M1's density
R1           (VDD - VGS0) / I_R1
X            midway between the two saturation edges at tt, then moved (section 3)
M5, M6       L 0.5 um, 7 A/m, 4 um fingers; M5 has 20 times M6's fingers
R_aux        the chosen drop over I_aux; M6's degeneration is 20 times R_aux
R_ref        PB over M6's current, with PB = VDD - drop - VSG6
R_b, R_x     VB1 = X + VGS7 at M7's current; R_x sets the replica's source at X
S0, S1, S2   Ron at most 2% of the segment at the point where VDD - VIN is least (ss_cold_lowv)
S_rst        at least 4 um, and Ron x gm0 of the off state at most 1/3 at every point
units        rppd 1 um x 19.19 um, 5.00 kOhm at res_typ; segments of 1, 3 and 6 units
C_PB, C_B    cap_cmim 25 um x 25 um (0.94 pF)
===========  =========================================================================================

"Well below 1/gm0" (S_rst) is taken as a factor of three. The rppd values use the kit's sheet resistance of each corner (260, 234 and 286 Ohm/sq), 70 Ohm um of ends, a width growth of 12 nm and the kit's temperature coefficients.

A candidate is refused when any of the following holds at any sign-off corner: bandwidth below 180 MHz, supply above 1.6 mA, VDS - vdsat of M0, M1 or M5 below 50 mV, phase margin below 50 deg, jitter at 8 fC above 40 ps, the swing bound less than 50 mV above the 40 fC amplitude, or S_rst's Ron x gm0 above 1/3. At the crossings the same gates refuse, except saturation, whose shortfall is printed and written to ``sizing.json`` as a miss, so that a crossing that no candidate can meet still leaves a design to mend.

The candidates are judged in three passes. Every candidate is predicted at tt. Those that pass are balanced (section 3) and predicted at tt, ss_hot_rhigh, ff_cold_rlow and every crossing above 1.2 V. Of those, the ten with the least estimated saturation shortfall (in 5 mV steps), then the least jitter, are predicted at every point, balanced twice more, and S_rst is widened where its gate needs it. The candidate with the least saturation shortfall and then the least worst-point jitter is chosen.

3 Model
=======

The DC solution finds, at each point, the reference current of M6 and R_ref, the replica's VB1, then M5's current and M0's VGS at I_R1 + I_aux, with I_R1 = (VDD - VGS0)/R1, and X = VB1 - VGS1, iterated until X moves less than 10 uV. Each device's VGS is solved by Newton steps on the table's gm. X is set by the replica and barely moves over the corners while VGS0 moves, so the margin passes from M0 to M1 and back. The sizing moves X by the shift that equalises the worst margins of M0 and M1 over every point, within the range that keeps 50 mV at the sign-off corners.

The small-signal model has the nodes IN, X and OUT. C_det, Cgs0, the switch capacitances and half of each feedback segment's self-capacitance are at IN, and Cgd0 bridges IN and X. X carries Cjd0, Cgs1, Cjs1, Cjd5 and Cgd5, and M5's output conductance divided by (1 + gm5 R_aux). OUT carries the 100 fF load, Cgd1 and Cjd1 (M1's gate is decoupled), half of R1's self-capacitance, the off switch's drain side and the other half of the segments' capacitance. From it follow the transimpedance and its -3 dB point, the loop gain as the return ratio of gm0 with its phase margin, the output noise of every source from 1 kHz to 10 GHz, and the 8 fC pulse of the detector model through the FFT, from which the 40% slope, the 10% to 90% rise and the jitter are read. The noise sources are the drain noise of M0, M1 and M5 (M5's divided by (1 + gm5 R_aux)^2), R_aux, R1, the feedback resistance, and the bias nodes PB and VB1 with their decoupling capacitors.

The swing bound is (VDD - VGS0 - R1 (I_min + C_L dV/dt_max)) Rf/(R1 + Rf), with I_min one tenth of I_R1 and the greatest slope of the 40 fC pulse.

The model leaves out the body effect (the tables hold VSB 0, while M5 and M6 sit 0.3 to 0.4 V below their wells and M1 and M7 about 0.25 V above VSS), gmb, the induced gate noise, flicker noise and the wiring. Section 6 shows what this costs at tt.

4 Chosen design
===============

The chosen candidate is L 0.13 um, gm/ID 12 /V at tt, I_M0 1.1 mA, I_R1 130 uA and 0.4 V across R_aux, with X 0.261 V at tt (41 mV below the tt balance). Four of the ten finalists met every gate at every point. The devices are given below.

======  ======  ========  =======  ========
device  L (um)  wf (um)   fingers  W (um)
======  ======  ========  =======  ========
M0      0.13    4         21       84
M1      0.13    2         22       44
M5      0.5     4         40       160
M6      0.5     4         2        8
M7      0.13    2         7        14
S0      0.13    2         123      246
S1      0.13    2         41       82
S2      0.13    2         20       40
S_rst   0.13    2         52       104
======  ======  ========  =======  ========

The resistors are listed in the following table, with their values at res_typ and 27 C.

========  ============  ==========
resistor  W x L (um)    value
========  ============  ==========
R1        1 x 18.6      4.85 kOhm
R_aux     4 x 6.09      412 Ohm
R_aux6    1 x 31.83     8.25 kOhm
R_ref     1 x 12.9      3.38 kOhm
R_b       0.5 x 22.01   11.3 kOhm
R_x       0.5 x 11.98   6.22 kOhm
unit      1 x 19.19     5.00 kOhm
========  ============  ==========

5 Predictions
=============

The predictions at every point are listed below. T0 is the loop gain at 1 kHz, and the margins are VDS - vdsat.

===================  =====  =====  ====  ====  ======  =====  ======  =====  =====  =====
point                mA     MHz    T0    PM    mV rms  ps     mV 8fC  M0 mV  M1 mV  M5 mV
===================  =====  =====  ====  ====  ======  =====  ======  =====  =====  =====
tt                   1.193  246.0  33.2  70.9  0.460   19.42  16.91   75.9   177.3  301
ss_hot_rhigh         1.045  206.6  30.8  72.0  0.487   22.29  16.34   67.7   190.9  301
ss_hot_rlow          1.219  229.3  28.5  73.4  0.472   22.52  14.82   59.8   204.6  305
ff_cold_rhigh        1.179  274.2  40.9  67.1  0.444   16.16  19.75   94.9   165.5  297
ff_cold_rlow         1.384  308.1  38.0  68.4  0.430   16.37  17.88   86.2   177.7  300
ff_hot_lowv_rhigh    1.112  198.0  29.0  73.5  0.476   22.21  15.94   69.2   52.2   204
ff_hot_lowv_rlow     1.299  222.0  27.2  74.5  0.464   22.42  14.56   61.3   66.4   208
ss_cold_lowv_rhigh   0.931  242.7  37.2  68.0  0.433   16.55  19.51   60.9   325.2  393
ss_cold_lowv_rlow    1.089  260.2  34.0  69.8  0.424   16.47  18.29   53.0   336.2  396
ff_cold_highv        1.499  327.9  40.4  67.3  0.444   15.99  18.69   101.7  162.8  299
ss_hot_lowv          0.956  191.1  28.7  73.3  0.469   22.93  15.46   52.4   204.1  300
sf_rhigh             1.134  239.8  35.4  69.6  0.470   19.06  18.05   75.0   214.4  289
sf_rlow              1.327  267.3  32.8  71.0  0.455   19.29  16.36   66.7   227.5  293
fs_rhigh             1.081  232.9  34.3  70.3  0.471   19.52  17.67   86.8   130.8  308
fs_rlow              1.265  261.5  32.0  71.5  0.457   19.68  16.08   78.8   143.7  312
===================  =====  =====  ====  ====  ======  =====  ======  =====  =====  =====

The worst points are 1.499 mA (ff_cold_highv), 191.1 MHz (ss_hot_lowv), 67.1 deg (ff_cold_rhigh), 22.9 ps (ss_hot_lowv), 52.4 mV on M0 (ss_hot_lowv) and 52.2 mV on M1 (ff_hot_lowv_rhigh). The swing bound keeps at least 66.8 mV above the 40 fC amplitude (ss_cold_lowv_rhigh). At tt, M0 gives 65% of the output noise power, the feedback resistance 11%, R_aux 8%, M1 6%, M5 4%, R1 3% and the bias nodes 3%. The jitter stretch row (20 ps) is predicted to be missed at the slow corners and crossings, by 2.2 to 2.9 ps.

The table below compares the worst points with those of the hand-sized first cut. The first cut's current and bandwidth were measured by ``signoff run`` on the rc-extracted layout (doc/first_cut.rst). Its phase margin, jitter and margins come from the review of the first cut (design review, section 5), whose benches were not the project's.

=====================  =============================  ===================================
figure                 sized design, predicted        first cut, measured
=====================  =============================  ===================================
supply current         1.384 mA at ff_cold_rlow       1.557 mA at ff_cold_rlow (signoff)
bandwidth              206.6 MHz at ss_hot_rhigh      220.2 MHz at ss_hot_rhigh (signoff)
phase margin           67.1 deg at ff_cold_rhigh      62.2 deg at ff_cold_rhigh (review)
jitter at 8 fC         22.5 ps at ss_hot_rlow         22.7 ps at ss_hot_rlow (review)
M1 VDS - vdsat         52.2 mV, ff_hot_lowv_rhigh     7 mV at the same crossing (review)
M0 VDS - vdsat         52.4 mV, ss_hot_lowv           21 mV at the same crossing (review)
=====================  =============================  ===================================

The sized design takes 0.17 mA less at the fast corner and keeps 50 mV on both devices at every crossing, for about the same jitter.

6 Cross-check at tt
===================

A netlist written from ``sizing.json`` (the same devices, feedback units, switches and bias capacitors, no layout) was run once in ngspice at tt, with ideal sources, the 3.4 pF detector and the 100 fF load: op, .ac, .noise from 1 kHz to 10 GHz and the 8 fC transient. The decks of that run were not committed. The operating-point check of the built netlist will replace it. The figures are compared below.

==================  =========  ==========  ===========
figure              predicted  ngspice     prediction
==================  =========  ==========  ===========
supply current      1.193 mA   1.100 mA    +8.4%
IN                  0.566 V    0.561 V     +5 mV
X                   0.251 V    0.239 V     +12 mV
bandwidth           246.0 MHz  237.0 MHz   +3.8%
output noise        0.460 mV   0.479 mV    -4.0%
8 fC amplitude      16.91 mV   16.61 mV    +1.8%
slope at 40%        23.70      23.38       +1.4%
                    mV/ns      mV/ns
jitter at 8 fC      19.4 ps    20.5 ps     -5%
==================  =========  ==========  ===========

The supply current is 8% high because the tables hold VSB 0. M5 and M6 sit 0.4 V below their wells, so their threshold is higher and the reference current lower (883 uA through M5 in ngspice against 971 uA predicted). X is 12 mV low for the same reason in M1 and M7. The other figures lie within 5%.

7 Equations
===========

``sylph.equations`` holds the Miller capacitor and output-device bound of the FAST3 front-end paper (section II, Eq. 1 and Eq. 2) and the TOFFEE jitter budget. Eq. 1 is C_M = gm20/f_p, with f_p read as an angular frequency. Eq. 2 as printed, C_M GBW K_pm/(4 beta I_d), has the unit of a resistance, so the tool uses the consistent reading: the output device needs gm = K_pm 2 pi GBW C_M, and with the square law W/L is at least gm^2/(4 beta I_d), beta = mu Cox/2. The jitter budget is sigma_t^2 = (N/(dV/dt))^2 + (bin/sqrt 12)^2 + sigma_walk^2.

The tests check the units of both forms, the paper's case (C_M 100 fF, GBW 1 GHz, K_pm 2 gives gm 1.257 mS and, at 1 mA with beta 155 uA/V^2 from the tt table at L 1 um and VGS 0.7 V, W/L 2.55), and, by ngspice, that a diode-connected device of the bound's W/L at L 1 um and 200 uA reaches the required gm (1.284 mS against 1.257 mS). The jitter budget is held against a hand calculation.

8 Tests and planted fault
=========================

``tests/test_size.py`` holds a case just past and just inside each gate, the worst-point pick with unequal values in both orders, the split between refusals at the corners and misses at the crossings, and garbled, missing and unknown fields of the design file. ``tests/test_sizing_run.py`` sizes the default design and checks that every gate is met at every point, that the sizing file names its tables and holds every prediction. The planted fault ``least_for_greatest`` (``tests/faults/least_for_greatest.patch``) makes the worst-point pick return the least value where the greatest is asked for. Its ``[[fault]]`` entry runs ``make test-size``, which fails on it.
