=====================================
Characterisation of the preamplifier
=====================================

The sized preamplifier of ``doc/sizing.rst`` is measured by the benches under ``benches/`` on the rc-extracted layout. ``signoff run signoff/preamp.toml`` runs every bench that a row of the specification uses at the five sign-off corners, and the baseline over 40 fixed-seed mismatch samples at tt. ``make characterise`` runs every gain code and the three detector capacitances at tt through ``signoff sim``, outside CI.

Every figure of this datasheet belongs to the design signed off before the sizing was re-done with transmission-gate switches (commit 7d7c696, whose design is that of 419b95c). The sign-off figures of sections 1 and 4 come from the CI run, which is ``.ci/run`` on a clean clone of commit 419b95c on 2026-12-23 (spec check 996 s, faults check 458 s). Sections 3 and 5 name their own runs. ``make characterise`` was not run on the re-sized design; its sign-off figures after extraction are in ``doc/extraction.rst``, section 1, and the two designs are compared in ``doc/sizing.rst``, section 7.

1 Specification rows after extraction
=====================================

Every binding row is met at the five corners. The figures at each corner are listed below.

================  ======  ======  =====  =====  =====  =====  ======
corner            mA      MHz     deg    ps     lin25  lin40  rise
================  ======  ======  =====  =====  =====  =====  ======
tt                1.231   207.6   67.4   21.79  1.08   2.08   0.752
ss_hot_rhigh      1.083   180.8   68.0   25.02  1.21   2.32   0.800
ss_hot_rlow       1.253   204.5   68.8   24.78  1.06   2.01   0.743
ff_cold_rhigh     1.221   219.7   64.8   18.40  1.09   2.10   0.757
ff_cold_rlow      1.420   249.0   65.6   18.33  0.94   1.80   0.709
================  ======  ======  =====  =====  =====  =====  ======

The columns are the supply current (limit 2.0 mA), the bandwidth (at least 150 MHz), the phase margin (at least 50 deg), the jitter at 8 fC (at most 40 ps, stretch 20 ps), the linearity over 3 to 25 fC (at most 5%) and 3 to 40 fC (stretch 5%), and the 10% to 90% rise of the 8 fC pulse in ns (stretch 1.5 ns). The baseline sigma over 40 mismatch samples at tt is 1.155 mV (at most 5 mV). The area is 16122 um2 (stretch 20000 um2).

The stretch row for jitter is missed at tt and at both slow corners (21.79, 25.02 and 24.78 ps against 20 ps). The other stretch rows are met. The worst jitter after extraction, 25.02 ps at ss_hot_rhigh, lies 2.14 ps above the sizing's prediction there (22.88 ps), and the worst bandwidth, 180.8 MHz at ss_hot_rhigh, lies 17.7% below it (219.7 MHz). The CI run counts 1139 fF of wiring capacitance in the extracted layout. ``doc/extraction.rst`` sets every figure on the schematic beside the extracted one.

2 Benches
=========

Each bench and the figures it prints are listed in ``benches/README.md``. The definitions are those of the specification. The loop bench uses Tian's double injection between OUT and FB: a 1 V series source gives Tv = -v(OUT)/v(FB), a 1 A current into FB gives Ti = i_a/(1 - i_a) with i_a the current from FB into OUT, and T = (Tv Ti - 1)/(2 + Tv + Ti). The charge bench fits the amplitudes by least squares through the origin. The jitter bench divides the .noise sigma of OUT from 1 kHz to 10 GHz by the slope of the 8 fC pulse at 40% of its amplitude on the leading edge. A figure that cannot be computed stops the deck with an ngspice error, which voids the run. Every one of the eight decks (op, ac, loop, charge, jitter, mc, supply and code) stops so, and ``tests/test_benches.py`` holds each of them to it on a stand-in for the preamplifier.

The detector model draws its charge out of IN as a triangle of 1.2 ns base. A test integrates the pulse for 3, 8 and 40 fC at 1.8, 3.4 and 3.8 pF, and holds the charge within 1%, the sign, the start and end at 2.0 and 3.2 ns, and the peak of 2Q/1.2 ns at 2.6 ns.

