* ============================================================================
* startup.sp   VDD ramp from 0 V against the operating point
* ============================================================================

.include dut.inc
.include detector.inc

.options reltol=1e-4 vntol=1e-7
.csparam t_bias={t_ramp+2u}

* ----------------------------------------------------------------------------
* Operating point and ramp, code 111 and then code 000
* ----------------------------------------------------------------------------

* Each code writes every node voltage of the operating point at full VDD and
* of two transients in which VDD and the high code lines ramp from 0 V to vdd
* over t_ramp = 1 us, as ascii raw files in the run folder, which
* benches/startup.py compares. The first transient ends at t_bias = t_ramp +
* 2 us and the second at 3 ms, both in steps of at most 1 us. The transients
* have no initial conditions and no uic, so they start from the DC point with
* VDD at 0 V. The expanded netlist goes beside them, so that the script can
* tell the nodes that only capacitors touch. ngspice warns that it cuts the
* long .model lines of that listing, which the script does not read.
*
* The bias errors judge the bias nodes PB, VB1, X, S5, S6, XR, G8, IN and OUT
* at t_bias, so a bias that starts late fails them even when it has settled
* by 3 ms, and the bias times are the last entries of those nodes into the
* 10 mV band. The bias settles within the ramp. The 3 ms errors and times
* judge every node, and the slowest of them are the ones that only leakage
* holds, such as the inner nodes of the NOR's pMOS stack at code 111, which
* come within 10 mV of the operating point about 0.96 ms after the start of
* the ramp (startup_time_ns at ff_cold_rlow, signoff sim on the extracted
* layout of design commit 41b4a0a). At code 000 the last to enter are VDD and
* the nodes that follow it, at the end of the ramp. The truncation error
* shortens the steps to about 20 ns over the ramp.
*
* At such nodes the default reltol of 1e-3 left the operating point 0.85 mV
* from where the transient settles (ss_hot_rhigh, same run), which is
* tolerance, not start-up. Here reltol 1e-4 and vntol 0.1 uV cut it to about
* 0.01 mV.
*
* strict_errorhandling ends ngspice with exit 1 on a failed analysis, which
* would otherwise leave an empty or partial plot. A test on a missing vector
* is false, so each check holds for a good figure and stops in its else.
.control
set strict_errorhandling
set filetype=ascii
alterparam ramp = 1
alterparam lines_on_vdd = 1
alterparam qin = 0

* ----------------------------------------------------------------------------
* Code 111
* ----------------------------------------------------------------------------

alterparam code = 7
alterparam g0_final = 1
reset
listing e > startup_listing.txt
op
write startup_op_111.raw
let vdd_op = v(vdd)

tran 1u $&t_bias 0 1u
write startup_bias_111.raw
let t_last = time[length(time) - 1]
let vdd_last = v(vdd)[length(time) - 1]
if abs(t_last - t_bias) < 1p and abs(vdd_last - op1.vdd_op) < 1u
else
  echo Error: startup_bias_111 cannot be computed
  quit 1
end

tran 1u 3m
write startup_tran_111.raw
let t_last = time[length(time) - 1]
let vdd_first = v(vdd)[0]
let vdd_last = v(vdd)[length(time) - 1]
if t_last > 2.999m and abs(vdd_first) < 1u and abs(vdd_last - op1.vdd_op) < 1u
else
  echo Error: startup_tran_111 cannot be computed
  quit 1
end

* ----------------------------------------------------------------------------
* Code 000
* ----------------------------------------------------------------------------

alterparam code = 0
alterparam g0_final = 0
reset
op
write startup_op_000.raw
let vdd_op = v(vdd)

tran 1u $&t_bias 0 1u
write startup_bias_000.raw
let t_last = time[length(time) - 1]
let vdd_last = v(vdd)[length(time) - 1]
if abs(t_last - t_bias) < 1p and abs(vdd_last - op2.vdd_op) < 1u
else
  echo Error: startup_bias_000 cannot be computed
  quit 1
end

tran 1u 3m
write startup_tran_000.raw
let t_last = time[length(time) - 1]
let vdd_first = v(vdd)[0]
let vdd_last = v(vdd)[length(time) - 1]
if t_last > 2.999m and abs(vdd_first) < 1u and abs(vdd_last - op2.vdd_op) < 1u
else
  echo Error: startup_tran_000 cannot be computed
  quit 1
end
.endc

.end
