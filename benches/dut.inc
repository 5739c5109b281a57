* ============================================================================
* dut.inc   preamplifier at the nominal gain code, FB joined to OUT
* ============================================================================

.param code_g2=1 code_g1=1 code_g0=1

VSUP  VDD 0 {vdd}
VG2   G2  0 {code_g2*vdd}
VG1   G1  0 {code_g1*vdd}
VG0   G0  0 {code_g0*vdd}

XDUT  IN OUT OUT G0 G1 G2 VDD 0 preamp
CLOAD OUT 0 100f