3 Second calculations
=====================

Each kind of figure is compared once with a hand calculation or a second simulation in ``tests/test_benches.py``. The comparisons are listed below, with the figures that its decks and functions gave on the code of commit 419b95c (the schematic netlist ``build/netlist/preamp.spice`` after ``make``, through ``run_bench`` of ``tests/conftest.py``, 2026-12-23).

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
     - 34.63
     - 35.77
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

The planted fault ``aux_resistor`` (``tests/faults/aux_resistor.patch``) builds R_aux at half its length. Two ``[[fault]]`` entries apply it. The entry ``aux_resistor_supply`` expects the supply_current row to fail, and it does not. With the fault the supply current after extraction rose to 1.713 mA at tt and 1.984 mA at ff_cold_rlow (``signoff sim`` op at the five corners on commit 419b95c, and the same 1.984 mA in the faults check of ``.ci/run`` on a clean clone of 36eb888), inside the 2.0 mA limit. That entry stands in ``signoff/pending`` as ``preamp:faults:aux_resistor_supply``. The entry ``aux_resistor`` runs ``make check-op``, which in the CI run of 419b95c caught the fault with 30 misses (M5 carries 1531 uA at tt against 970 uA predicted). The jitter entry of input_w_halved is not caught either (29.19 ps at ss_hot_rhigh against 40 ps in the CI run) and stands in ``signoff/pending`` as ``preamp:faults:input_w_halved_jitter``. ``doc/extraction.rst``, section 5, lists every fault of the CI run.

5 Every code and detector
=========================

