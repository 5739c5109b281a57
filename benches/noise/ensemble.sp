* ============================================================================
* ensemble.sp   train of detector pulses with the noise sources
* ============================================================================

* The head written by sylph.jitter_ensemble sets the corner, the source
* lines, the charge of each pulse (train_charge), the pulse period
* (train_period), the run length and the time step. Each pulse has the
* detector's triangular shape, 0.6 ns rise and 0.6 ns fall.

.include dut.inc
.include detector.inc

* A pulse width of 0 reads as the default (the run length), so the top is 1 fs wide.
ITRAIN IN 0 dc 0 pulse(0 {2*train_charge/1.2n} {tstart} 0.6n 0.6n 1f {train_period})

.save v(out)

.control
set num_threads=1
alterparam qin=0
reset
tran $&tran_step $&run_length 0 $&tran_step
wrdata ensemble.txt v(out)
.endc

.end
