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

`design/first_cut.sp` is a design-time deck that `signoff` does not run. It
takes the schematic netlist at tt and prints the small-signal figures of M0, M1
and M5, the closed-loop bandwidth and the loop gain from a double-injection
probe between OUT and FB. `make first-cut` runs it in `build/first_cut/`.
