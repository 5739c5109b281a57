=====================================
Characterisation of the preamplifier
=====================================

The sized preamplifier of ``doc/sizing.rst`` is measured by the benches under ``benches/`` on the rc-extracted layout. ``signoff run signoff/preamp.toml`` runs every bench that a row of the specification uses at the five sign-off corners, and the baseline over 40 fixed-seed mismatch samples at tt. ``make characterise`` runs every gain code and the three detector capacitances at tt through ``signoff sim``, outside CI.

The sign-off figures below come from ``signoff run signoff/preamp.toml --only spec`` at commit db65f0e (same design and benches as that commit), which took 417 s wall on this machine. The characterisation table comes from ``make characterise`` at the same commit.

1 Specification rows after extraction
=====================================

Every binding row is met at the five corners. The figures at each corner are listed below.

================  ======  ======  =====  =====  =====  =====  ======
corner            mA      MHz     deg    ps     lin25  lin40  rise
================  ======  ======  =====  =====  =====  =====  ======
tt                1.136   205.8   71.6   20.97  1.09   2.07   0.719
ss_hot_rhigh      0.999   177.4   72.3   23.81  1.13   2.16   0.759
ss_hot_rlow       1.154   198.4   73.0   23.92  0.94   1.80   0.713
ff_cold_rhigh     1.129   222.4   69.1   17.67  1.20   2.31   0.723
ff_cold_rlow      1.312   250.6   69.8   17.84  1.01   1.93   0.682
================  ======  ======  =====  =====  =====  =====  ======

The columns are the supply current (limit 2.0 mA), the bandwidth (at least 150 MHz), the phase margin (at least 50 deg), the jitter at 8 fC (at most 40 ps, stretch 20 ps), the linearity over 3 to 25 fC (at most 5%) and 3 to 40 fC (stretch 5%), and the 10% to 90% rise of the 8 fC pulse in ns (stretch 1.5 ns). The baseline sigma over 40 mismatch samples at tt is 1.24 mV (at most 5 mV). The area is 13698 um2 (stretch 20000 um2).

The stretch row for jitter is missed at tt and at both slow corners (20.97, 23.81 and 23.92 ps against 20 ps). The other stretch rows are met. The worst jitter after extraction is 1.9 ps above the sizing's prediction at ss_hot_rlow (21.97 ps on the schematic model), and the bandwidth is 19% below it (219.3 MHz predicted at ss_hot_rhigh), because the layout adds 1020 fF of wiring.

2 Benches
=========

Each bench and the figures it prints are listed in ``benches/README.md``. The definitions are those of the specification. The loop bench uses Tian's double injection between OUT and FB: a 1 V series source gives Tv = -v(OUT)/v(FB), a 1 A current into FB gives Ti = i_a/(1 - i_a) with i_a the current from FB into OUT, and T = (Tv Ti - 1)/(2 + Tv + Ti). The charge bench fits the amplitudes by least squares through the origin. The jitter bench divides the .noise sigma of OUT from 1 kHz to 10 GHz by the slope of the 8 fC pulse at 40% of its amplitude on the leading edge. A figure that cannot be computed stops the deck with an ngspice error, which voids the run, and a test holds every deck to that on an output that never moves.

The detector model draws its charge out of IN as a triangle of 1.2 ns base. A test integrates the pulse for 3, 8 and 40 fC at 1.8, 3.4 and 3.8 pF, and holds the charge within 1%, the sign, the start and end at 2.0 and 3.2 ns, and the peak of 2Q/1.2 ns at 2.6 ns.

3 Second calculations
=====================

Each kind of figure is compared once with a hand calculation or a second simulation in ``tests/test_benches.py``. The comparisons are listed below, with the figures of a run of those tests at commit db65f0e.

