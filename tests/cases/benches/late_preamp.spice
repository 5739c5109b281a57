* ============================================================================
* late_preamp.spice   preamp stand-in with a bias that starts late
* ============================================================================

* A stand-in whose bias starts about 2.3 ms after the ramp. N is the latch
* of latch_preamp.spice. K is charged by 0.3 nA of leakage into 2 pF and
* turns N on when it passes 0.3 V; once N is high, K is pulled to its
* operating point at once. By 3 ms every node has settled, so only the bias
* error at t_ramp + 2 us sees the late start.
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
BN VDD N I = min(3.333m*V(N,VSS)*V(N,VSS) + 1m*V(VDD,VSS)*(1+tanh((V(K,VSS)-0.3)/0.1))/2, V(VDD,VSS)/1k)
RN N VSS 1k
CN N VSS 1p
BK VDD K I = 0.3n*(1+tanh((V(VDD,VSS)-V(K,VSS)-0.05)/0.02))/2
BT N K I = 1e-4*(1+tanh((V(N,VSS)-0.6)/0.1))/2*V(N,K)
RK K VSS 100g
CK K VSS 2p
EOUT OUT VSS N VSS 0.5
RIN IN VSS 1k
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g

* Bias nodes of the preamplifier, each a fraction of N
EPB  PB  VSS N VSS 0.6
EVB1 VB1 VSS N VSS 0.4
EX   X   VSS N VSS 0.5
ES5  S5  VSS N VSS 0.7
ES6  S6  VSS N VSS 0.65
EXR  XR  VSS N VSS 0.35
EG8  G8  VSS N VSS 0.55
.ends
