==================================
Jitter method and its cross-check
==================================

The jitter row is judged by one method. The jitter bench (``benches/jitter.sp``) integrates the .noise spectrum of OUT from 1 kHz to 10 GHz and divides its sigma by the slope of the noiseless 8 fC pulse at 40% of its amplitude on the leading edge. This document checks that method against a transient ensemble, in which two trnoise sources sized from the .noise spectrum drive the preamplifier through a train of pulses, and the sigma of the 40% crossing time is read from the waveform.

1 Noise sources
===============

``python -m sylph.noise_sources`` runs ``benches/noise/fit.sp`` at one corner on a netlist of the preamplifier (the schematic netlist, or the extracted netlist that signoff wrote). A 0 V source VNG is put in series with the gate of M0. In the extracted netlist M0 is 22 devices, each gate fed from VNG through a unit VCVS, and the devices found must add up to M0's width in ``sizing.json``. The deck prints the .noise sigma of OUT as the jitter bench does, writes the output density and the transfers to OUT from the detector current and from VNG, and runs the noiseless pulse of the chosen charge.

Two white densities are fitted by non-negative least squares to the output density: a current density at IN (through the transimpedance) and a voltage density at M0's gate (through the transfer from VNG). Each point's relative error is weighted by its share of the output power per unit of log frequency, because that share is what the sigma of OUT sums. The fitted sigma must lie within 5% of the .noise sigma, or the run fails. The fit error of each decade is written beside the source lines in ``sources.inc``.

trnoise draws one sample per step and joins the samples by straight lines, which shapes a white density by (2 + cos(2 pi f T))/3 for a step T. The current source runs at 50 ps, the Nyquist step of the 10 GHz limit, and the gate source at 0.618 times that (30.9 ps), so that the two sources never place a breakpoint at the same time. With a common step, the near-coincident breakpoints of the two sources made ngspice take about 30 time points per step, down to femtoseconds, and ran six times slower. The step is halved until the shaping loses at most 1% of the fitted sigma; at 50 ps it loses 0.2% to 0.5%. A sample rms of sqrt(S/(2T)) gives the one-sided density S at low frequency.

ngspice 45 seeds trnoise from its process id and ignores ``setseed``. Every transient with trnoise sources therefore runs under ``unshare --pid --fork``, where ngspice is always process 1 and the noise stream repeats. When unshare is missing or refused, the run fails with the reason that unshare gave. It never runs unfixed.

The fits on the two netlists are listed below (``python -m sylph.noise_sources --netlist NETLIST --corner CORNER`` on the code of commit b542cfb; the extracted netlist is the one that ``signoff run`` wrote for commit 41c1795, whose design is unchanged).

============================  ==========  ==========  ==========  ========  ========  =========
netlist, corner               en          in          .noise      fit       1-10 GHz  jitter
                              nV/rtHz     pA/rtHz     mV          error     error     ps
============================  ==========  ==========  ==========  ========  ========  =========
schematic, tt                 1.245       2.352       0.5382      -1.2%     -18.7%    19.68
extracted, tt                 1.444       2.369       0.4186      -1.0%     -26.3%    20.97
extracted, ss_hot_rlow        1.648       2.714       0.4330      -1.1%     -26.9%    23.92
============================  ==========  ==========  ==========  ========  ========  =========

The 1 to 10 GHz decade holds 29% of the output power on the schematic and 16% on the extracted netlist, and the two white sources give a quarter less there than .noise. The 0.1 to 1 GHz decade, which holds 68% to 78% of the power, is fitted within 5%, and the sigma within 1.2%. The jitter of the fit deck on the extracted netlist equals the sign-off figures of ``doc/characterisation.rst`` (20.97 ps at tt, 23.92 ps at ss_hot_rlow), which confirms that the deck repeats the jitter bench.

2 Static cases
==============

Two cases without signal run in CI (``tests/test_noise_sources.py``). The figures below come from a run of those tests on the code of commit b542cfb.

