==========================================
Figures after extraction and the crossings
==========================================

Every figure of the preamplifier is measured on the rc-extracted layout that ``signoff run`` writes (Magic's extraction with wire resistance and capacitance and gate-poly resistance). ``signoff run signoff/preamp.toml`` runs the rows of the specification at the five sign-off corners, and the supply and code benches as stretch rows without a bound that gate nothing. ``make crossings`` (``python -m sylph.crossings``) runs every bench on the same extracted netlist at the ten crossings of ``designs/preamp_3p4.toml``, reads VDS - vdsat of every finger of M0 and M1, and draws 40 fixed-seed mismatch samples (seed 1; MOS, rppd and MIM) at every crossing whose least margin lies within 10 mV of the least of all, outside CI.

The figures of sections 1 and 2 come from the following runs on the code of commit d651630 (the replica bias of X with the switches widened 1.75 times). ``signoff run signoff/preamp.toml`` took 22 min 16 s wall and passed lock, drc, lvs, pex and spec (7 of 7 rows, 687 s); its faults check is described in section 5. The extracted netlist of that run was copied to ``build/xnet/preamp.spice``, and ``python -m sylph.crossings --netlist build/xnet/preamp.spice --jobs 3`` (the second step of ``make crossings``) ran on it. ``python -m sylph.crossings --points corner`` ran every bench at the five sign-off corners, once on the netlist that xschem writes (``build/netlist/preamp.spice``, schematic) and once on the extracted netlist. The runs of section 3 name their own commits. The CI run is ``.ci/run`` on a clean clone of commit 419b95c on 2026-12-23 (make test 1748 s wall). Its sizing, layout and ``signoff run`` give the design of d651630 again: the same sizing, a block of 16122 um2, and the spec figures of the extracted column of section 1 within one step of the last digit shown.

1 Every figure at the sign-off corners
======================================

The figures are listed below as schematic / extracted. The supply and code figures have no limit in the specification; the code-000 hit has the project's own limit (section 4). supply_dc_mv is the DC change of OUT for the 10 mV VDD step, and code_step_fc and coupling_fc_mv the code bench's charge equivalents of a G0 step and of 1 mV on G0. The margins are the least VDS - vdsat over the fingers of M0 and M1.

===============  ===============  ===============  ===============  ===============  ===============
figure           tt               ss_hot_rhigh     ss_hot_rlow      ff_cold_rhigh    ff_cold_rlow   
===============  ===============  ===============  ===============  ===============  ===============
idd_ma           1.289 / 1.231    1.129 / 1.083    1.315 / 1.253    1.276 / 1.221    1.495 / 1.420  
bw_mhz           244.7 / 207.6    212.0 / 180.8    239.1 / 204.5    263.2 / 219.7    297.4 / 249.0  
pm_deg           69.4 / 67.4      70.2 / 68.0      71.0 / 68.8      66.6 / 64.8      67.6 / 65.6    
loop_gain_1k     34.63 / 33.13    32.53 / 31.30    30.36 / 29.08    41.86 / 39.97    39.05 / 37.07  
lin_25fc_pct     1.13 / 1.08      1.28 / 1.21      1.11 / 1.06      1.14 / 1.09      0.97 / 0.94    
lin_40fc_pct     2.17 / 2.08      2.46 / 2.31      2.12 / 2.01      2.19 / 2.10      1.85 / 1.80    
rise_8fc_ns      0.668 / 0.752    0.698 / 0.800    0.660 / 0.743    0.673 / 0.757    0.638 / 0.709  
jitter_8fc_ps    20.71 / 21.79    23.47 / 25.02    23.69 / 24.78    17.40 / 18.40    17.67 / 18.33  
supply_step_mv   4.45 / 4.51      4.35 / 4.40      4.44 / 4.52      4.59 / 4.61      4.67 / 4.73    
supply_dc_mv     1.085 / 1.117    1.118 / 1.145    1.204 / 1.232    0.983 / 1.017    1.057 / 1.094  
idd_off_ma       0.296 / 0.292    0.261 / 0.258    0.313 / 0.308    0.279 / 0.275    0.334 / 0.330  
off_hit_mv       3.33 / 2.67      3.32 / 2.73      2.89 / 2.29      3.50 / 2.79      3.17 / 2.42    
code_step_fc     168.9 / 148.3    158.5 / 142.4    166.7 / 148.9    163.4 / 144.1    174.9 / 151.8  
coupling_fc_mv   0.633 / 0.634    0.559 / 0.585    0.553 / 0.578    0.723 / 0.697    0.730 / 0.698  
M0 margin mV     104.6 / 99.4     103.1 / 98.5     100.8 / 95.5     113.0 / 107.9    109.7 / 103.9  
M1 margin mV     162.4 / 160.8    167.9 / 166.4    176.9 / 175.0    162.4 / 161.3    170.4 / 168.9  
===============  ===============  ===============  ===============  ===============  ===============

Extraction takes 14 to 17% of the bandwidth, adds 0.7 to 1.6 ps of jitter, lowers the phase margin by 1.8 to 2.2 deg and takes 4.6 to 5.8 mV of M0's margin and 1.1 to 1.9 mV of M1's. The supply current falls by 4 to 5% (1.231 against 1.289 mA at tt); its cause was not traced. The spec rows of the sign-off run agree with the extracted column: 1.420 mA (ff_cold_rlow), 180.8 MHz (ss_hot_rhigh), 64.8 deg (ff_cold_rhigh), 25.02 ps (ss_hot_rhigh), 1.21% (ss_hot_rhigh), and a baseline sigma of 1.155 mV over 40 samples at tt. The stretch jitter row (20 ps) is missed at tt and at both hot corners. With 40 mismatch samples at each corner whose margin lies within 10 mV of the least, M0 keeps 83.2 mV at least (ss_hot_rlow) and M1 150.4 mV (tt).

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

The faults check of the CI run (458 s) gave the results below. The sign-off run of section 1 gave the same, and it ended SIGNOFF FAIL only because the pending row of the caught bandwidth fault was still listed then.

=========================  =================================  ==============================================================
fault                      caught by                          figure in the CI run
=========================  =================================  ==============================================================
rf_segment_open            lvs                                12 rppd in the layout against 11 in the schematic
feedback_short             lvs                                ports OUT and FB shorted
poly_spacing               drc                                4 SalBlock-to-contact spacings below 0.20 um
guard_ring                 ``make layout-check``              guard ring: FAIL
table_corner               ``make test-lookup``               ID/W at mos_ss not below mos_tt
least_for_greatest         ``make test-size``                 greatest value not picked
input_w_halved             ``make check-op``                  24 misses, gm0 24.3 to 26.0% under its prediction
input_w_halved_bandwidth   spec:bandwidth                     149.72 MHz at ss_hot_rhigh, 0.28 MHz below the row
input_w_halved_jitter      not caught                         29.19 ps at ss_hot_rhigh, inside the 40 ps row
aux_resistor               ``make check-op``                  30 misses, M5's ID 53.5 to 62.4% above its prediction
=========================  =================================  ==============================================================

input_w_halved_jitter stands in ``signoff/pending`` as ``preamp:faults:input_w_halved_jitter``, and the CI run ended SIGNOFF OPEN on it alone. The entry aux_resistor_supply, which applies the aux_resistor patch and expects spec:supply_current to fail, was added after that run. In ``.ci/run`` on a clean clone of commit 36eb888 it was not caught (1.984 mA at ff_cold_rlow, inside the 2.0 mA row), and it stands in ``signoff/pending`` as ``preamp:faults:aux_resistor_supply``.

6 What the extraction leaves out
================================

Magic's rc extraction gives the wiring's resistance and its capacitance to the substrate and between nets, and signoff adds the gate-poly resistance. It does not model the following.

- Coupling to the bodies of the poly resistors: an rppd's body terminal is tied to VSS in the model, and the capacitance from a wire over a resistor to the resistor's poly is not extracted as such.
- The substrate as a resistive network: every substrate contact and the guard rings are one VSS node, so noise or signal carried through the substrate between devices is not seen.
- The junction capacitance of the n-wells and of the guard rings, which sit on VDD and VSS.
- Inductance of the wiring and of the supply and ground paths.
- Resistance and capacitance inside the MIM capacitors beyond the kit's model.
