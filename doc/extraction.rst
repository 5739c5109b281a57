==========================================
Figures after extraction and the crossings
==========================================

Every figure of the preamplifier is measured on the rc-extracted layout that ``signoff run`` writes (Magic's extraction with wire resistance and capacitance and gate-poly resistance). ``signoff run signoff/preamp.toml`` runs the rows of the specification at the five sign-off corners, and the supply and code benches as stretch rows without a bound that gate nothing. ``make crossings`` (``python -m sylph.crossings``) runs every bench on the same extracted netlist at the ten crossings of ``designs/preamp_3p4.toml``, reads VDS - vdsat of every finger of M0 and M1, and draws 40 fixed-seed mismatch samples (seed 1; MOS, rppd and MIM) at every crossing whose least margin lies within 10 mV of the least of all, outside CI.

The figures of sections 1, 5 and 7 come from ``signoff run signoff/preamp.toml`` on commit a6d343e, on 2026-12-24. It passed lock, drc, lvs, pex and spec (14 of 14 rows, 1281 s) and ended SIGNOFF OPEN on the two fault entries of section 5 (2105 s wall in all). This design is the re-sized design with transmission-gate switches (``doc/sizing.rst``, section 4) with the repairs of section 7: R_aux and R_aux6 of unit resistors, one VDD point, and a low-pass on each code line. Its extracted netlist was copied and ``python -m sylph.crossings --netlist COPY --jobs 2`` (the second step of ``make crossings``) ran on it for section 2. The sign-off corners were not run through ``python -m sylph.crossings --points corner`` on this design, so the schematic figures and the corner margins of M0 and M1 after extraction are not given. The runs of sections 3 and 4 name their own commits.

1 Every figure at the sign-off corners
======================================

The figures of the extracted layout are listed below. The supply and code figures have no limit in the specification. The project bounds the code-000 hit (section 4), the coupling of G0 at 0.00237 fC/mV, the settling after a code change at 200 ns and VDD to OUT with the code lines on VDD at 0.339 V/V (section 7). supply_step_mv is the greatest excursion of OUT after a 10 mV VDD step and supply_peak_vv the peak of V(OUT)/V(VDD), and code_step_fc and coupling_fc_mv are the code bench's charge equivalents of a G0 step and of 1 mV on G0.

================  ============  ============  ============  =============  ============
figure            tt            ss_hot_rhigh  ss_hot_rlow   ff_cold_rhigh  ff_cold_rlow
================  ============  ============  ============  =============  ============
idd_ma            1.209         1.063         1.231         1.199          1.396
bw_mhz            210.3         182.2         204.5         224.3          252.9
pm_deg            67.0          67.7          68.8          64.3           65.3
rise_8fc_ns       0.746         0.794         0.737         0.751          0.703
jitter_8fc_ps     22.23         25.62         25.45         18.69          18.65
jitter_thresh_ps  29.89         33.28         32.33         27.09          26.35
supply_step_mv    2.67          2.63          2.75          2.67           2.76
supply_peak_vv    0.297         0.301         0.302         0.304          0.299
lines_peak_vv     0.297         0.301         0.302         0.303          0.299
idd_off_ma        0.280         0.248         0.296         0.264          0.316
off_hit_mv        2.69          2.74          2.28          2.83           2.44
code_step_fc      70.9          64.6          64.0          77.6           77.6
code_settle_ns    37.2          43.8          36.9          37.2           31.2
coupling_fc_mv    0.000248      0.000218      0.000266      0.000238       0.000291
================  ============  ============  ============  =============  ============

lines_peak_vv is the peak of V(OUT)/V(VDD) with the code lines on VDD, and code_settle_ns the time after G0 falls (111 to 110) from which OUT stays within 1 mV of its end. The linearity over 3 to 25 fC is 1.02 to 1.29% and over 3 to 40 fC 1.98 to 2.49% (worst at ss_hot_rhigh), and the baseline sigma over 40 samples at tt is 1.575 mV.

Against the sizing's predictions (``doc/sizing.rst``, section 5), the extracted bandwidth is 14 to 20% lower, the phase margin 3.0 to 4.1 deg lower and the jitter at 40% 1.1 to 2.1 ps higher. These differences hold the model's own error (``make check-op`` puts the bandwidth of the schematic netlist 4.7 to 8.5% below the prediction at the corners) as well as the wiring. The supply current falls by 4 to 5% (1.209 against 1.264 mA at tt), as on the designs before; its cause was not traced. The stretch jitter row (20 ps) is missed at tt and at both hot corners. The jitter where a discriminator fires, 3.0 mV above the baseline, is 26.4 to 33.3 ps, 1.27 to 1.45 times the 40% figure.

Start-up from a 1 us VDD ramp leaves every node within 0.011 mV of its operating point at 3 ms (code 111, worst at ff_cold_rlow) and 0.0005 mV (code 000), and the bias nodes within 0.091 mV (code 111) and 0.038 mV (code 000) 2 us after the ramp. The bias nodes enter their 10 mV band 979.5 to 979.7 ns (code 111) and 991.8 ns (code 000) after the ramp starts, so the bias follows VDD up the ramp. The last node of all at code 111 is an inner node of the NOR's pMOS stack, which only leakage holds. It enters its band 0.20 to 1.12 ms after the start (367 us at tt), and at code 000 the last node is a gate at VDD, at 991.9 ns.

2 Crossings
===========

The crossings run took 6954 s wall for 70 bench runs and 12 margin runs, on two cores, while the sign-off run and tests shared the machine. The figures at each crossing are listed below, with the least VDS - vdsat over the fingers of M0 and M1.

====================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
crossing              mA      MHz     deg     gain    lin25   lin40   ps      step    M0 mV   M1 mV
====================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
ff_hot_lowv_rhigh     1.129   169.1   69.8    29.31   1.05    2.04    25.45   2.51    69.0    65.5
ff_hot_lowv_rlow      1.309   190.4   70.6    27.40   0.89    1.72    25.29   2.63    66.1    74.4
ss_cold_lowv_rhigh    0.947   216.1   63.7    39.55   1.62    3.28    19.85   2.95    125.0   269.1
ss_cold_lowv_rlow     1.099   242.0   65.1    36.28   1.41    2.80    19.71   3.06    120.6   277.0
ff_cold_highv         1.511   266.7   64.6    39.68   0.92    1.77    18.24   2.64    112.5   164.7
ss_hot_lowv           0.972   171.0   68.4    30.34   1.45    2.82    26.44   2.77    93.6    172.1
sf_rhigh              1.147   203.5   66.1    36.61   1.38    2.71    22.18   2.59    108.5   190.4
sf_rlow               1.332   229.0   67.1    33.92   1.18    2.29    22.06   2.70    104.6   199.1
fs_rhigh              1.106   199.2   66.4    34.63   1.16    2.25    22.24   2.65    100.8   128.6
fs_rlow               1.284   224.7   67.3    32.25   0.99    1.90    22.13   2.75    97.5    136.6
====================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The columns are supply current, bandwidth, phase margin, loop gain at 1 kHz, linearity over 3 to 25 fC and 3 to 40 fC (%), jitter at 8 fC, the supply-step excursion (mV) and the two margins. ``build/crossings/report.txt`` also holds the rise time and the code figures. The 10% to 90% rise lies between 0.695 and 0.808 ns, the code-000 hit between 2.12 and 5.13 mV, the coupling of 1 mV on G0 between 0.00020 and 0.00031 fC, and the settling after a code change between 32.1 and 43.0 ns.

Every crossing meets every binding row. The least of each is listed below with the limit.

================  =================================  ===============
row               worst crossing                     limit
================  =================================  ===============
supply current    1.511 mA at ff_cold_highv          at most 2.0 mA
bandwidth         169.1 MHz at ff_hot_lowv_rhigh     at least 150 MHz
phase margin      63.7 deg at ss_cold_lowv_rhigh     at least 50 deg
jitter at 8 fC    26.44 ps at ss_hot_lowv            at most 40 ps
linearity 25 fC   1.62% at ss_cold_lowv_rhigh        at most 5%
================  =================================  ===============

The least margins are 65.5 mV on M1 at ff_hot_lowv_rhigh and 66.1 mV on M0 at ff_hot_lowv_rlow. Both fast, hot, 1.14 V crossings lie within 10 mV of the least, and 40 samples were drawn at each. At ff_hot_lowv_rhigh M0 keeps 59.5 mV at least (64.2 mV mean) and M1 58.3 mV (64.2 mV); at ff_hot_lowv_rlow M0 keeps 56.1 mV (61.1 mV) and M1 67.1 mV (72.9 mV). The smallest saturation margin is therefore 56.1 mV on M0 at ff_hot_lowv_rlow with mismatch, and 65.5 mV on M1 at ff_hot_lowv_rhigh without.

Against the crossings run of the design before the repairs (3dd4f17, step 6 of section 3), the bandwidth falls by 0.1 to 1.0 MHz (169.9 to 169.1 MHz at ff_hot_lowv_rhigh, the least), the least phase margin rises from 62.9 to 63.7 deg, and the coupling of G0 falls from 0.024 to 0.032 fC/mV to 0.00020 to 0.00031 fC/mV. The stretch jitter row (20 ps) is missed at seven crossings. No crossing is kept as a corner of its own, since none fails.


3 Saturation margins
====================

M0 and M1 must each keep 50 mV of VDS - vdsat at every corner and crossing after extraction, and over 40 mismatch samples at the crossings where the margins are least. X is set by the replica bias of ``doc/sizing.rst``, section 3, and the sizing holds each device's predicted margin at 50 mV plus an allowance for the wiring and for mismatch, 17 mV for M0 and 11 mV for M1 (``[saturation_allowance]`` in the design file). The margins are least at the two fast, hot, 1.14 V crossings, where they are listed below in mV. The predictions come from ``make size`` on commit 40f2deb, which gives the design of 3dd4f17, and the other columns from the crossings run of section 2.

==================  ======  ==========  ==========  =================  =================
crossing            device  predicted   extracted   least of samples   mean of samples
==================  ======  ==========  ==========  =================  =================
ff_hot_lowv_rhigh   M0      74.6        69.6        60.1               65.4
ff_hot_lowv_rhigh   M1      66.6        64.8        57.1               62.9
ff_hot_lowv_rlow    M0      72.5        66.8        57.0               62.4
ff_hot_lowv_rlow    M1      75.8        73.4        65.8               71.5
==================  ======  ==========  ==========  =================  =================

The wiring takes 5.0 to 5.7 mV from M0 and 1.8 to 2.4 mV from M1, and mismatch takes a further 9.5 to 9.8 mV from M0 and 7.6 to 7.7 mV from M1 (the extracted margin less the least sample). Where each margin is least, the two together take 15.5 mV from M0 (ff_hot_lowv_rlow) and 9.5 mV from M1 (ff_hot_lowv_rhigh), both within their allowances of 17 and 11 mV. On the design before, M1 took 11.2 mV there, 0.2 mV more than its allowance. M1 sits beside M0 and OUT runs 1.5 um wide, so that X and OUT lose little along their tracks (``doc/layout.rst``, section 7).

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
5 switches widened 1.75 times (d651630)                 67.3 / 63.0    64.7 / 71.6    M0 53.2 (rlow), M1 53.3 (rhigh)    met at every point
6 transmission gates, re-sized (3dd4f17)                69.6 / 64.8    66.8 / 73.4    M0 57.0 (rlow), M1 57.1 (rhigh)    met at every point
7 repairs of the preamplifier (a6d343e)                 69.0 / 65.5    66.1 / 74.4    M0 56.1 (rlow), M1 58.3 (rhigh)    met at every point (section 2)
======================================================  =============  =============  =================================  ===============================================

The allowances of step 4 are the model's margin less the extracted one, plus the extracted margin less the least sample, taken from the runs of steps 2 and 3. They hold 6.5 mV of wiring and 9.5 to 9.9 mV of mismatch for M0, and 1.7 mV of wiring and 9.1 mV of mismatch for M1.

4 The code-000 hit
==================

A 25 fC hit on a channel at code 000 must stay below the pulse that an enabled channel gives for the least charge of the range (3 fC). This holds at the sign-off corners. At mos_ss, -40 C, 1.14 V S_rst is nearly off, and a parked channel there still gives a positive pulse like a hit. At rppd bcs a 40 fC hit gives a larger pulse than an enabled channel's 3 fC hit, so code 000 does not mask a channel at that crossing. ``tests/test_benches.py`` holds this limit on the schematic at the five corners in CI, with a case just past it. On the code of commit d651630 it gave 3.33 against 6.47 mV at tt, 3.32 against 6.38 mV at ss_hot_rhigh, 2.89 against 5.84 mV at ss_hot_rlow, 3.50 against 7.36 mV at ff_cold_rhigh and 3.17 against 6.69 mV at ff_cold_rlow. After extraction the code bench gave 2.29 to 2.79 mV at the corners (section 1, and 2.285 to 2.794 mV in the CI run) and 2.13 to 4.72 mV at the crossings; the 3 fC pulse is not measured at the crossings.

On the re-sized design (commit 3dd4f17) the code bench gave 2.28 to 2.84 mV after extraction at the corners and 2.12 to 5.09 mV at the crossings, and with the repairs (a6d343e) 2.28 to 2.83 mV at the corners (section 1) and 2.12 to 5.13 mV at the crossings (section 2). The CI test of the limit on the schematic passed on both. The figures of the previous paragraph and the margins below belong to the design of d651630 and were not measured again.

At code 000 M5 is off and VGS0 falls by about 120 mV while X stays where M8 sets it, so M1 leaves saturation at the fast, hot, 1.14 V crossings (design review, finding 25). The margin deck of ``sylph.crossings`` with ``alterparam code=0`` added before its operating point, on the extracted netlist (supply 0.277 and 0.331 mA), gave M1 -51.1 mV at ff_hot_lowv_rhigh and -45.8 mV at ff_hot_lowv_rlow, and M0 88.4 and 90.0 mV. The 50 mV rule is read at the nominal code 111, where the specification holds, and code 000 is judged by the off-state hit.

5 Faults in the sign-off run
============================

The faults check of the sign-off run of section 1 (823 s) gave the results below.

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
input_w_halved_bandwidth   spec:bandwidth                     143.27 MHz at ss_hot_rhigh, below the 150 MHz row
input_w_halved_jitter      not caught                         30.69 ps at ss_hot_rhigh, inside the 40 ps row
aux_resistor               ``make check-op``                  90 of 150 comparisons over their bound, M5 ID -38.5% at most
aux_resistor_supply        not caught                         1.950 mA at ff_cold_rlow, inside the 2.0 mA row
=========================  =================================  ==============================================================

input_w_halved_jitter and aux_resistor_supply stand in ``signoff/pending`` as ``preamp:faults:input_w_halved_jitter`` and ``preamp:faults:aux_resistor_supply``, and the run ended SIGNOFF OPEN on them alone. ``make check-op`` runs all 15 points, so each of its faults misses at the crossings as well as at the corners. The aux_resistor patch halves every unit of R_aux, and R_aux6 keeps its units.

6 What the extraction leaves out
================================

Magic's rc extraction gives the wiring's resistance and its capacitance to the substrate and between nets, and signoff adds the gate-poly resistance. It does not model the following.

- Coupling to the bodies of the poly resistors: an rppd's body terminal is tied to VSS in the model, and the capacitance from a wire over a resistor to the resistor's poly is not extracted as such.
- The substrate as a resistive network: every substrate contact and the guard rings are one VSS node, so noise or signal carried through the substrate between devices is not seen.
- The junction capacitance of the n-wells and of the guard rings, which sit on VDD and VSS.
- Inductance of the wiring and of the supply and ground paths.
- Resistance and capacitance inside the MIM capacitors beyond the kit's model.

7 The preamplifier repairs, before and after
============================================

The repairs built R_aux and R_aux6 from units of one rppd, gave R_aux, R_aux6, R_8, R_b, C_PB and the n-wells one VDD point, and put a low-pass inside the block on each code line (``doc/sizing.rst``, section 4, and ``doc/layout.rst``, section 6). The table below gives the worst figure over the five corners before and after. Before is the design of commit 41b4a0a, whose sizing and layout are those of 3dd4f17: its figures come from the sign-off run on 3dd4f17, and those with the code lines on VDD from ``signoff sim signoff/preamp.toml supply`` on the extracted layout of 41b4a0a. After is the run of section 1.

======================================  ==============================  ==============================
figure                                  before                          after (a6d343e)
======================================  ==============================  ==============================
coupling of 1 mV on G0 into OUT         0.0305 fC/mV at ss_hot_rlow     0.000291 fC/mV at ff_cold_rlow
code change 111 to 110, excursion       184.6 fC at ff_cold_rlow        77.6 fC at ff_cold_rlow
code change, settling to 1 mV           not measured                    43.8 ns at ss_hot_rhigh
VDD to OUT peak, code lines steady      0.321 V/V at ff_cold_rhigh      0.304 V/V at ff_cold_rhigh
VDD to OUT peak, code lines on VDD      0.372 V/V at ff_cold_rhigh      0.303 V/V at ff_cold_rhigh
10 mV VDD step, excursion of OUT        2.77 mV at ff_cold_rlow         2.76 mV at ff_cold_rlow
supply current                          1.390 mA at ff_cold_rlow        1.396 mA at ff_cold_rlow
bandwidth                               182.8 MHz at ss_hot_rhigh       182.2 MHz at ss_hot_rhigh
phase margin                            63.4 deg at ff_cold_rhigh       64.3 deg at ff_cold_rhigh
jitter at 8 fC, 40%                     25.72 ps at ss_hot_rhigh        25.62 ps at ss_hot_rhigh
linearity 3 to 25 fC                    1.32% at ss_hot_rhigh           1.29% at ss_hot_rhigh
baseline sigma (tt, 40 samples)         1.504 mV                        1.575 mV
area                                    22350 um2                       26392 um2
======================================  ==============================  ==============================

The coupling of G0 into OUT falls 110, 129, 115, 100 and 88 times at tt, ss_hot_rhigh, ss_hot_rlow, ff_cold_rhigh and ff_cold_rlow, against the tenfold fall that the code_coupling row holds (at most 0.00237 fC/mV, a tenth of the least figure before). With the code lines on VDD, VDD to OUT no longer rises above its figure with the lines steady, and the supply_lines_gain_peak row holds it at 0.339 V/V. The code lines drive no switch gate since the transmission-gate switches, so the figures before are already far below those of the design with nMOS switches (0.63 fC/mV and 0.55 V/V at tt). The binding rows keep their margins within 0.6 MHz of bandwidth and 0.1 ps of jitter, and the phase margin gains 0.9 deg. The block is 18% larger, almost all of it in height (86.59 against 74.50 um), for the guarded lanes of the code lines, the empty lanes beside FB and NC and the n-well bus, while the filters sit at the right end of the resistor row, within the length of the transistor row. The area stretch row (20000 um2), missed before, is missed by more.
