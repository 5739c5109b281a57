* ============================================================================
* no_solution_preamp.spice   preamp stand-in with no operating point
* ============================================================================

* BNO drives 1 mA x (V(OUT)^2 + 1) into OUT against 1 kOhm, so OUT must meet
* V^2 - V + 1 = 0, which has no real root.
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
RIN IN VSS 1k
RO OUT VSS 1k
BNO VSS OUT I = 1m*(V(OUT,VSS)*V(OUT,VSS) + 1)
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g
RVDD VDD VSS 1g
.ends
