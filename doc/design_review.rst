======================================
Design review of the preamplifier plan
======================================

The preamp block is a split-current cascode with resistive shunt feedback for a 3.4 pF LGAD pad, built from the 1.2 V sg13_lv devices of IHP SG13G2. Its topology follows TOFFEE: a fully custom amplifier-comparator chip for timing applications with silicon detectors, section Preamplifier architecture.

The design review of the plan was one round of three separate readings, each made from the requirements and the plan alone. Each reading looked for one kind of failure across the whole design (ordinary operation, limits and mode changes, budgets). No circuit was simulated in the design review. Every figure of a failing case in section 1 is a hand estimate from the kit's mos_tt gm/ID tables unless it names a run of the project, and the figures of section 2 are all hand estimates. Findings 11 and 12 come from a second reading of the plan and the specification, in which nothing was simulated. For each of them the project ran the shortest simulation that shows the case (``make design-cases``, schematic). The plan was fixed after the design review, and no requirement was eased. The CI run named below is ``.ci/run`` on a clean clone of commit 419b95c on 2026-12-23.

1 Findings
==========

The last column of the findings table names the project step that brings the covering test. The steps are listed below.

==========  =====================  ================================================================================
step        name                   contents
==========  =====================  ================================================================================
1           first cut              hand-sized cascode netlist under cells/, Magic and klayout.db layout, DRC, LVS and rc extraction, op bench (idd_ma) and ac bench (bw_mhz) run by ``signoff run signoff/preamp.toml`` at tt, ss_hot_rhigh, ss_hot_rlow, ff_cold_rhigh and ff_cold_rlow
2           tables                 gm/ID tables with cgs, cgd, cjd and cjs kept apart (sylph.tables, sylph.lookup) and their tests
3           sizing                 sylph.size with the nodal model, per-corner predictions including supply current, sylph.equations and their tests
4           generated schematic    xschem schematic and layout from sizing.json, code-000 decode, body-effect tables, ``make check-op``, the fault input_w_halved
later       not yet numbered       loop bench (Tian probe), charge, jitter and code benches, crossings study outside CI, layout step (dummies, interleaving, guard ring, sylph.layout_check)
==========  =====================  ================================================================================

The first cut already has the cascode, the cascode bias replica that holds X near 0.2 V, a tt supply current of at most 1.6 mA by design, switches sized for the slow, cold, 1.14 V case, and M0 drawn with the drain terminal of the generator on VSS. The code-000 decode is not part of it.

