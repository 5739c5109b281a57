* ============================================================================
* wideband_preamp.spice   transimpedance stand-in with no pole below 10 GHz
* ============================================================================

* 5 kOhm into 1 Ohm and the 100 fF load puts the pole near 1.6 THz, so the
* transimpedance never falls 3 dB between 1 kHz and 10 GHz.
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
VSENSE IN VSS 0
HAMP A VSS VSENSE -5k
RO A OUT 1
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g
RVDD VDD VSS 1g
.ends
