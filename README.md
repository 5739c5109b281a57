# sylph-sizer

sylph-sizer is a gm/ID sizing tool for broadband timing front ends on IHP SG13G2
with the 1.2 V sg13_lv devices. Its first block is `preamp`, a split-current
cascode transimpedance preamplifier for a 3.4 pF LGAD pad. It is sized from
`designs/preamp_3p4.toml` by `sylph size`, written as an xschem schematic
(`xschem/preamp.sch`, generated and committed) and netlisted by xschem, and its
layout is drawn from Magic's device generators and placed and wired by
`sylph.layout`, all from `build/preamp/sizing.json`.

## 1 Set-up

Two commands do all the set-up, from the root of a clone.

| command | what it does |
|---|---|
| `make` | checks the kit and the tools (`sylph preflight`), creates `.venv` and installs the package with its dependencies into it, then builds the default 3.4 pF design: sizes it (`build/preamp/sizing.json`), writes the schematic (`xschem/preamp.sch`), netlists it with xschem (`build/netlist/preamp.spice`) and draws the layout (`build/gds/preamp.gds`) |
| `make test` | does the same, then runs every test (pytest), prints the lookup proof and the static noise case, runs the layout check, `make check-op` and then `signoff run signoff/preamp.toml` |

The kit is read from `$PDK_ROOT/ihp-sg13g2`, and `PDK_ROOT` defaults to
`/opt/pdk`. A kit elsewhere is given as `make PDK_ROOT=/path/to/pdks` or by
exporting `PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2` for every tool.
When the kit, a kit file, ngspice, xschem, magic (and signoff for `make test`)
or Python 3.11 is missing, `make` stops at the preflight with a message that
names it, before anything is written. The environment is made once. After a
change of `pyproject.toml`, remove `.venv` and run `make` again.

`.ci/run` installs the system packages that it needs, prints
`signoff/pending` and calls `make test`.

The command `sylph` (or `python -m sylph`) lists its subcommands with
`sylph --help`, and `sylph COMMAND --help` describes each one's arguments.
`sylph size DESIGN.toml` writes `build/NAME/sizing.json`, NAME being the
design's `[design] name`, unless `--out` names another file. It checks the
design file, with every corner and crossing, before the search starts.

`sylph size designs/preamp_3p4.toml` (run by `make`) prints the sized devices
and the predictions at every corner and crossing, with the low-pass of each
code line (115 s in `make` on commit ad98520), and `make check-op` holds them against ngspice on the built netlist at
every corner and crossing (`doc/sizing.rst`).

The device tables that the sizing reads are committed in `tests/cases/gmid/`.
`make tables` regenerates them (about 45 s on two cores before the 14 switch
tables were added, which take about 0.3 s each), `make lookup-proof`
holds the lookup against direct ngspice operating points (the test suite runs
the same comparison and prints it), and `make plots` draws the gm/ID charts
under `build/plots/` (`doc/tables.rst`).

`make characterise` runs, outside CI, every gain code and the 1.8, 3.4 and
3.8 pF detectors at tt on the extracted layout through `signoff sim`, and writes
`build/characterise/table.md` (`doc/characterisation.rst`).

`make layout-check` reads the GDS and confirms M0's dummies, the interleaved
feedback row, the p+ guard ring on VSS, the shared n-well of M5 and M6, and
each segment switch's parts with the n-well and n+ ring of every pMOS part,
R_aux and R_aux6 as units of one rppd, and the single place where R_aux,
R_aux6, R_8, R_b, C_PB and the n-wells meet the rest of VDD;
`make floorplan-picture` redraws `doc/layout_floorplan.png`, and
`python -m sylph.layout.parasitics NETLIST` prints the capacitance of IN, X and
OUT in an extracted netlist (`doc/layout.rst`).

`make crossings` runs, outside CI, every bench on the extracted layout at the
ten crossings of the design file and reads VDS - vdsat of M0 and M1, with 40
fixed-seed mismatch samples (MOS, rppd and MIM) at every crossing whose least
margin lies within 10 mV of the least of all (`doc/extraction.rst`).

`make jitter-ensemble` runs, outside CI, the transient-noise ensemble that
cross-checks the .noise jitter: trnoise sources sized from the .noise spectrum
(`python -m sylph.noise_sources`), 200 pulses at tt and at the worst jitter
corner, and 5.6 and 25.7 fC at tt, in 1168 s (19.5 min) wall on two cores in
the run of `doc/jitter.rst` (commit b542cfb).

Two more targets run design-time decks at schematic level, outside sign-off:
`make first-cut` (device figures and loop gain at tt, `doc/first_cut.rst`) and
`make design-cases` (the code-000 hit and the 40 fC swing, findings 11 and 12
of `doc/design_review.rst`).

## 2 Tools

The project needs the following tools on the machine.

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction and every specification row after extraction |
| IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` | models, Magic set-up, rule decks |
| Magic | device cells from the kit's generators (`magic/cells.tcl`) |
| xschem | netlist of the generated schematic |
| ngspice | the benches under `benches/`, run by `signoff`, and the device tables |
| Python 3.11 with KLayout's `klayout` module, NumPy, SciPy, Matplotlib and pytest | `sylph` and its tests |

## 3 Sign-off

`signoff run signoff/preamp.toml` judges the block at the five corners of
`signoff/preamp.limits.toml`, which is a copy of the locked specification. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending` with its reason. No release is made
while that list holds a row.

## 4 Repository

The repository is laid out as follows.

| path | contents |
|---|---|
| `sylph/` | Python package (device tables, lookup and its proof, charts, sizing, model, equations, netlist reader, layout, noise sources and the jitter ensemble); `sylph/layout/` holds the layout steps (cells, floorplan, routing, check) |
| `designs/` | design inputs, one TOML file per variant |
| `magic/` | Tcl script for the device generators |
| `xschem/` | generated schematic of the preamplifier |
| `benches/` | ngspice decks, `dut.inc`, `detector.inc`; `noise/` holds the decks of the jitter cross-check; `design/` holds the design decks of the first cut and its netlist |
| `signoff/` | `preamp.toml`, locked `preamp.limits.toml`, `pending` |
| `tests/` | pytest, `cases/` (own inputs and the device tables), `faults/` (planted faults) |
| `doc/` | first-cut calculation (`first_cut.rst`), device tables (`tables.rst`), sizing (`sizing.rst`), characterisation (`characterisation.rst`), jitter cross-check (`jitter.rst`), layout (`layout.rst`, `layout_floorplan.png`), figures after extraction and the crossings (`extraction.rst`), design review table (`design_review.rst`) |
