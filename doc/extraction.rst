==========================================
Figures after extraction and the crossings
==========================================

Every figure of the preamplifier is measured on the rc-extracted layout that ``signoff run`` writes (Magic's extraction with wire resistance and capacitance and gate-poly resistance). ``signoff run signoff/preamp.toml`` runs the rows of the specification at the five sign-off corners, and since this change also the supply and code benches, as stretch rows without a bound that gate nothing. ``make crossings`` (``python -m sylph.crossings``) runs every bench on the same extracted netlist at the ten crossings of ``designs/preamp_3p4.toml`` and reads VDS - vdsat of every finger of M0 and M1, outside CI.

The figures below come from the following runs on the layout of commit 669d352 (unchanged since): the sign-off run of ``doc/layout.rst`` for op, ac, loop, charge and jitter after extraction; ``signoff sim signoff/preamp.toml BENCHES --schematic --corner C`` for the schematic at each corner; ``signoff sim signoff/preamp.toml supply code --corner C`` for the supply and code benches after extraction; and ``make crossings`` on the code of commit ca2d42a.

1 Every figure at the sign-off corners
======================================

The figures are listed below as schematic / extracted. The supply and code figures have no limit in the specification; the code-000 hit has the project's own limit (section 3). supply_1k_vv and supply_peak_vv are |v(OUT)/v(VDD)| at 1 kHz and at its peak (near 166 MHz at tt after extraction), code_step_fc and coupling_fc_mv the code bench's charge equivalents of a G0 step and of 1 mV on G0.

===============  ===============  ===============  ===============  ===============  ===============
figure           tt               ss_hot_rhigh     ss_hot_rlow      ff_cold_rhigh    ff_cold_rlow
===============  ===============  ===============  ===============  ===============  ===============
idd_ma           1.193 / 1.141    1.044 / 1.003    1.215 / 1.159    1.184 / 1.134    1.387 / 1.319
bw_mhz           260.9 / 212.3    221.6 / 182.7    245.9 / 203.7    291.7 / 230.6    326.1 / 259.2
pm_deg           71.3 / 70.4      72.3 / 71.2      73.3 / 72.1      68.0 / 67.5      69.1 / 68.4
loop_gain_1k     34.28 / 32.61    31.88 / 30.51    29.54 / 28.07    42.31 / 40.25    39.34 / 37.13
lin_25fc_pct     1.35 / 1.18      1.42 / 1.22      1.18 / 1.01      1.53 / 1.33      1.25 / 1.11
lin_40fc_pct     2.59 / 2.25      2.73 / 2.35      2.25 / 1.93      2.94 / 2.56      2.40 / 2.12
rise_8fc_ns      0.639 / 0.722    0.666 / 0.763    0.634 / 0.716    0.642 / 0.726    0.611 / 0.684
jitter_8fc_ps    19.68 / 20.21    22.14 / 23.12    22.70 / 23.14    16.40 / 16.95    16.93 / 17.04
supply_step_mv   4.18 / 3.86      4.10 / 3.78      4.15 / 3.89      4.36 / 3.94      4.39 / 4.04
supply_1k_vv     0.089 / 0.092    0.091 / 0.094    0.099 / 0.102    0.081 / 0.084    0.088 / 0.091
supply_peak_vv   0.482 / 0.472    0.467 / 0.457    0.471 / 0.468    0.514 / 0.491    0.514 / 0.500
idd_off_ma       0.197 / 0.195    0.174 / 0.172    0.209 / 0.207    0.185 / 0.183    0.223 / 0.220
off_hit_mv       3.43 / 2.97      3.42 / 3.03      2.98 / 2.58      3.60 / 3.10      3.25 / 2.73
code_step_fc     131.7 / 112.8    118.4 / 107.7    123.1 / 112.0    135.2 / 111.6    144.3 / 117.3
coupling_fc_mv   0.371 / 0.374    0.323 / 0.343    0.320 / 0.339    0.427 / 0.413    0.434 / 0.414
===============  ===============  ===============  ===============  ===============  ===============

Extraction takes 17 to 21% of the bandwidth, adds 0.1 to 1.0 ps of jitter and lowers the phase margin by at most 1.2 deg. The supply current falls by 4 to 5%; its cause was not traced.

2 Crossings
===========

``make crossings`` ran 70 bench runs and 11 margin runs in 2190 s wall on four cores (36 min 30 s in all), reading the extracted netlist of the sign-off run. Before the crossings, the same runner at tt gave exactly the figures of the sign-off run (1.141 mA, 212.3 MHz, 70.39 deg, 20.21 ps, 1.18% and 2.254%, 0.7222 ns), which confirms that it builds the decks as signoff does. The figures at each crossing are listed below, with the least VDS - vdsat over the fingers of M0 and M1.

====================  ======  ======  =====  =====  =====  =====  =====  ======  =====  =====
crossing              mA      MHz     deg    gain   lin25  lin40  ps     step    M0 mV  M1 mV
====================  ======  ======  =====  =====  =====  =====  =====  ======  =====  =====
ff_hot_lowv_rhigh     1.064   173.8   72.8   28.67  1.02   1.99   23.08  3.76    59.8   48.3
ff_hot_lowv_rlow      1.231   195.0   73.6   26.70  0.84   1.63   23.13  3.85    51.0   61.3
ss_cold_lowv_rhigh    0.898   143.5   67.1   37.05  1.22   2.52   16.35  5.59    55.9   320.5
ss_cold_lowv_rlow     1.040   105.1   75.1   33.55  0.70   1.52   15.69  6.36    47.2   330.7
ff_cold_highv         1.428   274.8   67.7   39.38  1.04   1.99   16.66  3.90    92.1   157.0
ss_hot_lowv           0.917   170.7   71.8   28.51  1.33   2.57   23.82  3.95    45.6   199.5
sf_rhigh              1.088   206.4   69.2   34.95  1.36   2.64   19.96  3.82    67.4   209.8
sf_rlow               1.261   230.8   70.0   32.13  1.14   2.19   20.00  3.93    58.2   222.0
fs_rhigh              1.040   201.0   70.2   33.84  1.22   2.32   20.32  3.83    78.9   126.2
fs_rlow               1.205   226.1   71.0   31.42  1.02   1.94   20.36  3.92    70.0   138.0
====================  ======  ======  =====  =====  =====  =====  =====  ======  =====  =====

The columns are supply current, bandwidth, phase margin, loop gain at 1 kHz, linearity over 3 to 25 fC and 3 to 40 fC (%), jitter at 8 fC, the supply-step excursion (mV) and the two margins. ``build/crossings/report.txt`` also holds the rise time and the code figures. The 10% to 90% rise lies between 0.676 and 0.863 ns, and the code-000 hit between 2.41 and 5.88 mV.

Three crossings miss a binding figure or the 50 mV margin.

- Bandwidth: 143.5 MHz at ss_cold_lowv_rhigh and 105.1 MHz at ss_cold_lowv_rlow, below 150 MHz. At mos_ss, -40 C and 1.14 V the nMOS switches, with their source on IN at about 0.65 V, are in weak inversion, as the sizing predicted (``sylph:miss:sizing_crossings``). A transmission gate or a boosted switch drive is the remedy; it is not built.
- Saturation: M0 keeps 45.6 mV at ss_hot_lowv and 47.2 mV at ss_cold_lowv_rlow, and M1 48.3 mV at ff_hot_lowv_rhigh. The sizing predicted at least 52 mV at every point on the schematic model, so the extracted layout takes 5 to 7 mV more than the model allows for.
- With 40 fixed-seed mismatch samples (seed 1) at ss_hot_lowv, the crossing with the least margin, M0 keeps 34.7 mV at least and 40.3 mV on average; M1 keeps 191.8 mV at least.

The design is not mended at this change, and no attempt to mend it is recorded yet. The misses stand in ``signoff/pending`` as ``sylph:miss:crossing_bandwidth`` and ``sylph:miss:crossing_saturation`` with these figures.

3 The code-000 hit
==================

A 25 fC hit on a channel at code 000 must stay below the pulse that an enabled channel gives for the least charge of the range (3 fC), so that a dead channel never looks like a hit. ``tests/test_benches.py`` holds this limit on the schematic at the five corners in CI, with a case just past it. The run at this change gave 3.43 against 6.94 mV at tt, 3.42 against 6.83 mV at ss_hot_rhigh, 2.98 against 6.17 mV at ss_hot_rlow, 3.60 against 8.04 mV at ff_cold_rhigh and 3.25 against 7.21 mV at ff_cold_rlow.

4 What the extraction leaves out
================================

Magic's rc extraction gives the wiring's resistance and its capacitance to the substrate and between nets, and signoff adds the gate-poly resistance. It does not model the following.

- Coupling to the bodies of the poly resistors: an rppd's body terminal is tied to VSS in the model, and the capacitance from a wire over a resistor to the resistor's poly is not extracted as such.
- The substrate as a resistive network: every substrate contact and the guard rings are one VSS node, so noise or signal carried through the substrate between devices is not seen.
- The junction capacitance of the n-wells and of the guard rings, which sit on VDD and VSS.
- Inductance of the wiring and of the supply and ground paths.
- Resistance and capacitance inside the MIM capacitors beyond the kit's model.
