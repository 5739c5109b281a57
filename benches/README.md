# Benches

Each bench is a plain ngspice deck that includes `dut.inc` (the preamplifier at
the nominal code 111, FB joined to OUT through the idle loop probe, 100 fF on
OUT) and `detector.inc` (3.4 pF and the triangular charge pulse; 1.8 pF and
3.8 pF through the parameter `cdet`). With `lines_on_vdd = 1` every high code
line follows VDD, as a register on the chip's supply drives it, and with
`ramp = 1` a transient starts with VDD at 0 V and reaches it at `t_ramp`. `signoff` supplies the models, corner,
temperature and extracted cell, and judges every figure printed as
`name = value`.

The benches are listed below.

| bench | deck | prints |
|---|---|---|
| op | `op.sp` | `idd_ma`, DC current from VDD with no signal, and node voltages |
| ac | `ac.sp` | `bw_mhz`, first -3 dB point of V(OUT)/I(IN) above 1 kHz, and `zt_kohm` at 1 kHz |
| loop | `loop.sp` | `pm_deg`, `ugf_mhz` and `loop_gain_1k` of the loop gain from Tian's double injection between OUT and FB |
| charge | `charge.sp` | `amp_Qfc_mv` for Q of 3 to 40 fC, `gain_mv_per_fc`, `linearity_25fc_pct`, `linearity_40fc_pct`, `rise_8fc_ns` |
| jitter | `jitter.sp` | `noise_mv` (.noise of OUT from 1 kHz to 10 GHz), `slope_mv_per_ns` at 40% of the 8 fC pulse, `jitter_8fc_ps`, and `slope_thresh_mv_per_ns` and `jitter_thresh_ps` at the baseline plus 3.0 mV, where the discriminator fires |
| mc | `mc.sp` | `baseline_mv`, DC level of OUT, one value per mismatch sample |
| supply | `supply.sp` | `supply_step_mv`, greatest excursion of OUT after a 10 mV VDD step, `supply_dc_mv`, and `supply_gain_1k` and `supply_gain_peak` (V/V) of the transfer from VDD to OUT, then `supply_lines_step_mv` and `supply_lines_gain_peak` with the code lines on VDD |
| code | `code.sp` | `idd_off_ma` and `off_hit_mv` (25 fC) at code 000, `code_step_fc` and `code_settle_ns` for G0 falling, `code_coupling_fc_per_mv` from G0 |
| startup | `startup.sp`, then `startup.py` | `startup_error_mv` and `startup_000_error_mv`, the greatest difference of any node from its operating point 3 ms after a 1 us VDD ramp from 0 V at codes 111 and 000, and `startup_time_ns` and `startup_000_time_ns`, the last time at which any node lies more than 10 mV from it, then `startup_bias_error_mv`, `startup_000_bias_error_mv`, `startup_bias_time_ns` and `startup_000_bias_time_ns`, the same for the bias nodes 2 us after the end of the ramp |

A bench deck stops on a figure that it cannot compute, and never prints such a
figure as 0. Each of the nine decks sets `strict_errorhandling`, so a failed
analysis (no operating point, a transient that stops short) ends ngspice at
once with exit 1 and the line `ERROR: fatal error in ngspice, exit(1)`. Each
figure is checked before it is printed, and one that is missing or not finite,
or not positive where the table below requires it, ends the deck with
`Error: NAME cannot be computed` and exit 1, where NAME is the figure or the
vector named in the table. Figures printed before the stop stay in the log, and the
exit code voids the run. A figure measured as zero, such as the supply
transfer of a netlist with no path from VDD to OUT, is printed. The table
below lists what makes a figure go missing and which values must be positive.

