==========================================
Figures after extraction and the crossings
==========================================

Every figure of the preamplifier is measured on the rc-extracted layout that ``signoff run`` writes (Magic's extraction with wire resistance and capacitance and gate-poly resistance). ``signoff run signoff/preamp.toml`` runs the rows of the specification at the five sign-off corners, and the supply and code benches as stretch rows without a bound that gate nothing. ``make crossings`` (``python -m sylph.crossings``) runs every bench on the same extracted netlist at the ten crossings of ``designs/preamp_3p4.toml``, reads VDS - vdsat of every finger of M0 and M1, and draws 40 fixed-seed mismatch samples (seed 1; MOS, rppd and MIM) at every crossing whose least margin lies within 10 mV of the least of all, outside CI.

The figures of sections 1, 2 and 5 come from the following runs on the re-sized design with transmission-gate switches (commit 3dd4f17, ``doc/sizing.rst``, section 4). ``signoff run signoff/preamp.toml`` on four cores passed lock, drc, lvs, pex and spec (7 of 7 rows, 1217 s) and ended SIGNOFF OPEN on the two fault entries of section 5. Its extracted netlist was copied to ``build/xnet/preamp.spice``, and ``python -m sylph.crossings --netlist build/xnet/preamp.spice --jobs 2`` (the second step of ``make crossings``) ran on it. ``signoff sim signoff/preamp.toml jitter`` gave the jitter at 3.0 mV above the baseline on the same build with the bench of commit 6f04791. The sign-off corners were not run through ``python -m sylph.crossings --points corner`` on this design, so the schematic figures and the corner margins of M0 and M1 after extraction are not given. The runs of section 3 name their own commits. The design signed off before (commit 7d7c696, nMOS switches widened 1.75 times) is compared with this one in ``doc/sizing.rst``, section 7.

1 Every figure at the sign-off corners
======================================

The figures of the extracted layout are listed below. The supply and code figures have no limit in the specification; the code-000 hit has the project's own limit (section 4). supply_step_mv is the greatest excursion of OUT after a 10 mV VDD step and supply_peak_vv the peak of V(OUT)/V(VDD), and code_step_fc and coupling_fc_mv are the code bench's charge equivalents of a G0 step and of 1 mV on G0.

================  ============  ============  ============  =============  ============
figure            tt            ss_hot_rhigh  ss_hot_rlow   ff_cold_rhigh  ff_cold_rlow
================  ============  ============  ============  =============  ============
idd_ma            1.205         1.061         1.227         1.195          1.390
bw_mhz            210.9         182.8         205.2         224.7          253.5
pm_deg            66.2          66.9          68.0          63.4           64.4
lin_25fc_pct      1.20          1.32          1.13          1.23           1.06
lin_40fc_pct      2.33          2.56          2.18          2.41           2.05
rise_8fc_ns       0.754         0.803         0.744         0.759          0.710
jitter_8fc_ps     22.29         25.72         25.51         18.75          18.68
jitter_thresh_ps  29.75         33.18         32.20         26.99          26.22
supply_step_mv    2.68          2.65          2.76          2.68           2.77
supply_peak_vv    0.289         0.289         0.291         0.321          0.300
idd_off_ma        0.280         0.247         0.296         0.264          0.316
off_hit_mv        2.69          2.75          2.28          2.84           2.45
code_step_fc      181.2         172.7         166.9         177.6          184.6
coupling_fc_mv    0.0272        0.0282        0.0305        0.0237         0.0257
================  ============  ============  ============  =============  ============

Against the sizing's predictions (``doc/sizing.rst``, section 5), the extracted bandwidth is 14 to 20% lower, the phase margin 3.9 to 4.9 deg lower and the jitter at 40% 1.2 to 2.2 ps higher. These differences hold the model's own error (``make check-op`` puts the bandwidth of the schematic netlist 4.7 to 8.5% below the prediction at the corners) as well as the wiring. The supply current falls by 4 to 5% (1.205 against 1.264 mA at tt), as on the design before; its cause was not traced. The baseline sigma over 40 samples at tt is 1.504 mV. The stretch jitter row (20 ps) is missed at tt and at both hot corners. The jitter where a discriminator fires, 3.0 mV above the baseline, is 26.2 to 33.2 ps, 1.26 to 1.44 times the 40% figure. The code lines no longer drive a switch gate, so 1 mV on G0 moves OUT by 0.024 to 0.030 fC against 0.58 to 0.70 fC on the design before (extracted), and the supply peak falls from 0.55 to 0.29 V/V at tt.

2 Crossings
===========

The crossings run took 3209 s wall for 70 bench runs and 12 margin runs, on three cores, with a sign-off corner run of one core beside it. Before this design, the same runner at tt had given exactly the figures of the sign-off run (1.141 mA, 212.3 MHz, 70.39 deg, 20.21 ps on commit ca2d42a), which confirms that it builds the decks as signoff does. The figures at each crossing are listed below, with the least VDS - vdsat over the fingers of M0 and M1.

====================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
crossing              mA      MHz     deg     gain    lin25   lin40   ps      step    M0 mV   M1 mV 
====================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
ff_hot_lowv_rhigh     1.150   166.0   70.2    28.71   0.93    1.81    25.14   4.35    67.3    63.0  
ff_hot_lowv_rlow      1.332   188.1   70.8    26.87   0.80    1.54    24.95   4.46    64.7    71.6  
ss_cold_lowv_rhigh    0.964   190.8   56.5    38.60   1.79    3.60    18.04   6.21    121.6   270.0 
ss_cold_lowv_rlow     1.118   174.8   59.7    35.45   1.26    2.54    17.05   7.04    117.5   277.4 
ff_cold_highv         1.538   261.9   65.1    38.86   0.84    1.60    17.95   4.52    111.1   163.2 
ss_hot_lowv           0.990   171.5   68.4    29.64   1.41    2.71    25.66   4.61    90.5    171.3 
sf_rhigh              1.168   203.3   66.0    35.79   1.30    2.52    21.56   4.46    105.8   189.7 
sf_rlow               1.355   230.6   66.7    33.20   1.13    2.18    21.39   4.59    102.3   198.0 
fs_rhigh              1.127   192.9   67.4    33.83   1.05    2.00    22.07   4.45    98.4    127.4 
fs_rlow               1.307   218.7   68.2    31.55   0.91    1.72    21.92   4.57    95.4    135.2 
====================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The columns are supply current, bandwidth, phase margin, loop gain at 1 kHz, linearity over 3 to 25 fC and 3 to 40 fC (%), jitter at 8 fC, the supply-step excursion (mV) and the two margins. ``build/crossings/report.txt`` also holds the rise time and the code figures. The 10% to 90% rise lies between 0.700 and 0.871 ns, and the code-000 hit between 2.13 and 4.72 mV.

Every crossing meets every binding row. The least of each is listed below with the limit.

================  =================================  ===============
row               worst crossing                     limit
================  =================================  ===============
supply current    1.538 mA at ff_cold_highv          at most 2.0 mA
bandwidth         166.0 MHz at ff_hot_lowv_rhigh     at least 150 MHz
phase margin      56.5 deg at ss_cold_lowv_rhigh     at least 50 deg
jitter at 8 fC    25.66 ps at ss_hot_lowv            at most 40 ps
linearity 25 fC   1.79% at ss_cold_lowv_rhigh        at most 5%
================  =================================  ===============

The least margins are 63.0 mV on M1 at ff_hot_lowv_rhigh and 64.7 mV on M0 at ff_hot_lowv_rlow. Both fast, hot, 1.14 V crossings lie within 10 mV of the least, and 40 samples were drawn at each. At ff_hot_lowv_rhigh M0 keeps 56.2 mV at least (63.5 mV mean) and M1 53.3 mV (61.2 mV); at ff_hot_lowv_rlow M0 keeps 53.2 mV (60.6 mV) and M1 61.7 mV (69.7 mV). The smallest saturation margin is therefore 53.2 mV on M0 at ff_hot_lowv_rlow with mismatch, and 63.0 mV on M1 at ff_hot_lowv_rhigh without.

The stretch jitter row (20 ps) is missed at seven crossings. The phase margin at the slow, cold crossings (56.5 and 59.7 deg) is the lowest of all points; before the switches were widened it was 58.3 and 63.9 deg there (make crossings on fd939b7). No crossing is kept as a corner of its own, since none fails.


3 Saturation margins
====================

M0 and M1 must each keep 50 mV of VDS - vdsat at every corner and crossing after extraction, and over 40 mismatch samples at the crossings where the margins are least. X is set by the replica bias of ``doc/sizing.rst``, section 3, and the sizing holds each device's predicted margin at 50 mV plus an allowance for the wiring and for mismatch, 17 mV for M0 and 11 mV for M1 (``[saturation_allowance]`` in the design file). The margins are least at the two fast, hot, 1.14 V crossings, where they are listed below in mV. The predictions come from ``make size`` on commit 419b95c and the other columns from the crossings run of section 2.

==================  ======  ==========  ==========  =================  =================
crossing            device  predicted   extracted   least of samples   mean of samples
==================  ======  ==========  ==========  =================  =================
ff_hot_lowv_rhigh   M0      72.1        67.3        56.2               63.5
ff_hot_lowv_rhigh   M1      64.5        63.0        53.3               61.2
ff_hot_lowv_rlow    M0      70.0        64.7        53.2               60.6
ff_hot_lowv_rlow    M1      73.6        71.6        61.7               69.7
==================  ======  ==========  ==========  =================  =================

The wiring takes 4.8 to 5.3 mV from M0 and 1.5 to 2.0 mV from M1, and mismatch takes a further 11.1 to 11.5 mV from M0 and 9.7 to 9.9 mV from M1 (the extracted margin less the least sample). Where each margin is least, the two together take 16.8 mV from M0 (ff_hot_lowv_rlow), within its allowance, and 11.2 mV from M1 (ff_hot_lowv_rhigh), 0.2 mV more than its allowance. M1 still keeps 53.3 mV there, because its prediction lies 3.5 mV above the 61 mV that the sizing asks for. M1 sits beside M0 and OUT runs 1.5 um wide, so that X and OUT lose little along their tracks (``doc/layout.rst``, section 7).

The bias and the allowances were reached in the steps listed below. Each was measured with the margin deck of ``sylph.crossings`` on an extracted netlist of ``signoff run``, in mV, where rhigh and rlow are ff_hot_lowv_rhigh and ff_hot_lowv_rlow. Steps 1 to 3 have no commit of their own, because their changes were committed together as fd939b7. The samples of ca2d42a and of step 1 drew MOS mismatch alone, and the others drew MOS, rppd and MIM mismatch.

======================================================  =============  =============  =================================  ===============================================
step                                                    rhigh M0/M1    rlow M0/M1     least of 40 samples                result
======================================================  =============  =============  =================================  ===============================================
hand-sized bias, X set by a resistor ratio (ca2d42a)    59.8 / 48.3    51.0 / 61.3    M0 34.7 (ss_hot_lowv)              M1 missed, and M0 at ss_hot_lowv (45.6)
1 replica bias, allowances 19 and 11 mV, M7 3 x 2 um    63.4 / 56.0    60.7 / 62.1    M0 50.6, M1 42.6 (rhigh)           M1 missed with mismatch, through M7's own
2 allowances 21 and 17 mV, M7 10 x 2 um, M1 gm/ID 22    69.4 / 63.3    64.8 / 72.2    M0 53.6, M1 54.6 (rhigh)           met, block 27066 um2 (stretch row 20000 um2)
2 with M1 beside M0 and OUT 1.5 um wide                 71.9 / 69.0    67.8 / 79.1    not run                            2.5 mV back to M0 and 5.7 mV to M1
3 4 um fingers, M7 5 x 4 um at 30 uA                    69.9 / 68.6    66.4 / 78.3    M0 56.9, M1 70.8 (rlow)            met, block 15821 um2
4 allowances learned again, 17 and 11 mV (fd939b7)      67.3 / 63.4    64.6 / 72.0    M0 54.7 (rlow), M1 54.3 (rhigh)    met, bandwidth 146.1 MHz at ss_cold_lowv_rlow
5 switches widened 1.75 times (d651630)                 67.3 / 63.0    64.7 / 71.6    M0 53.2 (rlow), M1 53.3 (rhigh)    met at every point (section 2)
======================================================  =============  =============  =================================  ===============================================

The allowances of step 4 are the model's margin less the extracted one, plus the extracted margin less the least sample, taken from the runs of steps 2 and 3. They hold 6.5 mV of wiring and 9.5 to 9.9 mV of mismatch for M0, and 1.7 mV of wiring and 9.1 mV of mismatch for M1.

4 The code-000 hit
==================

A 25 fC hit on a channel at code 000 must stay below the pulse that an enabled channel gives for the least charge of the range (3 fC), so that a dead channel never looks like a hit. ``tests/test_benches.py`` holds this limit on the schematic at the five corners in CI, with a case just past it. On the code of commit d651630 it gave 3.33 against 6.47 mV at tt, 3.32 against 6.38 mV at ss_hot_rhigh, 2.89 against 5.84 mV at ss_hot_rlow, 3.50 against 7.36 mV at ff_cold_rhigh and 3.17 against 6.69 mV at ff_cold_rlow. After extraction the code bench gave 2.29 to 2.79 mV at the corners (section 1, and 2.285 to 2.794 mV in the CI run) and 2.13 to 4.72 mV at the crossings; the 3 fC pulse is not measured at the crossings.

At code 000 M5 is off and VGS0 falls by about 120 mV while X stays where M8 sets it, so M1 leaves saturation at the fast, hot, 1.14 V crossings (design review, finding 25). The margin deck of ``sylph.crossings`` with ``alterparam code=0`` added before its operating point, on the extracted netlist (supply 0.277 and 0.331 mA), gave M1 -51.1 mV at ff_hot_lowv_rhigh and -45.8 mV at ff_hot_lowv_rlow, and M0 88.4 and 90.0 mV. The 50 mV rule is read at the nominal code 111, where the specification holds, and code 000 is judged by the off-state hit.

5 Faults in the sign-off run
============================

The faults check of the sign-off run of section 1 (777 s) gave the results below.

=========================  =================================  ==============================================================
fault                      caught by                          figure
=========================  =================================  ==============================================================
rf_segment_open            lvs                                caught
feedback_short             lvs                                caught
poly_spacing               drc                                caught
guard_ring                 ``make layout-check``              guard ring: FAIL
table_corner               ``make test-lookup``               ID/W at mos_ss not below mos_tt
least_for_greatest         ``make test-size``                 greatest value not picked
input_w_halved             ``make check-op``                  75 of 150 comparisons over their bound, M0 gm +36.0% at most
input_w_halved_bandwidth   spec:bandwidth                     144.07 MHz at ss_hot_rhigh, below the 150 MHz row
input_w_halved_jitter      not caught                         30.82 ps at ss_hot_rhigh, inside the 40 ps row
aux_resistor               ``make check-op``                  90 of 150 comparisons over their bound, M5 ID -38.4% at most
aux_resistor_supply        not caught                         1.944 mA at ff_cold_rlow, inside the 2.0 mA row
=========================  =================================  ==============================================================

input_w_halved_jitter and aux_resistor_supply stand in ``signoff/pending`` as ``preamp:faults:input_w_halved_jitter`` and ``preamp:faults:aux_resistor_supply``, and the run ended SIGNOFF OPEN on them alone. ``make check-op`` now runs all 15 points, so each of its faults misses at the crossings as well as at the corners.

6 What the extraction leaves out
================================

Magic's rc extraction gives the wiring's resistance and its capacitance to the substrate and between nets, and signoff adds the gate-poly resistance. It does not model the following.

- Coupling to the bodies of the poly resistors: an rppd's body terminal is tied to VSS in the model, and the capacitance from a wire over a resistor to the resistor's poly is not extracted as such.
- The substrate as a resistive network: every substrate contact and the guard rings are one VSS node, so noise or signal carried through the substrate between devices is not seen.
- The junction capacitance of the n-wells and of the guard rings, which sit on VDD and VSS.
- Inductance of the wiring and of the supply and ground paths.
- Resistance and capacitance inside the MIM capacitors beyond the kit's model.
