* ============================================================================
* stalled_preamp.spice   linear stand-in whose transient stops at 3 ns
* ============================================================================

* The amplifier output holds ln(3 ns - time), which has no value after 3 ns,
* so a transient fails there with a timestep too small.
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
VSENSE IN VSS 0
BAMP A VSS V = -5k*I(VSENSE) + 1m*ln(3n - time)
RO A OUT 1k
CO OUT VSS 1p
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g
RVDD VDD VSS 1g
.ends
