# Benches

Each bench is a plain ngspice deck that includes `dut.inc` (the preamplifier at
the nominal code 111, FB joined to OUT, 100 fF on OUT) and `detector.inc` (3.4 pF
and the triangular charge pulse). `signoff` supplies the models, corner,
temperature and extracted cell, and judges every figure printed as
`name = value`.

The benches built so far are listed below.

| bench | deck | prints |
|---|---|---|
| op | `op.sp` | `idd_ma`, DC current from VDD with no signal |
| ac | `ac.sp` | `bw_mhz`, first -3 dB point of V(OUT)/I(IN) above 1 kHz, and `zt_kohm` at 1 kHz |

The loop, charge, jitter, mc, supply and code benches are not built yet and
stand in `signoff/pending`.

The decks under `design/` are design-time decks that `signoff` does not run.
They take the schematic netlist and are listed below.

| deck | make target | prints |
|---|---|---|
| `design/first_cut.sp` | `first-cut` | small-signal figures of M0, M1 and M5, stack margins, bandwidth and the loop gain from a double-injection probe between OUT and FB, at tt |
| `design/swing.sp` | `design-cases` | amplitudes over 3 to 40 fC and their linearity, at tt, ss_hot_rhigh and ff_cold_rhigh |
| `design/code000.sp` | `design-cases` | the output for an 8 fC and a 25 fC hit at code 000 against the width of S_rst, at tt |