| deck | a figure goes missing when | must be positive |
|---|---|---|
| op | the netlist lacks one of the nets X, VB1, XR, PB, S5 and S6 | |
| ac | V(OUT) is zero, so it has no level in dB, or it has no -3 dB point below 10 GHz | |
| loop | the loop gain does not fall through 1 | |
| charge | the 8 fC pulse has no 10% or 90% rising crossing after 2 ns | every amplitude, `rise_8fc_ns` |
| jitter | the 8 fC pulse has no 40% rising crossing after 2 ns, or no rising crossing of the baseline plus 3.0 mV after 2 ns | `noise_mv`, the 8 fC amplitude (`amp_8fc`), `slope_mv_per_ns`, `jitter_8fc_ps`, `slope_thresh_mv_per_ns`, `jitter_thresh_ps` |
| mc | | |
| supply | | |
| code | OUT is still 1 mV or more from its value at the end of the run after half the run (`code_settle_ns`) | the gain at 8 fC and code 111 (`gain_v_per_fc`), which divides the charge equivalents |
| startup | a transient ends before 3 ms or does not start with VDD at 0 V (`startup_tran_111`, `startup_tran_000`), a bias transient does not end at t_ramp + 2 us with VDD at 1.2 V (`startup_bias_111`, `startup_bias_000`), a file that the deck writes is missing or garbled, a node is missing from one plot of a code, or the plots hold no common node; the time alone when a node lies outside the 10 mV band at 3 ms or no node ever leaves it; the bias figures of a code alone when a bias node matches no node or more than one | |

The start-up deck ramps VDD and the high code lines (`ramp` and `lines_on_vdd`
of `dut.inc`) from 0 V to 1.2 V over 1 us, with no initial conditions, at code
111 and then at code 000. For each code it writes the operating point at full
VDD, a transient to t_ramp + 2 us and a transient to 3 ms as ascii raw files in
the run folder, beside the expanded netlist, and `startup.py`, the bench's post
script, compares every node voltage that the operating point and the long
transient hold. The bias errors compare only the bias nodes PB, VB1, X, S5,
S6, XR, G8, IN and OUT at the end of the short transient, so a bias that starts
late fails them even when every node has settled by 3 ms. A bias node is
matched by the last part of its name after the instance prefix, whatever the
case, which finds each of them exactly once both in the schematic netlist
(`xdut.pb`, `in`) and in the extracted one. The transient runs that long because some nodes
are held only by leakage, such as the inner nodes of the NOR's pMOS stack at
code 111. A node that only capacitors and resistors of 1 TOhm or more touch,
such as the body of an rppd resistor in the extracted netlist with its tie to
ground, has no operating point of its own, so the script names such nodes in
the log and leaves them out. The deck sets reltol to 1e-4 and vntol to 0.1 uV,
since at a node held by leakage the default tolerance alone leaves the
operating point most of a mV from where the transient settles. The script logs
the node of each figure and prints the errors, the bias errors, the times and
the bias times in that order. A figure that it cannot compute gets the line
`Error: NAME cannot be computed because REASON` in its place, the figures that
can be computed are still printed, and the script ends with exit 1. A node in
another state, as in a bias that did not start, thus prints its error and an
error line for the time. The 10 mV band is a fifth of the 50 mV VDS - vdsat margin that the
sizing holds. The rows `startup_error`, `startup_000_error`,
`startup_bias_error` and `startup_000_bias_error` allow 2 mV, which a settled
node meets by a wide margin and a node left in another state misses by
hundreds of mV, and they run at tt, ss_hot_rhigh and ff_cold_rlow,
the corners of the start-up requirement.

The code bench changes the code from 111 to 110 at 5 ns, with G0 falling
over 100 ps, and runs to 600 ns in steps of at most 0.2 ns. `code_step_fc`
is the greatest excursion of OUT after the edge, and `code_settle_ns` the time
from the edge after which OUT stays within 1 mV of its value at 600 ns. That
value stands for the final one only if OUT has held within the band for at
least as long as it took to get there, so a figure past half the run (297.5
ns) stops the deck with `Error: code_settle_ns cannot be computed because OUT
is 1 mV from its end after half the run`. OUT that never leaves the band, as
on the linear stand-in, gives 0 ns.

The jitter bench prints its 40% figures before it turns to the threshold.
The threshold is 3.0 mV above the baseline read at 1.9 ns, the nominal
threshold of the discriminator, and the deck holds the same value as
`THRESHOLD_V` in `sylph.model`, from which the sizing predicts
`jitter_threshold_ps`. An 8 fC amplitude that is not above 3.0 mV ends the
deck with `Error: jitter_thresh_ps cannot be computed because the 8 fC
amplitude is not above the threshold`.

