# ============================================================================
# plots.py   gm/ID charts of the cached tables
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sylph.lookup import Lookup, LookupError_  # noqa: E402
from sylph.tables import CACHE, DEVICES, ROOT  # noqa: E402

# Typical, and the slow and fast extremes of the sign-off corners
CORNERS = (("mos_tt", 27, "-"), ("mos_ss", 85, "--"), ("mos_ff", -40, ":"))
FIGURES = (
    ("id_w", "ID/W (A/m)", True),
    ("ft", "fT (Hz)", True),
    ("gm_gds", "gm/gds", False),
)
VDS = 0.6
FINGER_WIDTH = 2.0


def curves(lookup, length_index):
    """gm/ID and the figures along the falling branch of one L at VDS."""
    table = lookup.table(FINGER_WIDTH)
    vds_index = int(np.flatnonzero(np.abs(table.vds - VDS) < 1e-9)[0])
    gm_id = table.values["gm_id"][length_index, vds_index]
    peak = int(np.flatnonzero(gm_id == gm_id.max())[-1])
    return {name: table.values[name][length_index, vds_index, peak:] for name in ("gm_id",) + tuple(
        figure for figure, _, _ in FIGURES)}


def draw(device, out, cache=CACHE):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lookups = [(Lookup(device, corner, temp, cache), corner, temp, style) for corner, temp, style in CORNERS]
    lengths = lookups[0][0].table(FINGER_WIDTH).lengths
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(lengths)))
    written = []
    for figure, label, logarithmic in FIGURES:
        fig, axes = plt.subplots(figsize=(7, 5))
        for lookup, corner, temp, style in lookups:
            for index, length in enumerate(lengths):
                data = curves(lookup, index)
                axes.plot(data["gm_id"], data[figure], style, color=colours[index], linewidth=1,
                          label=f"L {length:g} um" if corner == "mos_tt" else None)
        axes.set_xlabel("gm/ID (1/V)")
        axes.set_ylabel(label)
        if logarithmic:
            axes.set_yscale("log")
        axes.grid(True, which="both", alpha=0.3)
        axes.set_title(f"{device}, VDS {VDS} V, {FINGER_WIDTH:g} um fingers; "
                       f"solid mos_tt 27 C, dashed mos_ss 85 C, dotted mos_ff -40 C", fontsize=8)
        axes.legend(fontsize=7)
        path = out / f"{device}_{figure}.png"
        fig.savefig(path, dpi=110)
        plt.close(fig)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph plots", description="Draw the gm/ID charts.")
    parser.add_argument("--out", default=str(ROOT / "build" / "plots"))
    args = parser.parse_args(argv)
    try:
        for device in DEVICES:
            for path in draw(device, args.out):
                print(f"plots: wrote {path}")
    except LookupError_ as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
