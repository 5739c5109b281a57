* ============================================================================
* wrong_net_count.spice   MOS device with three nets
* ============================================================================

.subckt cell A B VSS
XM0 A B VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
