* ============================================================================
* code.sp   code 000, a code change and G0 coupling
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Gain at code 111 for the charge equivalents
* ----------------------------------------------------------------------------

* code_step_fc and code_coupling_fc_per_mv are output excursions divided by
* the 8 fC gain at code 111: the first for G0 falling at 5 ns, the second
* for the peak of V(OUT)/V(G0) over frequency and 1 mV on G0.
*
* strict_errorhandling ends ngspice with exit 1 on a failed analysis, which
* would otherwise leave an empty or partial plot. A test on a missing vector
* is false, so each check holds for a good figure and stops in its else.
.control
set strict_errorhandling
tran 5p 14n
meas tran base find v(out) at=1.9n
meas tran top max v(out) from=2n to=14n
let gain_v_per_fc = (top - base)/8
if gain_v_per_fc > 0 and gain_v_per_fc < 1e300
else
  echo Error: gain_v_per_fc cannot be computed
  quit 1
end

* ----------------------------------------------------------------------------
* Coupling from G0 into OUT, no charge
* ----------------------------------------------------------------------------

alter @idet[acmag] = 0
alter @vg0[acmag] = 1
ac dec 50 1e6 1e10
let coupling = abs(v(out))
let coupling_peak = vecmax(coupling)
let code_coupling_fc_per_mv = coupling_peak*1e-3/tran1.gain_v_per_fc

if abs(code_coupling_fc_per_mv) < 1e300
else
  echo Error: code_coupling_fc_per_mv cannot be computed
  quit 1
end
print code_coupling_fc_per_mv

* ----------------------------------------------------------------------------
* Code change 111 to 110 at 5 ns, no charge
* ----------------------------------------------------------------------------

* The change runs to 600 ns in steps of at most 0.2 ns, which hold the peak
* within 0.01% of a run in 5 ps steps. The peak is sought over the whole run,
* since a slower line filter moves it later.
alterparam qin = 0
alterparam g0_final = 0
reset
tran 5p 600n 0 0.2n
meas tran settled_before find v(out) at=4.9n
let change = abs(v(out) - settled_before)
meas tran change_peak max change from=5n
let code_step_fc = change_peak/tran1.gain_v_per_fc

if abs(code_step_fc) < 1e300
else
  echo Error: code_step_fc cannot be computed
  quit 1
end
print code_step_fc

* code_settle_ns runs from the G0 edge to the last time that OUT is 1 mV from
* its value at the end of the run, interpolated between the last sample
* outside the band and the next. OUT must then stay in the band for at least
* as long again, so that the end stands for the final value, and a later
* figure stops the deck.
let final = v(out)[length(time) - 1]
let away = abs(v(out) - final)
let outside = (away gt 1e-3)*(time gt 5n)
let last = vecmax(outside*vector(length(time)))
if last > 0
  let share = (away[last] - 1e-3)/(away[last] - away[last + 1])
  let settled_at = time[last] + share*(time[last + 1] - time[last])
else
  let settled_at = 5n
end
let code_settle_ns = (settled_at - 5n)*1e9
let half_run_ns = (time[length(time) - 1] - 5n)*0.5e9

if code_settle_ns >= 0 and code_settle_ns < 1e300
else
  echo Error: code_settle_ns cannot be computed
  quit 1
end
if code_settle_ns <= half_run_ns
else
  echo Error: code_settle_ns cannot be computed because OUT is 1 mV from its end after half the run
  quit 1
end
print code_settle_ns

* ----------------------------------------------------------------------------
* Code 000: current and a 25 fC hit
* ----------------------------------------------------------------------------

alterparam code = 0
alterparam g0_final = 0
alterparam qin = 25f
reset
op
let idd_off_ma = -i(vsup)*1e3

if abs(idd_off_ma) < 1e300
else
  echo Error: idd_off_ma cannot be computed
  quit 1
end
print idd_off_ma

tran 5p 14n
meas tran off_base find v(out) at=1.9n
let off_excursion = abs(v(out) - off_base)
meas tran off_peak max off_excursion from=2n to=14n
let off_hit_mv = off_peak*1e3

if abs(off_hit_mv) < 1e300
else
  echo Error: off_hit_mv cannot be computed
  quit 1
end
print off_hit_mv
.endc

.end
