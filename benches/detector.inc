* ============================================================================
* detector.inc   LGAD pad: capacitance and triangular charge pulse
* ============================================================================

* C_det is 3.4p for every specification row; 1.8p and 3.8p are characterised.
* The pulse draws the charge qin out of IN over a 1.2 ns base (0.6 ns rise,
* 0.6 ns fall), with a peak current of 2 qin / 1.2 ns.
.param cdet=3.4p qin=8f tstart=2n
.param ipeak={2*qin/1.2n}

CDET IN 0 {cdet}
IDET IN 0 dc 0 ac 1 pwl(0 0 {tstart} 0 {tstart+0.6n} {ipeak} {tstart+1.2n} 0)