.. list-table::
   :header-rows: 1
   :widths: 22 38 14 14 12

   * - figure
     - second calculation
     - bench
     - second
     - tolerance
   * - loop gain at 1 kHz (tt, schematic)
     - open- over closed-loop transimpedance, minus 1, with the loop broken by a choke
     - 34.28
     - 35.44
     - 10%
   * - rise_8fc_ns (single pole)
     - exact response of the pole
     - 0.5517 ns
     - 0.5517 ns
     - 1%
   * - slope at 40% (single pole)
     - exact response of the pole
     - 38.266 mV/ns
     - 38.266 mV/ns
     - 1%
   * - noise_mv (single pole)
     - 4kTR through the pole from 1 kHz to 10 GHz
     - 0.061092 mV
     - 0.061095 mV
     - 1%
   * - jitter_8fc_ps (single pole)
     - the noise over the slope above
     - 1.5965 ps
     - 1.5966 ps
     - 2%
   * - linearity fits (tt, schematic)
     - the fit redone on the printed amplitudes, and that fit against a hand fit of three points (8.276%)
     - as printed
     - equal
     - 0.005 points

The single pole stands in for the preamplifier (``tests/cases/benches/linear_preamp.spice``): IN is held at 0 V, and OUT is 5 kOhm times the detector current through 1 kOhm and 1.1 pF, whose resistor is the only noise source. The choke-and-capacitor break of the loop comparison is valid at 1 kHz only, where IN is a high-impedance node and the feedback network does not load OUT. The loop bench itself never uses it.

4 Planted fault
===============

The planted fault ``aux_resistor`` (``tests/faults/aux_resistor.patch``) builds R_aux at half its length. The plan expects the supply_current row to catch it. In the sign-off run at commit db65f0e it did not: the supply current rose to 1.616 mA at tt and 1.874 mA at ff_cold_rlow after extraction, inside the 2.0 mA limit, because the sized design draws 0.25 mA less than the hand-sized first cut at that corner. This stands in ``signoff/pending`` as the listed miss ``sylph:miss:aux_resistor_supply``. The ``[[fault]]`` entry runs ``make check-op`` instead, which catches the fault (M5 carries 1533 uA at tt against 972 uA predicted). The jitter entry of input_w_halved is not caught either (27.9 ps at ss_hot_rlow against 40 ps) and stands in ``signoff/pending`` with that figure.

5 Every code and detector
=========================

