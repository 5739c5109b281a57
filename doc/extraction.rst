==========================================
Figures after extraction and the crossings
==========================================

Every figure of the preamplifier is measured on the rc-extracted layout that ``signoff run`` writes (Magic's extraction with wire resistance and capacitance and gate-poly resistance). ``signoff run signoff/preamp.toml`` runs the rows of the specification at the five sign-off corners, and the supply and code benches as stretch rows without a bound that gate nothing. ``make crossings`` (``python -m sylph.crossings``) runs every bench on the same extracted netlist at the ten crossings of ``designs/preamp_3p4.toml``, reads VDS - vdsat of every finger of M0 and M1, and draws 40 fixed-seed mismatch samples (seed 1; MOS, rppd and MIM) at every crossing whose least margin lies within 10 mV of the least of all, outside CI.

The figures of sections 1 and 2 come from the following runs on the code of commit d651630 (the replica bias of X with the switches widened 1.75 times). ``signoff run signoff/preamp.toml`` took 22 min 16 s wall and passed lock, drc, lvs, pex and spec (7 of 7 rows, 687 s); its faults check is described in section 5. The extracted netlist of that run was copied to ``build/xnet/preamp.spice``, and ``python -m sylph.crossings --netlist build/xnet/preamp.spice --jobs 3`` (the second step of ``make crossings``) ran on it. ``python -m sylph.crossings --points corner`` ran every bench at the five sign-off corners, once on the netlist that xschem writes (``build/netlist/preamp.spice``, schematic) and once on the extracted netlist. The runs of section 3 name their own commits.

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

The plan asks both M0 and M1 to keep 50 mV of VDS - vdsat at every corner and crossing after extraction, also over 40 mismatch samples at the worst crossing. The hand-sized bias, with X fixed by a resistor ratio, missed it: after extraction M0 kept 45.6 mV at ss_hot_lowv and M1 48.3 mV at ff_hot_lowv_rhigh, and 40 samples at ss_hot_lowv left M0 34.7 mV (``make crossings`` on commit ca2d42a). The design was mended with the first remedy of the plan, a bias for X that follows VGS0 from a replica of the input device (``doc/sizing.rst``, section 3; design review, section 5), and the sizing now sizes to 50 mV plus an allowance per device, learned from these runs.

Each step is listed below. The margins are the least over the fingers of each device, on the extracted netlist of ``signoff run --only drc,lvs,pex``, from the margin deck of ``sylph.crossings`` run at the named crossings; the samples draw MOS, rppd and MIM mismatch except in the runs of ca2d42a and of step 1, which drew MOS mismatch alone. rhigh and rlow are ff_hot_lowv_rhigh and ff_hot_lowv_rlow.

========================================================  ====================  ====================  ====================
step                                                      rhigh M0 / M1 (mV)    rlow M0 / M1 (mV)     40 samples, least
========================================================  ====================  ====================  ====================
hand-sized bias (ca2d42a)                                 59.8 / 48.3           51.0 / 61.3           M0 34.7 (ss_hot_lowv)
1: replica bias, allowances 19 and 11 mV, M7 3 x 2 um     63.4 / 56.0           60.7 / 62.1           M0 50.6, M1 42.6 (rhigh)
2: allowances 21 and 17 mV, M7 10 x 2 um, M1 gm/ID 22     69.4 / 63.3           64.8 / 72.2           M0 53.6, M1 54.6 (rhigh)
2 with M1 beside M0 and OUT 1.5 um wide                   71.9 / 69.0           67.8 / 79.1           not run
3: 4 um fingers, M7 5 x 4 um at 30 uA                     69.9 / 68.6           66.4 / 78.3           M0 56.9, M1 70.8 (rlow)
4: allowances learned again, 17 and 11 mV (fd939b7)       67.3 / 63.4           64.6 / 72.0           M0 54.7 (rlow), M1 54.3 (rhigh)
========================================================  ====================  ====================  ====================

Step 1 missed on M1 with mismatch, because M7 at 3 fingers of 2 um moved X by its own mismatch. Step 2 met the margins, but its higher VGS0 made the switches 263 fingers of 2 um long and the block 27066 um2, above the 20000 um2 stretch row. Its layout showed where extraction takes the margin at mos_ff, 85 C, 1.14 V, rppd bcs: M0's drains sat 8 mV below M1's source along X, OUT at M1's drains 8.4 mV below R1's end along a 0.3 um track (122 Ohm), and M0's sources 4.4 mV above VSS. Moving M1 beside M0 and widening OUT gave back 2.5 mV to M0 and 5.7 mV to M1 (``doc/layout.rst``, section 7). Step 3 used 4 um fingers for the switches and the cascode; it met the margins with 15821 um2. On step 3's layout extraction took 6.1 to 6.5 mV from M0 and 0.9 to 1.7 mV from M1, less than the first allowances assumed, so step 4 learned them again from step 3 and the runs of step 2: 17 mV for M0 (6.5 mV of wiring and 9.5 to 9.9 mV of mismatch) and 11 mV for M1 (1.7 mV and 9.1 mV). With these the sizing chose gm/ID 11 instead of 10.5 and I_R1 130 instead of 160 uA, with 1.3 ps less predicted jitter at tt.

On step 4, make crossings on commit fd939b7 met the margins at every crossing and with mismatch, but left the bandwidth at 146.1 MHz at ss_cold_lowv_rlow. The switches were then widened 1.75 times (``doc/sizing.rst``, section 2), which changes no operating point, and the runs of section 2 are on that design.

4 The code-000 hit
==================

A 25 fC hit on a channel at code 000 must stay below the pulse that an enabled channel gives for the least charge of the range (3 fC), so that a dead channel never looks like a hit. ``tests/test_benches.py`` holds this limit on the schematic at the five corners in CI, with a case just past it. On the code of commit d651630 it gave 3.33 against 6.47 mV at tt, 3.32 against 6.38 mV at ss_hot_rhigh, 2.89 against 5.84 mV at ss_hot_rlow, 3.50 against 7.36 mV at ff_cold_rhigh and 3.17 against 6.69 mV at ff_cold_rlow. After extraction the code bench gave 2.28 to 2.79 mV at the corners and 2.13 to 4.72 mV at the crossings; the 3 fC pulse is not measured at the crossings.

At code 000 M5 is off and VGS0 falls by about 120 mV while X stays where M8 sets it, so M1 leaves saturation at the fast, hot, 1.14 V crossings (design review, finding 25). The margin deck of ``sylph.crossings`` with ``alterparam code=0`` added before its operating point, on the extracted netlist (supply 0.277 and 0.331 mA), gave M1 -51.1 mV at ff_hot_lowv_rhigh and -45.8 mV at ff_hot_lowv_rlow, and M0 88.4 and 90.0 mV. The 50 mV rule is read at the nominal code 111, where the specification holds, and code 000 is judged by the off-state hit.

5 Faults in the sign-off run
============================

In the sign-off run of section 1 the faults check caught rf_segment_open and feedback_short (lvs), poly_spacing (drc), guard_ring (layout check), table_corner (``make test-lookup``), least_for_greatest (``make test-size``), input_w_halved and aux_resistor (``make check-op``), and input_w_halved_bandwidth: with M0's finger width halved the bandwidth fell to 149.72 MHz at ss_hot_rhigh, 0.28 MHz below the row. The row ``preamp:faults:input_w_halved_bandwidth`` therefore left ``signoff/pending``. input_w_halved_jitter stays open there: the fault raises the jitter to 29.2 ps at ss_hot_rhigh, inside the 40 ps row. The run ended SIGNOFF FAIL only because the pending row of the caught fault was still listed.

6 What the extraction leaves out
================================

Magic's rc extraction gives the wiring's resistance and its capacitance to the substrate and between nets, and signoff adds the gate-poly resistance. It does not model the following.

- Coupling to the bodies of the poly resistors: an rppd's body terminal is tied to VSS in the model, and the capacitance from a wire over a resistor to the resistor's poly is not extracted as such.
- The substrate as a resistive network: every substrate contact and the guard rings are one VSS node, so noise or signal carried through the substrate between devices is not seen.
- The junction capacitance of the n-wells and of the guard rings, which sit on VDD and VSS.
- Inductance of the wiring and of the supply and ground paths.
- Resistance and capacitance inside the MIM capacitors beyond the kit's model.
