* ============================================================================
* missing_fingers.spice   MOS device without ng
* ============================================================================

.subckt cell A B VSS
XM0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