``make characterise JOBS=2`` on the code of commit 419b95c (2026-12-23) ran the ac, loop, charge and jitter benches for every gain code from 001 to 111 at 1.8, 3.4 and 3.8 pF, and the code and supply benches at the three capacitances, all at tt on the rc-extracted layout. It took 6399 s wall with two runs at once, 83 min of it in the charge bench, while the CI run used the same machine for its first 33 min. Only code 111 at 3.4 pF is specified, and there the sweep gives the tt figures of section 1. The figures of the sweep are listed below.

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
     - 4.882
     - 204.1
     - 65.88
     - 160.7
     - 2.756
     - 1.659
     - 3.395
     - 0.7263
     - 0.4001
     - 13.76
   * - 1.8pF
     - 010
     - 14.81
     - 31.68
     - 79.32
     - 118.3
     - 3.393
     - 1.593
     - 3.325
     - 0.7969
     - 0.3935
     - 11.86
   * - 1.8pF
     - 011
     - 3.652
     - 275.9
     - 62.6
     - 178.5
     - 2.531
     - 1.643
     - 3.333
     - 0.7056
     - 0.4029
     - 14.71
   * - 1.8pF
     - 100
     - 29.7
     - 14.89
     - 85.41
     - 106.9
     - 3.637
     - 1.528
     - 3.203
     - 0.8314
     - 0.3938
     - 11.43
   * - 1.8pF
     - 101
     - 4.18
     - 247.6
     - 63.3
     - 169.2
     - 2.658
     - 1.651
     - 3.363
     - 0.7183
     - 0.4045
     - 14.29
   * - 1.8pF
     - 110
     - 9.863
     - 53.91
     - 73.58
     - 130.4
     - 3.219
     - 1.624
     - 3.37
     - 0.7772
     - 0.3987
     - 12.43
   * - 1.8pF
     - 111
     - 3.242
     - 305.6
     - 60.58
     - 185.6
     - 2.453
     - 1.631
     - 3.294
     - 0.6999
     - 0.4068
     - 15.23
   * - 3.4pF
     - 001
     - 4.882
     - 125.7
     - 71.78
     - 109.8
     - 2.036
     - 1.054
     - 2.032
     - 0.7871
     - 0.4055
     - 20.26
   * - 3.4pF
     - 010
     - 14.81
     - 28.39
     - 86.49
     - 74.24
     - 2.457
     - 0.9129
     - 1.774
     - 0.8849
     - 0.406
     - 18.32
   * - 3.4pF
     - 011
     - 3.652
     - 180.6
     - 69.02
     - 124.5
     - 1.889
     - 1.079
     - 2.072
     - 0.7599
     - 0.406
     - 21.26
   * - 3.4pF
     - 100
     - 29.7
     - 13.41
     - 95.71
     - 64.49
     - 2.624
     - 0.83
     - 1.617
     - 0.9358
     - 0.4084
     - 17.91
   * - 3.4pF
     - 101
     - 4.18
     - 157.7
     - 69.63
     - 117.3
     - 1.974
     - 1.064
     - 2.048
     - 0.7761
     - 0.4081
     - 20.81
   * - 3.4pF
     - 110
     - 9.863
     - 46.22
     - 80.17
     - 84.81
     - 2.343
     - 0.9596
     - 1.861
     - 0.8557
     - 0.4083
     - 18.88
   * - 3.4pF
     - 111
     - 3.242
     - 207.6
     - 67.37
     - 131
     - 1.84
     - 1.083
     - 2.078
     - 0.7522
     - 0.4086
     - 21.79
   * - 3.8pF
     - 001
     - 4.882
     - 114.9
     - 72.77
     - 101.8
     - 1.913
     - 0.9659
     - 1.847
     - 0.7997
     - 0.4066
     - 21.9
   * - 3.8pF
     - 010
     - 14.81
     - 27.6
     - 87.64
     - 67.61
     - 2.303
     - 0.821
     - 1.58
     - 0.9042
     - 0.4085
     - 19.96
   * - 3.8pF
     - 011
     - 3.652
     - 165.1
     - 70.16
     - 115.8
     - 1.779
     - 0.9945
     - 1.895
     - 0.771
     - 0.4067
     - 22.9
   * - 3.8pF
     - 100
     - 29.7
     - 13.07
     - 97.61
     - 58
     - 2.46
     - 0.7365
     - 1.421
     - 0.9596
     - 0.4115
     - 19.56
   * - 3.8pF
     - 101
     - 4.18
     - 143.8
     - 70.73
     - 109
     - 1.857
     - 0.9778
     - 1.866
     - 0.788
     - 0.409
     - 22.45
   * - 3.8pF
     - 110
     - 9.863
     - 44.51
     - 81.22
     - 77.84
     - 2.198
     - 0.8679
     - 1.669
     - 0.8726
     - 0.4103
     - 20.52
   * - 3.8pF
     - 111
     - 3.242
     - 190.8
     - 68.61
     - 122
     - 1.733
     - 0.9991
     - 1.903
     - 0.7629
     - 0.4091
     - 23.44

The codes with a single large segment keep their phase margin but have a low -3 dB point of V(OUT)/I(IN), 13.1 to 14.9 MHz at code 100 (29.7 kOhm), while the 8 fC pulse still rises in under 0.96 ns. The least phase margin is 60.6 deg (code 111 at 1.8 pF). Jitter stays below 23.5 ps at every code and capacitance, and linearity to 40 fC below 3.4%.

The code and supply benches gave the figures below. At code 000 the block draws 0.292 mA and a 25 fC hit moves OUT by 2.5 to 3.8 mV. A change of G0 at code 111 puts a step on OUT equal to 115 to 155 fC at the input, through the overlap of S0 (288 um), so the code must stay static during acquisition. A 1 mV signal on G0 couples 0.62 to 0.71 fC into the channel. A 10 mV step on VDD moves OUT by 3.8 to 4.7 mV at its peak and by 1.12 mV when settled.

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
     - 0.2918
     - 3.793
     - 115.1
     - 0.7142
     - 3.765
     - 1.116
   * - 3.4pF
     - 0.2918
     - 2.666
     - 148.3
     - 0.6335
     - 4.508
     - 1.117
   * - 3.8pF
     - 0.2918
     - 2.482
     - 155.3
     - 0.6203
     - 4.676
     - 1.117