`tests/test_benches.py` runs the decks on the stand-ins in
`tests/cases/benches` (an output held at 0.5 V, an output of reversed
polarity, no operating point, a transient that stops at 3 ns, an output that
rises before the pulse, an output that passes the threshold before the
pulse, no pole below 10 GHz) and requires the exit code, the error line and
the absence of the figure. On `settling_preamp.spice`, where OUT follows a
tenth of V(G0) through a pole of 20 ns, `code_settle_ns` must lie within 0.2%
of the settling of that pole after the 100 ps ramp of G0, and with the pole
at 100 ns the deck must stop. On the built netlist at tt the figure must
agree within 0.1% with the same time found in Python from the written
waveform, and copies of the netlist with the filter capacitor of G0 at 12 and
13 times its size must fall just inside and just past the 200 ns bound. It runs the start-up deck on a stand-in whose
bias has a stable state at 0 V and no start-up path
(`latch_preamp.spice`), where the error is 1200 mV against the 2 mV bound
and the time stops, and on a stand-in whose bias starts about 2.3 ms after
the ramp (`late_preamp.spice`), which meets the 3 ms error and misses the
bias error by hundreds of mV. It runs the post script on the hand-made cases
in `tests/cases/startup` (errors and bias errors just inside and just past the
bound, unequal errors, bias errors and entries in both orders, a node just
inside and just outside the band at the end, a node that only capacitors and
a tie touch, a missing file, a garbled line, a missing node, a bias node
missing or matched twice, no common node and no ramp). It also requires the set of figures that each deck prints on the
linear stand-in, or on the netlist for op and loop. Copies of the linear
stand-in scaled to an 8 fC amplitude 1% above and 1% below 3.0 mV must print
`jitter_thresh_ps` and stop without it. On the built netlist at tt, both
jitter figures must lie within 10% of the sizing's predictions
(`jitter_8fc_ps` and `jitter_threshold_ps` in `sizing.json`), a bound that
each figure misses when it is held to the other's prediction.

`signoff run` runs every bench that a row of the specification uses, at the
five corners on the extracted layout (`mc` over 40 fixed-seed mismatch samples
at tt, `startup` at the three corners of its rows). The specification sets no
limit on the supply and code figures nor on the jitter at the threshold, so `signoff/preamp.toml` lists them as stretch
rows without a bound (`jitter_8fc_threshold` for `jitter_thresh_ps`), which
signoff runs and prints and which gate nothing. The exceptions are
`code_coupling`, which the project bounds at 0.00237 fC/mV, a tenth of the
least figure before the code-line low-pass, and `code_settle`, which the
project bounds at 200 ns, the settling time to which the sizing sets that
low-pass (`CODE_SETTLE_S`). `make characterise` runs them
at tt with the three detector capacitances, beside the sweep of every gain
code, and `make crossings` runs every bench at the crossings.

The decks under `noise/` cross-check the jitter bench with transient noise
(`doc/jitter.rst`). `sylph.noise_sources` and `sylph.jitter_ensemble` write
their heads (corner, netlist with a 0 V source VNG in series with M0's gate,
the trnoise source lines) and run them under `unshare --pid --fork`, so that
each trnoise stream repeats. They are listed below.

| deck | prints or writes |
|---|---|
| `noise/fit.sp` | `noise_v` (as the jitter bench), the output density and the transfers to OUT from IN and from VNG as files, and `level40`, `t40`, `jitter_ps` of the noiseless pulse of charge `qin` |
| `noise/static.sp` | v(OUT) with both noise sources and no signal |
| `noise/ensemble.sp` | v(OUT) with both noise sources and a train of detector pulses 50 ns apart |

The decks under `design/` are design-time decks of the hand-sized first cut
(`design/first_cut.spice`) that `signoff` does not run. They are listed below.

| deck | make target | prints |
|---|---|---|
| `design/first_cut.sp` | `first-cut` | small-signal figures of M0, M1 and M5, stack margins, bandwidth and the loop gain from a double-injection probe between OUT and FB, at tt |
| `design/swing.sp` | `design-cases` | amplitudes over 3 to 40 fC and their linearity, at tt, ss_hot_rhigh and ff_cold_rhigh |
| `design/code000.sp` | `design-cases` | the output for an 8 fC and a 25 fC hit at code 000 against the width of S_rst, at tt |
