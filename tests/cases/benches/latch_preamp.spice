* ============================================================================
* latch_preamp.spice   preamp stand-in with a bias that cannot start
* ============================================================================

* The bias node N is fed from VDD by a current that grows with the square
* of V(N), up to V(VDD)/RN. At N = 0 V the feed is zero and its slope is
* below 1/RN, so 0 V is stable; above 0.3 V the feed wins and N rises to
* VDD. With nothing to start it, a ramp from 0 V leaves N at 0 V, while the
* operating point, guided by the node set, finds N at VDD.
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
BN VDD N I = min(3.333m*V(N,VSS)*V(N,VSS), V(VDD,VSS)/1k)
RN N VSS 1k
EOUT OUT VSS N VSS 0.5
RIN IN VSS 1k
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g
.ends
.nodeset v(xdut.n)=1.2
