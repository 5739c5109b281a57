* ============================================================================
* inverted_preamp.spice   linear stand-in with the output polarity reversed
* ============================================================================

* OUT falls from 0 V during a pulse, so its peak after 2 ns lies just below
* its level before the pulse and every amplitude is negative. RO gives OUT
* noise.
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
VSENSE IN VSS 0
HAMP A VSS VSENSE 5k
RO A OUT 1k
CO OUT VSS 1p
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g
RVDD VDD VSS 1g
.ends
