* ============================================================================
* rc_ktc.sp   trnoise current into a resistor and capacitor
* ============================================================================

* The head written by tests/test_noise_sources.py sets in_na and step_in
* (a current source of density 4kT/R), run_length and tran_step. The sigma
* of n1 must come out as sqrt(kT/C), 64.37 uV at 300.15 K and 1 pF.

I1 0 n1 dc 0 trnoise({in_na} {step_in} 0 0)
R1 n1 0 1k
C1 n1 0 1p

.control
tran $&tran_step $&run_length 0 $&tran_step
wrdata static.txt v(n1)
.endc

.end
