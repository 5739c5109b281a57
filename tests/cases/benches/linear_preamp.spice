* ============================================================================
* linear_preamp.spice   single-pole transimpedance standing in for preamp
* ============================================================================

* IN is held at 0 V, so the whole detector current reaches HAMP, and OUT is
* 5 kOhm times that current through RO and the capacitance on OUT. RO is the
* only noise source that reaches OUT.
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
VSENSE IN VSS 0
HAMP A VSS VSENSE -5k
RO A OUT 1k
CO OUT VSS 1p
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g
RVDD VDD VSS 1g
.ends
