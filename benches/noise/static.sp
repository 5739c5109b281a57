* ============================================================================
* static.sp   output with the noise sources and no signal
* ============================================================================

* The head written by sylph.jitter_ensemble sets the corner, the source
* lines (sources.inc), the run length and the time step.

.include dut.inc
.include detector.inc

.save v(out)

.control
set num_threads=1
alterparam qin=0
reset
tran $&tran_step $&run_length 0 $&tran_step
wrdata static.txt v(out)
.endc

.end
