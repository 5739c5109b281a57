* ============================================================================
* dead_preamp.spice   preamp stand-in whose output never moves
* ============================================================================

.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
RIN IN VSS 1k
VOUT OUT VSS 0.5
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g
RVDD VDD VSS 1g
.ends