Each finding of the design review is given below with its failing case, severity, fix and covering test.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Without a cascode the loop gain is capped by gm0/gds0 (about 15 at L 0.2 um and VDS 0.45 V), and Cgd0 (84 fF at W 140 um) bridges IN and OUT. Hand estimates give 150 MHz at tt and 126 to 137 MHz at ss_hot_rhigh for code 111, and about 105 MHz for every other code. All three readings found it.
     - Blocks the bandwidth row, redesign.
     - Split-current cascode as in TOFFEE. Nominal code 111. The sizing keeps 20% bandwidth margin at the worst corner.
     - Step 1 runs the ac bench after extraction at all five corners with the cascode in place (sign-off run on commit d87b7f6: 220 MHz at ss_hot_rhigh, the worst corner). Step 3 adds the bandwidth prediction per corner.
   * - 2
     - The fault input_w_halved cannot fail jitter or bandwidth, because resistors set the current of M0. Hand estimates move bandwidth from 150 to 173 MHz and jitter from 15.3 to 16.6 ps against the 40 ps limit. The datasheet check of the plan would have judged a figure that signoff already judges. All three readings found it.
     - Blocks the faults check.
     - The operating-point check catches the fault (gm0 about 21% under its prediction). The jitter and bandwidth expectations stay as listed misses with the measured figures.
     - Step 4 brings ``make check-op`` and input_w_halved with its three [[fault]] entries. In the sign-off run on commit 705ae2d check-op catches it, and so does the bandwidth row after extraction (148.6 MHz at ss_hot_rhigh). In the CI run check-op catches it (gm0 24.3 to 26.0% under its prediction) and so does the bandwidth row (149.72 MHz at ss_hot_rhigh). The jitter row does not (29.19 ps at ss_hot_rhigh against 40 ps), so ``preamp:faults:input_w_halved_jitter`` stands in ``signoff/pending``.
   * - 3
     - The tables held cgg only, so a lumped model put all of Cgd0 at IN. It predicted 197 MHz against 150 MHz (31% high, both hand estimates) and stayed flat over W, where the bandwidth falls.
     - Rework, fails the 20% proof of the tool.
     - The tables hold cgs, cgd, cjd and cjs apart. The nodal model bridges Cgd0 and Cgd1.
     - Step 2 brings the tables and their tests. Step 3 brings the nodal model, and step 4 compares its bandwidth with .ac of the built netlist at every corner in ``make check-op``.
   * - 4
     - Every resistor-set current rises 12 to 19% at ff_cold_rlow (rppd bcs 9.8% low, 1% lower again at -40 C, VGS about 50 mV lower). A hand estimate puts a 1.8 mA tt design at 2.02 to 2.09 mA, and the earlier sizing procedure predicted no current per corner.
     - Blocks the supply_current row.
     - The tt supply current is at most 1.6 mA. The current is predicted at every corner and crossing.
     - Step 1 is designed for at most 1.6 mA at tt and runs the op bench after extraction at all five corners (sign-off run on commit d87b7f6: 1.334 mA at tt, 1.557 mA at ff_cold_rlow). Step 3 adds the current prediction per corner. The crossings study comes in a later step.
   * - 5
     - The 0.3 V saturation rule for M5 on OUT could not be met at the slow corner (pMOS vdsat never below 0.12 V). It forced W5 to 1.4 mm, and the 0.84 pF of Cgd5 cut bandwidth to 100 to 115 MHz (hand estimate). The claimed 0.65 V swing was wrong, because M5 left saturation first.
     - Blocks the bandwidth row, rework.
     - M5 drains into X at about 0.2 V. The swing margin is the 40 fC amplitude at code 111 plus 50 mV at the slow, cold, 1.14 V crossing.
     - Step 1 has M5 on X, holds X near 0.2 V with the bias replica (0.207 to 0.218 V in the sign-off run on commit d87b7f6) and runs the ac bench at all five corners. Step 3 brings the margin table per corner. The charge bench and the crossings study come in later steps.
   * - 6
     - Switch gate drive is VDD - VGS0. At ss, -40 C and 1.14 V the hand estimate gives about 0.54 V effective. Ron then rises 4 to 17 times, and code 111 rises from 3.33 to about 3.8 kOhm.
     - Rework.
     - The switches are sized for Ron at most 2% of the segment at that crossing, and their capacitance at IN is counted.
     - Step 1 sizes the switches for that case (S0 60 um, S1 20 um, S2 10 um, all L 0.3 um) and runs the ac bench at all five corners. At tt ``make first-cut`` gives 42, 127 and 254 Ohm, 0.85% of each segment. Step 3 counts their capacitance in the nodal model. The slow, cold, 1.14 V crossing itself comes with the crossings study in a later step.
   * - 7
     - Code 000 left IN with no DC path. In a hand estimate a 1 nA dark current slews IN to 0 V, and each 25 fC hit shifts IN by 7 mV for good. The .op is then set by gmin.
     - Rework.
     - A NOR of G2, G1 and G0 closes a reset switch from IN to FB and turns M5 off.
     - Step 4 draws the decode (a NOR3 of G2..G0 and its inverse, S_rst from IN to FB, NOR_PB pulling PB to VDD and NOR_REF opening R_ref), and test_plan_devices finds every role. The code bench (idd_off_ma, off_hit_mv) comes in a later step.
   * - 8
     - A hand estimate gives about 20 fC injected through the overlap of S0 (27 um) at a code change, which looks like a hit.
     - Rework.
     - The code is static during acquisition, and the datasheet says so. The code change is characterised.
     - The code bench (code_step_fc) in a later step.
   * - 9
     - FAST3 Eq. 2 as printed has the unit of a resistance. With C_M 100 fF, GBW 1 GHz, K_pm 2 and 1 mA it gives 400, against 3.2 from the consistent squared form. A test with the values of the paper would only repeat the formula.
     - Rework, later work.
     - The consistent form gm = K_pm 2 pi GBW C_M, with W/L at least gm^2/(4 beta I_d), is stated where the function is defined.
     - Step 3 brings sylph.equations with its tests on units, the case of the paper and an ngspice gm check.
   * - 10
     - Magic's generator puts drains outermost (D S D S D). A dummy tied to VSS at each end would short the drain of M0 to VSS, or stay a real device that LVS refuses.
     - Rework.
     - M0 is drawn with the drain terminal of the generator on VSS. VSS is then outermost and each dummy is shorted.
     - Step 1 draws M0 this way, and LVS passes in the sign-off run on commit d87b7f6. The layout step draws a one-finger dummy at each end of M0 as a cell of its own with every terminal on VSS; LVS drops them (the run on commit 9688881 in ``doc/layout.rst``, section 2), and ``make layout-check`` confirms both in CI.
   * - 11
     - At code 000 the plan draws S_rst at minimum size. M0 still carries I_R1 there, so gm0 is about 3 mS and the channel still amplifies with S_rst as its feedback resistor. ``make design-cases`` (tt, the first cut with M5's gate on VDD and S_rst from IN to FB) gives 12.1 mV at 8 fC and 38.1 mV at 25 fC for a 0.15 um switch (6.7 kOhm), like a hit on an enabled channel. A 4 um switch (349 Ohm, close to 1/gm0 = 329 Ohm) gives 0.03 mV, and a 10 um switch (125 Ohm) gives none.
     - Rework.
     - S_rst is sized for an on-resistance well below 1/gm0 of the off state at every corner, which is at least 4 um at tt and more at the slow, cold, 1.14 V crossing. The code bench's off_hit_mv gets a pass limit in the project's own tests.
     - Step 3 sizes S_rst for Ron x gm0 of the off state at most 1/3 at every sign-off corner (28 um in the sized design, ``make size`` on commit 419b95c). At the slow, cold, 1.14 V crossing the rule is missed (finding 18). The code bench in a later step measures off_hit_mv.
   * - 12
     - The plan takes R1 x I_R1 (about 0.7 V) as the positive swing. R1 also carries the current that Rf takes to IN, so with M1 off OUT can rise at most (VDD - VGS0) Rf/(R1 + Rf), which is 0.175 V for R1 10 kOhm and Rf 3.33 kOhm. A sizing with that rule can accept an R1 whose 40 fC pulse clips. For the first cut (R1 6.79 kOhm) the hand bound is 0.24 V at tt and 0.25 V at ff_cold_rhigh. ``make design-cases`` gives 40 fC amplitudes of 97, 92 and 116 mV and linearity over 3 to 40 fC of 3.1, 2.9 and 4.4% at tt, ss_hot_rhigh and ff_cold_rhigh. The amplitude is about half of the second review's estimate (175 to 222 mV), because the 1.2 ns triangle never reaches Zt times its peak current.
     - Rework of the sizing rule.
     - The sizing bounds the swing by (VDD - VGS0) Rf/(R1 + Rf), less the current that charges the load and a minimum M1 current, at every corner and crossing, and holds it above the 40 fC amplitude plus 50 mV.
     - Step 3 gates every candidate on this bound (tests/test_size.py holds a case just past it). The sized design keeps at least 62.5 mV above the 40 fC amplitude at every point, the least at ss_cold_lowv_rhigh (``make size`` on commit 419b95c). The charge bench (linearity_40fc) in a later step measures it after extraction.

The equation of finding 9 is FAST3: Front-End Electronics to Read Out Thin Ultra-Fast Silicon Detectors for ps Resolution, section II, Eq. 2.

2 Sound points and open risk
============================

The design review found the following points sound in its hand estimates.

- Start-up has a single state, because the resistor bias has no zero-current state.
- Baseline sigma is about 1 to 1.5 mV against the 5 mV limit.
- Phase margin is 80 to 95 deg in the two-node model.
- Jitter is 14 to 16 ps at tt, with an output noise of 0.29 to 0.34 mV.
- Linearity is within 2% up to 40 fC at code 111, where 40 fC gives about 70 mV.
- Area is about 5000 um2, and CI takes about 25 minutes.
- The fault aux_resistor takes the supply current to about 2.2 mA and is caught. The sized design does not bear this out. After extraction the fault gives 1.984 mA at ff_cold_rlow, inside the 2.0 mA row, so its supply_current entry stands in ``signoff/pending`` and ``make check-op`` catches the fault (``doc/extraction.rst``, section 5).
- The LVS, DRC and layout-check faults are caught as planned.

The cascode adds the open risk, which is also the tightest margin of the design. The sum of vdsat of M0 and vdsat of M1 must fit under VGS0, which falls to about 0.36 V at ff and 85 C. The first cut and the sizing must show that margin at every corner and crossing.

3 Outside trial
===============

After the fixes, a hand-sized split-current cascode was simulated once outside the project with the kit's models. It was a schematic-level trial with ideal bench sources, no layout, no dummies and no code-000 logic. Its figures are not results of this project, and the project's own runs replace them. The trial met every binding row at tt, ss_hot_rhigh and ff_cold_rlow on its first sizing, and two resizings then bought saturation margin for M0.

The plan holds the three lessons of the trial, which are listed below.

1. The stack margin at mos_ff, 85 C and 1.14 V was only 0.04 to 0.05 V, with M0 or M1 at the edge of saturation. X moved from 0.18 to 0.23 V over corners because the replica ran at a larger VDS than M1. Holding X matters more than any other sizing choice, and that crossing must run before the corners count as closed.
2. A loop break with a large L and C gave 41.8 deg at 288 MHz, against 74.0 deg at 162 MHz from double injection, because the break removes the load of the feedback network on OUT. The loop bench uses a Tian or Middlebrook probe and no L/C break.
3. Output noise was 1.7 times the hand estimate because the bandwidth was well above 150 MHz, and M0 gave 63% of the noise power. Jitter missed the 20 ps stretch at ss_hot_rhigh by 0.8 ps, and the sizing therefore trades jitter against surplus bandwidth.

4 Review of the body-effect tables
==================================

The first sized design predicted 971 uA through M5 at tt where a netlist of it gave 883 uA in ngspice, because the tables hold VSB 0 while M5 and M6 sit 0.4 V below their wells. Before the tables were extended, the change was read against the requirements, and cases were worked through it in ngspice on this machine. The change adds one table per device and MOS corner with the drain current against VGS and VSB (0 to 0.75 V) at VDS 25 mV and 0.6 V, and the model looks a device with its source above its bulk up at the VGS that gives a VSB 0 device the same current. A variant that shifts VGS by the change of the vth output was checked first, and finding 14 led to matching currents instead. The findings are listed below with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 13
     - Without a body-effect correction M5's predicted ID is 9.9 to 10.1% high at tt, ss_hot and ff_cold, all of it body effect, which leaves no margin against the 10% bound of the operating-point check. X is 10 to 11 mV high for the same reason in M1 and M7.
     - Body-effect tables and the current-matched VGS shift for M1, M5, M6, M7 and the switches.
     - ``make check-op`` in the CI run: M5's ID within 0.2% at all five corners. tests/test_body.py holds an M5-like and an M1-like device against ngspice at their real VSB within 3%.
   * - 14
     - A shift taken from the vth output is 9% short for nMOS and 14 to 26% short for pMOS of the shift the current needs, which leaves switch Ron 10 to 14% low.
     - The tables hold the current, and the shift is found by matching currents.
     - tests/test_body.py: a switch with its source on IN (VSB 0.56 V, VDS 25 mV) against ngspice within 3%.
   * - 15
     - IN reaches 0.636 to 0.647 V at the slow, cold, 1.14 V crossing, above a VSB range that stops at 0.6 V.
     - The tables reach 0.75 V, and a VSB outside them raises an error.
     - tests/test_body.py: VSB of -0.01 and 0.76 V must fail.
   * - 16
     - cjs and cjd are read at VSB 0, where the junctions see less reverse bias, so the capacitance of M1's source and of the switches is 7 to 24% high.
     - Not fixed. The error makes the predicted bandwidth low, on the safe side.
     - Not covered by a test. In the CI run ``make check-op`` finds the predicted bandwidth 3.1 to 7.4% above ngspice's at the five corners (bound 20%), so the model's bandwidth is high overall, not low.
   * - 17
     - The shift must be zero at VSB 0 and rise with VSB for both devices at every corner and length.
     - Checked on every table.
     - tests/test_body.py: every device, corner and length.
   * - 18
     - At the slow, cold, 1.14 V crossing the nMOS switches have their source on IN at 0.65 V and their gate at 1.14 V. With the body effect S0 (166 um) has 7.2 to 11.5 kOhm where the plan asks for 100 Ohm, the feedback falls apart and the predicted bandwidth is 128.8 MHz at rppd bcs, below the 150 MHz row. S_rst misses its rule there too. No width mends it, because the switches are in weak inversion.
     - Mended by the review of section 6. The segment switches are transmission gates whose nMOS and pMOS parts are sized apart to meet the share at every point, with Ron read at VDS 0 (finding 41). Until then the sizing widened the nMOS switches 1.75 times to keep the predicted bandwidth. S_rst stays an nMOS switch and still misses its rule at the slow, cold, 1.14 V crossings (code 000 only).
     - ``make size`` (the share at every point) and ``make check-op`` at every point. S_rst's misses stand in the listed miss ``sylph:miss:sizing_crossings`` with the figures of ``make size``.


5 Review of the replica bias of X
=================================

The hand-sized bias fixed X near 0.25 V by a resistor ratio while VGS0 moved from 0.47 V (mos_ff, 85 C, 1.14 V) to 0.64 V (mos_ss, -40 C, 1.14 V). After extraction M0 kept 45.6 mV at mos_ss, 85 C, 1.14 V and M1 48.3 mV at mos_ff, 85 C, 1.14 V, rppd wcs (``make crossings`` on commit ca2d42a). The change puts M7's source XR on a divider (R_t from G8, R_x to VSS) across M8, a diode-connected finger of M0 fed from VDD by R_8 at M0's density, so that X follows a fraction of VGS0. Before it was built, the change was read against the requirements, and cases were worked through it in ngspice at schematic level on this machine. The findings are listed below with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 19
     - At gm/ID 12 the headroom VGS0 - vdsat0 - vdsat1 at mos_ff, 85 C, 1.14 V, rppd wcs is 119.1 mV, while 50 mV on each device plus the measured allowances for extraction and mismatch needs about 130 mV. No bias of X closes that gap.
     - The sizing sizes to the allowances (``[saturation_allowance]`` in the design file) and searches M0's gm/ID in 10, 10.5, 11 and 12 and M1's in 18 and 22. The chosen design has M0 at gm/ID 11 (18 fingers) and M1 at gm/ID 22.
     - ``make size`` (the least predicted margin meets 50 mV plus the allowance at every point) and ``make crossings`` on the extracted layout.
   * - 20
     - The tracking relieves M0 (52.1 to 90.6 mV at mos_ss, 85 C, 1.14 V) but moves M1 at the binding point only from 51.5 to 54.8 mV, because the present X was already near the balance there.
     - The margin is closed by finding 19. The mismatch samples run at every crossing whose least margin lies within 10 mV of the least, not only at the least.
     - tests/test_crossings.py (points near the least, in either order); ``make crossings``.
   * - 21
     - M7 cut to 3 fingers adds 2.51 mV sd to X; M8's single finger adds 1.07 mV.
     - M7 keeps its area: 5 fingers of 4 um at 30 uA whatever M1's size, so its area and not M1's current sets its mismatch. The bias takes the difference between M7's and M1's density into account.
     - The mismatch samples of ``make crossings``.
   * - 22
     - The change adds 40 to 68 uA of supply current, which takes mos_ff, -40 C, 1.26 V to 1.570 mA against the sizing's 1.6 mA.
     - The divider current is held to at most 40 uA, and the slope is the least that balances the margins.
     - ``make size`` (supply gate at the corners, miss at the crossings); the op bench at every corner and crossing.
   * - 23
     - M8's density moves against M0's from 0.88 to 1.25 over the points, and the R_t I7 term is 25% of XR at tt; X misses a straight fraction of VGS0 by -68 to +5 mV.
     - The model solves the bias network as a circuit at every point (M8 at VDS = VGS8, the R_t I7 term, M7 with its body effect); the search over the slope uses the same form.
     - tests/test_check_op.py: predicted VDS - vdsat of M0 and M1 within 3 mV of ngspice on the built netlist at tt and mos_ff, 85 C, 1.14 V.
   * - 24
     - dX/dVDD falls from 0.30 to 0.18 V/V, and the DC gain from VDD to OUT rises from 0.089 to 0.101 V/V.
     - None needed. R_8 and R_b join the VDD point of the pending row ``sylph:layout_check:vdd_point``.
     - The supply bench in ``signoff run`` and ``make crossings``.
   * - 25
     - At code 000 M5 is off and VGS0 falls about 120 mV, while X stays set by M8. With the trial values of that reading M1 leaves saturation at mos_ff, 85 C, 1.14 V (-55 and -51 mV), which the hand-sized bias did too (-58 and -48 mV), and its code-000 margin at tt falls from 67.8 to 40.1 mV. On the built design after extraction M1 has -51.1 and -45.8 mV there (``doc/extraction.rst``, section 4).
     - Not fixed. The 50 mV rule is read at the nominal code 111, where the specification holds. A triode M1 lowers the off-state gain, so code 000 is judged by the off-state hit.
     - The code bench (off_hit_mv) at every corner and crossing in ``make crossings``; the code-000 limit in tests/test_benches.py.
   * - 26
     - Start-up: every branch of the bias is fed by a resistor, and from 0 V with 1 ns and 1 us VDD ramps X settles to the operating point.
     - None needed.
     - The start-up bench (``benches/startup.sp`` and its post script ``benches/startup.py``) in ``signoff run`` at tt, ss_hot_rhigh and ff_cold_rlow ramps VDD from 0 V over 1 us with the code lines on VDD, at codes 111 and 000, and requires every node within 2 mV of its operating point at 3 ms (rows startup_error and startup_000_error) and the bias nodes within 2 mV of it 2 us after the ramp (rows startup_bias_error and startup_000_bias_error, finding 57). tests/test_benches.py runs it on the netlist at tt, on a stand-in bias that cannot start and on one whose bias starts 2.3 ms after the ramp.
   * - 27
     - Noise, bandwidth and phase margin barely move at tt (jitter 19.68 to 19.59 ps); the least phase margin falls from 57.6 to 55.7 deg at mos_ss, -40 C, 1.14 V, rppd bcs.
     - None needed.
     - The loop and jitter benches at every corner and crossing.
   * - 28
     - A divider from OUT instead of M8 halves the 1 kHz loop gain, and M8 alone (k = 1) puts X above VGS0 - vdsat1. The trial values of the reading gave 34.3 to 20.2 at tt, from runs that no file holds.
     - Not taken.
     - Run again at tt on the schematic netlist of commit 419b95c (``build/netlist/preamp.spice`` after ``make``, 2026-12-23), with ``benches/loop.sp`` and an operating point, each through ``run_bench`` of ``tests/conftest.py``. Taking R_t from OUT instead of G8 (``XRT OUT XR``, values kept) lowers the loop gain at 1 kHz from 34.63 to 16.24 and raises the phase margin from 69.4 to 80.4 deg. Shorting R_t and removing R_x (k = 1) puts X at 0.522 V, above VGS0 - vdsat1 = 0.560 - 0.138 = 0.422 V, and leaves M1 at -99.9 mV of VDS - vdsat. Neither variant is a test of the project.
   * - 29
     - The mismatch allowance mixes the least over M0's fingers in each sample (about 5 mV, the same for any bias) with the spread of X, and the mismatch runs drew no rppd mismatch (1.66 mV sd on X in the hand-sized bias).
     - The mismatch runs draw MOS, rppd and MIM mismatch, and the allowances were measured again on the changed design.
     - tests/test_crossings.py (the mismatch deck draws all three); ``make crossings``.

That reading did not check the extraction allowances of the changed network, the mos_sf and mos_fs crossings with mismatch, or M0 at the chosen size with the new bias. The runs of section 3 of ``doc/extraction.rst`` cover the first and third.


6 Review of the segment switches and the budget search
======================================================

The nMOS segment switches have their source on IN at 0.48 to 0.65 V, so at mos_ss, -40 C, 1.14 V they are nearly off (one 4 um finger has 1/gds of 162 kOhm at VDS 0 there, against 1.49 kOhm at tt), and the model read their Ron as ID/VDS at 25 mV, 1.15 to 1.63 times 1/gds at VDS 0. The change reads Ron from switch tables of 1/gds at VDS 0 against the bulk, lets the sizing choose nMOS, pMOS (gate on the inverted code line, bulk on VDD) or both, and spreads M0's candidate currents over the current budget instead of 1.1, 1.2 and 1.3 mA. Before it was built, the change was read against the requirements, and cases were worked through it in ngspice at schematic level on this machine, on copies of the netlist of commit 7d7c696 whose switches were edited to the proposed kinds and widths. The proposal as read named pMOS switches of 85, 29 and 15 fingers and an equal-width transmission gate. The findings are listed below with the test or run that covers each. They are numbered from 41, because 30 to 40 are the numbers of the discriminator plan's findings and of the probes of the signed-off preamplifier in the sylph-sizer design review (sections 6 and 7).

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 41
     - The pMOS switches of the proposal miss the 2% share at the fs crossings, where IN sits at 0.540 V and a pMOS finger has 19.9 kOhm (S0 at 4.27% of its segment at fs_rhigh, 3.99% at fs_rlow). A pMOS bank that meets 2% everywhere (182, 62 and 31 fingers) puts 1.76 pF on IN, and the bandwidth falls to 147.6 MHz at ff_hot_lowv_rhigh.
     - Ron is read at each point's own V(IN), and the nMOS and pMOS widths of each switch are found apart by a linear programme that meets the share at every corner and crossing with the least capacitance on IN at tt. The nMOS part of a transmission gate takes its gate from a second inverter, so that no switch gate sits on a code line. The chosen design has 7, 3 and 2 nMOS and 84, 28 and 14 pMOS fingers of 4 um.
     - tests/test_size.py (the pick of nMOS, pMOS or both, in both orders of the points, and a width past the finger limit); tests/test_switches.py (the tables against direct ngspice operating points); ``make check-op`` at every point; the review's trial of 84 + 7, 29 + 3 and 15 + 2 fingers gave a worst share of 1.79%, at least 183.7 MHz and 66.7 deg at the 15 points.
   * - 42
     - The capacitance argument of the proposal does not hold: its pMOS bank puts 828 fF on IN at tt against 773 fF for the present nMOS bank, and the jitter does not fall (20.85 against 20.71 ps at tt).
     - The capacitance per width of each part at VDS 0, with its junctions and overlaps at its own finger count, comes from the switch tables, and the sizing weighs it in the choice. No fall of the jitter is claimed.
     - tests/test_switches.py: the model's capacitance of a 7 + 84 finger transmission gate on IN within 10% of an ngspice .ac run at tt (609.6 against 604.7 fF when written); the jitter row of ``signoff run``.
   * - 43
     - An equal-width transmission gate needs 74 pairs and 1.52 pF on IN, and its bandwidth falls below the sizing's 180 MHz floor at two points.
     - Same as finding 41: the two halves are sized apart.
     - tests/test_size.py, as for finding 41.
   * - 44
     - Trading the phase margin at the crossings below 50 deg would ease a binding row, and with the nMOS switches the schematic gives 49.95 deg at ss_cold_lowv_rlow against 70.8 deg predicted.
     - The phase margin stays a gate at every point: a refusal at the corners, a listed miss at a crossing. With the switches sized at every point the least predicted phase margin is 66.8 deg.
     - tests/test_size.py (a case just past 50 deg is refused); the loop bench at every corner and crossing in ``make crossings``.
   * - 45
     - Near a 1.0 mA budget the bandwidth, not the phase margin, stops the design, and ff_cold_highv draws 1.26 times the tt current, so candidates near the top of the budget fail the supply gate.
     - The candidates run from half the current ceiling (the budget less its 20% margin) up to it, the supply gate holds at every point, and a budget without a design names the gates that refused its candidates, most first.
     - tests/test_size.py (0.5 mA names the bandwidth gate) and tests/test_sizing_run.py (1.5 mA names bandwidth; 1.8 mA finds a design and names what stops more current).
   * - 46
     - With the bulk on VDD the n-well leaks 3.2 to 4.8 nA into IN at 85 C, which shifts the baseline by up to -89 uV at code 100 and -11 uV at code 111.
     - None needed: the shift is under a fifth of a 0.5 mV trim step. It is not in the model's DC point.
     - The op bench at every corner (baseline of OUT) in ``signoff run``.
   * - 47
     - The better supply rejection with pMOS switches rests on a cancellation between the n-well and inverter paths and the M5 and PB path, and the code-line low-pass of the plan would sit ahead of the inverters.
     - Characterised only. The supply bench runs after extraction, and the code-line low-pass is taken up with the code lines on VDD.
     - The supply_step and supply_gain_peak rows of ``signoff run`` (stretch, at every corner); the code-line work of the preamplifier repairs.
   * - 48
     - A code change from 111 to 110 puts about the same charge into IN as with the nMOS switch but of the opposite sign (+177 against -166 fC at tt), so OUT falls by about 0.4 V.
     - Characterised only. The code is static during acquisition.
     - The code_step row of ``signoff run`` (stretch, at every corner).

The review also found sound: the switches off at code 000 with an unchanged supply current and off-state hit (3.349 against 3.332 mV at tt), a 10 mV step on G0 giving 19.7 uV on OUT against 9.2 mV with the nMOS switches, the linearity over 3 to 25 fC at 1.26% at ss_cold_lowv_rlow (1.54% with ideal switches), and start-up from 1 us and 10 ns VDD ramps at four points. These figures are from the review's own decks on the netlist with pMOS switches of the proposal's widths, not from a run of the project.

7 Review of the preamplifier repairs
====================================

The repairs build R_aux and R_aux6 from units of one rppd, give R_aux, R_aux6, R_8, R_b, C_PB and every n-well one VDD point, put a low-pass on each code line and add a start-up bench. After the main change was committed (9f4b346) and before its sign-off run, one reviewer read the change against the requirements and worked cases through it in ngspice, one thread per run, on schematic netlists of the designs of commits 41b4a0a (before) and 9f4b346 (after), on variants of them with elements split from VDD or bypass capacitors added, on an extracted netlist of the layout of 41b4a0a with the low-pass inserted at the pins or at the gates, and on layouts built from 41b4a0a, 9f4b346 and the top-lane change, read as an uncommitted patch and committed afterwards as ad98520. The reviewer's first session was cut off by a restart of the machine before it reported, and a second session turned its runs into the findings below. None of the reviewer's runs was on an extracted netlist of the new layout. The figures after extraction in the last column come from the runs of the project named there. The findings are numbered from 49.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 49
     - R_aux6 against R_aux at res_bcs, res_typ and res_wcs and at -40, 27 and 85 C: the one-off pair of 41b4a0a moves from 19.845 to 20.099 (1.3%), the units give 19.99991 at all nine points. Section 6.2 of the sylph-sizer architecture gives the ratio as 22:1, while the design uses 20 (M5 of 40 fingers against M6 of 2).
     - None needed. The design keeps the ratio of 20 (RATIO in the sizing), and the plan's 22:1 is not followed.
     - The layout check row R_aux unit (units of one PolyRes size, counts giving 20); tests/test_size.py (the ratio of the units at every resistor corner).
   * - 50
     - The VDD point is checked as a topology, not as a resistance. With 1 V between one element's VDD end and the rest of VDD, OUT peaks at 2.25 V/V for R_aux and 1.51 V/V for C_PB, and 0.015 to 0.13 V/V for R_8, R_b and R_aux6, so R_aux and C_PB are the pair that must share VDD. On the extracted layout of a6d343e the DC drop from the VDD pin is 15.9 to 16.4 mV at the four R_aux units, 10.2 mV at R_aux6 and 9.4 mV at C_PB at tt (18.4 to 19.1, 11.7 and 10.9 mV at ff_cold_rlow), against 14.9, 10.1 and 9.5 mV on the layout of 41b4a0a at tt.
     - Not fixed. The drop is R_aux's own 1 mA in the wiring behind the single point, so it shifts M5's bias by a few mV at DC and every extracted figure holds it. A wider feed to R_aux would cut it.
     - The supply rows of ``signoff run`` after extraction (supply_gain_peak at every corner, supply_lines_gain_peak bounded at 0.339 V/V); the drops above come from an operating point of the extracted netlist with the VDD ends probed, a deck of the review not kept in the project.
   * - 51
     - The low-pass cuts the coupling of G0 into OUT only for the wiring after it: on the extracted layout of 41b4a0a the coupling falls from 0.0257 to 0.0282 fC/mV to 0.00065 to 0.00072 fC/mV with the low-pass at the pins, and does not fall with it at the gates. The code bench steps G0 alone.
     - The low-pass sits at the pins, on the block's right edge, and the unfiltered lines run in the top lanes between VSS guards (finding 52). G1 and G2 are not stepped by a bench; their extracted coupling to any net but VSS and the filtered lines is given in ``doc/layout.rst``, section 6.
     - The code_coupling row (at most 0.00237 fC/mV, a tenth of the least figure before) after extraction at every corner in ``signoff run``.
   * - 52
     - On the layout of 9f4b346 the unfiltered lines run 47 to 113 um from their pins to the filters in the lowest lanes of the channel, and 55 drops, two of them from M5, cross the G0 line. 1 fF from G0 to FB alone would break the code_coupling bound (2.50e-3 fC/mV at ff_cold_rlow), and 100 aF to IN, NA or FB costs 2.0e-4 to 2.5e-4 fC/mV.
     - The code lines take the highest lanes of the middle channel, each between VSS guard tracks shared by adjacent lines (commit ad98520). Only the filters' own feeds and capacitor drops cross them.
     - The code_coupling row after extraction; ``python -m sylph.layout.parasitics`` and the coupling of each code line in ``doc/layout.rst``, section 6.
   * - 53
     - The corner of the low-pass is a twentieth of the predicted bandwidth, not of the simulated one: at ff_hot_lowv_rlow the corner of 11.15 MHz is 1/18.7 of the schematic's 208.2 MHz.
     - Not changed. The rule is stated against the prediction in ``doc/sizing.rst``; the coupling requirement, which is what the corner serves, is held after extraction.
     - tests/test_schematic.py (the filter's corner and settling time against ngspice at tt and ff_cold_rlow); the code_coupling row.
   * - 54
     - A code change settles within the stated time, but no bench measures it: at ss_hot_rhigh the line settles to 1% in 88 ns, OUT moves 167 mV and comes within 1 mV of its end 36 ns after the pin edge, and a probe pulse has its static gain within 1% after 60 ns.
     - The code bench prints code_settle_ns, the time from G0 falling (111 to 110) after which OUT stays within 1 mV of its value at the end of a 600 ns run, and the row code_settle holds it at the project's bound of 200 ns (the sizing's CODE_SETTLE_S). A probe pulse's gain after the change is not measured.
     - The code_settle row of ``signoff run`` at every corner after extraction; tests/test_benches.py (an RC stand-in against its exact settling time within 0.2%, a stand-in still moving at the end that must stop the deck, the figure against the written waveform at tt within 0.1%, and the G0 filter capacitor at 12 and 13 times its size, just inside and just past the bound).
   * - 55
     - Gate leakage through the filter resistor: at most 536 pA at ff_hot_lowv_rhigh, 9.2 uV across R_G0.
     - None needed.
     - Not tested; the figure is five orders below an inverter's switching margin.
   * - 56
     - Start-up at tt, ss_hot_rhigh and ff_cold_rlow, codes 111 and 000, from a 1 us and a 20 ns ramp: every node reaches its operating point (at most 0.10 mV off at 3 ms on the schematic), and the supply current peaks at 1.15 to 1.66 mA after a 20 ns ramp.
     - None needed.
     - The startup_error and startup_bias_error rows of ``signoff run`` after extraction (finding 26).
   * - 57
     - The start-up bench judged every node only at 3 ms, so a stand-in whose bias a node charged by 0.3 nA turns on 2.3 ms after the ramp passed it (0.0024 mV).
     - The bench also writes every node 2 us after the ramp's end, and the bias nodes (PB, VB1, X, S5, S6, XR, G8, IN, OUT) must be within 2 mV of their operating point there (startup_bias_error, startup_000_bias_error). A bias node that is missing or named twice fails the figure.
     - tests/test_benches.py: the late stand-in (``tests/cases/benches/late_preamp.spice``, 837.8 mV) fails the bias row, hand-made cases just inside and past 2 mV, a bias node missing and named twice, and the worst picked in both orders.
   * - 58
     - The start-up times reported the last node of all to settle, which is an inner node of the NOR's pMOS stack that only leakage holds at code 111 (8 us to 0.96 ms), and VDD itself at code 000.
     - The bias nodes get their own time, the last entry of any bias node into a 10 mV band after the start of the ramp (startup_bias_time, startup_000_bias_time, stretch rows).
     - The start-up rows of ``signoff run``; the schematic test at tt holds both bias times below 3 us.
   * - 59
     - The change costs the binding rows nothing on the schematic (bandwidth within 0.1 MHz, phase margin within 0.01 deg, jitter within 0.005 ps at the five corners), and the block grows from 22350 to 25222 um2.
     - None needed on the schematic. After the review, the extracted layout of ad98520 lost 4.1 MHz of bandwidth at ss_hot_rhigh (178.7 against 182.8 MHz), because FB ran beside NC; commit a6d343e gives FB and NC an empty lane on either side (``doc/layout.rst``, section 6), and the block grows to 26392 um2. The area stretch row (20000 um2) was already missed.
     - The rows of ``signoff run`` after extraction, before and after, in ``doc/extraction.rst``, section 7.
   * - 60
     - The code-line pins sit 4.40 um inside the block's right edge, between the ends of two VSS guard tracks and above the Metal3 ground column of the guards.
     - Open. The pins of every signal lie inside the p+ guard ring, so the pin places go with the LEF of the views work, which must carry each pin to the boundary.
     - Not covered yet; the pending row sylph:views:lef stands.
   * - 61
     - Nothing bounded VDD to OUT with the code lines on VDD, so a layout whose lines bypass their low-pass would pass; with the low-pass at the gates the extracted layout of 41b4a0a gave 0.340 V/V at tt.
     - supply_lines_gain_peak has the project's bound of 0.339 V/V, the least figure of the design before the low-pass (0.3399 V/V at tt).
     - The supply_lines_gain_peak row of ``signoff run`` after extraction at every corner.
