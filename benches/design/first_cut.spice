* ============================================================================
* first_cut.spice   hand-sized first cut, kept for the design decks
* ============================================================================

.subckt preamp IN OUT FB G0 G1 G2 VDD VSS

* ----------------------------------------------------------------------------
* Input device and cascode
* ----------------------------------------------------------------------------
XM0   X    IN   VSS  VSS  sg13_lv_nmos w=160u l=0.2u  ng=40 m=1
XM1   OUT  VB1  X    VSS  sg13_lv_nmos w=40u  l=0.13u ng=10 m=1
XR1   VDD  OUT  VSS       rppd        w=1u   l=26u   b=0 m=1

* ----------------------------------------------------------------------------
* Auxiliary current into X and its reference
* ----------------------------------------------------------------------------
XM5   X    PB   S5   VDD  sg13_lv_pmos w=110u l=0.5u ng=22 m=1
XRA   VDD  S5   VSS       rppd        w=4u   l=3.4u  b=0 m=1
XM6   PB   PB   S6   VDD  sg13_lv_pmos w=5u   l=0.5u ng=1  m=1
XRA6  VDD  S6   VSS       rppd        w=1u   l=20u   b=0 m=1
XRREF VSS  PB   VSS       rppd        w=1u   l=9u    b=0 m=1
XCP   PB   VDD            cap_cmim    w=25u  l=25u   m=1

* ----------------------------------------------------------------------------
* Cascode bias replica
* ----------------------------------------------------------------------------
XRB   VDD  VB1  VSS       rppd        w=0.5u l=24u   b=0 m=1
XM7   VB1  VB1  XR   VSS  sg13_lv_nmos w=16u  l=0.13u ng=4  m=1
XRX   VSS  XR   VSS       rppd        w=0.5u l=10.5u b=0 m=1
XCB   VB1  VSS            cap_cmim    w=25u  l=25u   m=1

* ----------------------------------------------------------------------------
* Feedback segments of 5 kOhm units and their switches
* ----------------------------------------------------------------------------
XRFA  FB   NA   VSS       rppd        w=1u   l=19.08u b=0 m=1
XS0   NA   G0   IN   VSS  sg13_lv_nmos w=60u  l=0.3u  ng=12 m=1

XRFB1 FB   NB1  VSS       rppd        w=1u   l=19.08u b=0 m=1
XRFB2 NB2  NB1  VSS       rppd        w=1u   l=19.08u b=0 m=1
XRFB3 NB2  NB   VSS       rppd        w=1u   l=19.08u b=0 m=1
XS1   NB   G1   IN   VSS  sg13_lv_nmos w=20u  l=0.3u  ng=4  m=1

XRFC1 FB   NC1  VSS       rppd        w=1u   l=19.08u b=0 m=1
XRFC2 NC2  NC1  VSS       rppd        w=1u   l=19.08u b=0 m=1
XRFC3 NC2  NC3  VSS       rppd        w=1u   l=19.08u b=0 m=1
XRFC4 NC4  NC3  VSS       rppd        w=1u   l=19.08u b=0 m=1
XRFC5 NC4  NC5  VSS       rppd        w=1u   l=19.08u b=0 m=1
XRFC6 NC   NC5  VSS       rppd        w=1u   l=19.08u b=0 m=1
XS2   NC   G2   IN   VSS  sg13_lv_nmos w=10u  l=0.3u  ng=2  m=1

.ends preamp
