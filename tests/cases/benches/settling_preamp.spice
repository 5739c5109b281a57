* ============================================================================
* settling_preamp.spice   single pole from G0 to OUT standing in for preamp
* ============================================================================

* OUT is 5 kOhm times the detector current plus a tenth of V(G0), through RO
* and the 2 pF on OUT (CO and the bench's 100 fF), a pole of 20 ns. G0
* falling from 1.2 V to 0 V thus moves OUT by 120 mV.
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
VSENSE IN VSS 0
HAMP A VSS VSENSE -5k
EG0 B A G0 VSS 0.1
RO B OUT 10k
CO OUT VSS 1.9p
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g
RVDD VDD VSS 1g
.ends
