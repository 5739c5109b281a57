* ============================================================================
* primitive.spice   ideal resistor inside the cell
* ============================================================================

.subckt cell A B VSS
R1 A B 1k
.ends