The first is a trnoise current of density 4kT/R into 1 kOhm in parallel with 1 pF, for 10 us at a 50 ps step. Its sigma must be sqrt(kT/C), 64.37 uV at 300.15 K, within 5%. The run gave 63.35 +/- 0.22 uV (-1.6%). The interpolation of the source accounts for -0.8% of it, since the shaping above leaves (2 + exp(-2 pi fp T))/3 of the variance for a pole at fp. A second run in a fresh folder writes the same waveform byte for byte.

The second is the preamplifier at tt (schematic netlist) with the sized sources and no signal, for 2 us. The sigma of OUT after 20 ns must lie within 10% of the .noise sigma. The run gave 0.5318 +/- 0.0028 mV against 0.5382 mV (-1.2%) in 115 s. ``make test`` prints this result with the fit (``build/noise/static.txt``).

The uncertainty of a static sigma comes from batch means: the run is cut into 10 equal spans, and the uncertainty is the standard deviation of the ten sigmas over the square root of ten.

3 Ensemble against .noise
=========================

``make jitter-ensemble`` (``python -m sylph.jitter_ensemble``) fits the sources at the five corners for 8 fC, takes the corner with the greatest .noise jitter, and runs one transient of 200 pulses 50 ns apart at tt and at that corner, and at 5.6 fC and 25.7 fC at tt. Each pulse has the detector's shape (0.6 ns rise and fall). The crossing of each pulse is read at the noiseless 40% level of the fit deck, so the delay from the pulse's start carries the noise at the crossing as a discriminator sees it. A pulse without a crossing within 25 ns, a pulse that starts above the level, or fewer than 200 pulses fails the run. The ensemble sigma must lie within 20% of the .noise jitter.

For a normal draw of N delays the standard error of the sample sigma is sigma/sqrt(2(N - 1)), 5.0% for 200 pulses. It is listed beside each comparison.

The run on the re-sized design with transmission-gate switches (``python -m sylph.jitter_ensemble --jobs 2`` on the build of commit 3dd4f17, 2026-12-23) took 1899 s wall on two cores (each ensemble 906 to 981 s). The .noise jitter at 8 fC on the schematic was 21.56 ps at tt, 24.50 ps at ss_hot_rhigh, 24.85 ps at ss_hot_rlow, 18.03 ps at ff_cold_rhigh and 18.37 ps at ff_cold_rlow, so the second corner is ss_hot_rlow. The comparisons are listed below.

=============  =====  ======  ==========  ==========  ========  ======  ==========  ==========
corner         fC     pulses  .noise ps   ensemble    standard  error   mean delay  noiseless
                                          ps          error ps          ps          delay ps
=============  =====  ======  ==========  ==========  ========  ======  ==========  ==========
tt             8.0    200     21.56       20.50       1.03      -4.9%   708.3       709.7
ss_hot_rlow    8.0    200     24.85       23.93       1.20      -3.7%   700.2       702.1
tt             5.6    200     30.69       29.83       1.50      -2.8%   707.0       709.4
tt             25.7   200     6.92        6.27        0.31      -9.4%   711.3       711.6
=============  =====  ======  ==========  ==========  ========  ======  ==========  ==========

Every comparison lies within the 20% bound. At 8 fC and 5.6 fC the ensemble lies within 1.1 standard errors of the .noise figure, and at 25.7 fC it is 2.1 standard errors low, as in the earlier run, where the leading edge is no longer a scaled copy of the 8 fC one. The jitter scales as the inverse of the charge from 5.6 to 8 fC (30.69 against 21.56 x 8/5.6 = 30.80 ps). The mean delay of each ensemble lies within two standard errors of its mean of the noiseless delay.

The earlier run on the code of commit b542cfb (before the replica bias of X and the switch change) took 1168 s and gave, in the same order, 19.68 against 18.95 ps (-3.7%), 22.70 against 22.26 ps (-1.9%), 28.01 against 27.80 ps (-0.7%) and 6.31 against 5.77 ps (-8.7%). The ensemble was not run between those two commits.

4 Not run
=========

The ensemble and the static run use the schematic netlist. On the extracted netlist (4373 lines) the transient took 60 s per 20 ns at tt, about 11 ms per time point, so 200 pulses would take about 8 hours for each run. The fit on the extracted netlist is listed in section 1. Flicker noise lies below 1 MHz, where the fit departs by up to -98%, and it holds less than 0.1% of the output power.