``make characterise`` ran the ac, loop, charge and jitter benches for every gain code from 001 to 111 at 1.8, 3.4 and 3.8 pF, and the code and supply benches at the three capacitances, all at tt on the rc-extracted layout. The sweep took about 80 min wall with two runs at once, most of it in the charge bench (about 5 min a run). Only code 111 at 3.4 pF is specified. The figures of the sweep are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 6 8 8 8 8 8 8 8 8 8 8

   * - C_det
     - code
     - Zt kOhm
     - BW MHz
     - PM deg
     - UGF MHz
     - mV/fC
     - lin 25 %
     - lin 40 %
     - rise ns
     - noise mV
     - jitter ps
   * - 1.8pF
     - 001
     - 4.884
     - 174.1
     - 71.98
     - 178.3
     - 2.743
     - 1.531
     - 3.084
     - 0.6892
     - 0.3956
     - 12.99
   * - 1.8pF
     - 010
     - 14.83
     - 32.04
     - 84.89
     - 137.7
     - 3.37
     - 1.434
     - 2.918
     - 0.75
     - 0.3977
     - 11.44
   * - 1.8pF
     - 011
     - 3.648
     - 273
     - 67.71
     - 196.4
     - 2.571
     - 1.558
     - 3.124
     - 0.6727
     - 0.401
     - 13.76
   * - 1.8pF
     - 100
     - 29.77
     - 15.42
     - 91.28
     - 127.7
     - 3.556
     - 1.339
     - 2.724
     - 0.775
     - 0.3962
     - 11.08
   * - 1.8pF
     - 101
     - 4.179
     - 233.7
     - 69.25
     - 185.6
     - 2.678
     - 1.542
     - 3.098
     - 0.6835
     - 0.4002
     - 13.37
   * - 1.8pF
     - 110
     - 9.871
     - 53.96
     - 79.15
     - 148.2
     - 3.243
     - 1.483
     - 3.011
     - 0.7356
     - 0.4031
     - 11.86
   * - 1.8pF
     - 111
     - 3.237
     - 312.4
     - 65.48
     - 203.1
     - 2.515
     - 1.561
     - 3.124
     - 0.6683
     - 0.4053
     - 14.14
   * - 3.4pF
     - 001
     - 4.884
     - 111.9
     - 77.08
     - 118.3
     - 2.03
     - 1.028
     - 1.964
     - 0.747
     - 0.4124
     - 19.71
   * - 3.4pF
     - 010
     - 14.83
     - 28.39
     - 92.64
     - 83.3
     - 2.465
     - 0.8639
     - 1.659
     - 0.8341
     - 0.4207
     - 18.02
   * - 3.4pF
     - 011
     - 3.648
     - 173.2
     - 73.43
     - 133.1
     - 1.913
     - 1.075
     - 2.05
     - 0.7252
     - 0.4153
     - 20.55
   * - 3.4pF
     - 100
     - 29.77
     - 13.7
     - 102.5
     - 74.01
     - 2.605
     - 0.7634
     - 1.466
     - 0.8752
     - 0.4216
     - 17.66
   * - 3.4pF
     - 101
     - 4.179
     - 147.3
     - 74.62
     - 125
     - 1.987
     - 1.045
     - 1.996
     - 0.7392
     - 0.4157
     - 20.12
   * - 3.4pF
     - 110
     - 9.871
     - 46.22
     - 85.85
     - 93.13
     - 2.376
     - 0.918
     - 1.762
     - 0.8114
     - 0.4236
     - 18.48
   * - 3.4pF
     - 111
     - 3.237
     - 205.8
     - 71.56
     - 139.3
     - 1.877
     - 1.086
     - 2.069
     - 0.7193
     - 0.4184
     - 20.97
   * - 3.8pF
     - 001
     - 4.884
     - 103.4
     - 77.95
     - 109.1
     - 1.908
     - 0.9502
     - 1.802
     - 0.7589
     - 0.4153
     - 21.4
   * - 3.8pF
     - 010
     - 14.83
     - 27.54
     - 93.94
     - 75.15
     - 2.315
     - 0.7817
     - 1.49
     - 0.8528
     - 0.4248
     - 19.7
   * - 3.8pF
     - 011
     - 3.648
     - 157.8
     - 74.45
     - 123.2
     - 1.8
     - 0.9955
     - 1.887
     - 0.7358
     - 0.4176
     - 22.25
   * - 3.8pF
     - 100
     - 29.77
     - 13.31
     - 104.7
     - 65.71
     - 2.449
     - 0.6804
     - 1.297
     - 0.8985
     - 0.4262
     - 19.34
   * - 3.8pF
     - 101
     - 4.179
     - 134.8
     - 75.57
     - 115.6
     - 1.869
     - 0.9664
     - 1.833
     - 0.7505
     - 0.4183
     - 21.82
   * - 3.8pF
     - 110
     - 9.871
     - 44.51
     - 86.93
     - 84.81
     - 2.232
     - 0.836
     - 1.593
     - 0.8278
     - 0.4273
     - 20.15
   * - 3.8pF
     - 111
     - 3.237
     - 188.3
     - 72.68
     - 129.2
     - 1.766
     - 1.009
     - 1.909
     - 0.7295
     - 0.4205
     - 22.67

The codes with a single large segment keep their phase margin but have a low -3 dB point of V(OUT)/I(IN), 13.3 to 15.4 MHz at code 100 (29.8 kOhm), while the 8 fC pulse still rises in under 0.9 ns. Jitter stays below 23 ps at every code and capacitance, and linearity to 40 fC below 3.2%.

The code and supply benches gave the figures below. At code 000 the block draws 0.194 mA and a 25 fC hit moves OUT by 3.0 to 4.7 mV. A change of G0 at code 111 puts a step on OUT equal to 98 to 122 fC at the input, through the overlap of S0 (166 um), so the code must stay static during acquisition. A 1 mV signal on G0 couples 0.36 to 0.41 fC into the channel. A 10 mV step on VDD moves OUT by 3.3 to 4.1 mV at its peak and by 0.93 mV when settled.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 18 14 14

   * - C_det
     - idd_off_ma
     - off_hit_mv
     - code_step_fc
     - code_coupling_fc_per_mv
     - supply_step_mv
     - supply_dc_mv
   * - 1.8pF
     - 0.1944
     - 4.668
     - 98.42
     - 0.4118
     - 3.308
     - 0.929
   * - 3.4pF
     - 0.1944
     - 3.224
     - 118.3
     - 0.3673
     - 3.932
     - 0.9271
   * - 3.8pF
     - 0.1944
     - 2.994
     - 121.5
     - 0.36
     - 4.076
     - 0.9266
