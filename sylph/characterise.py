# ============================================================================
# characterise.py   every gain code and detector capacitance at tt
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

from sylph.tables import ROOT

CODES = (1, 2, 3, 4, 5, 6, 7)
CAPACITANCES = ("1.8p", "3.4p", "3.8p")
SWEPT = ("ac", "loop", "charge", "jitter")
COLUMNS = (
    ("zt_kohm", "Zt kOhm"), ("bw_mhz", "BW MHz"), ("pm_deg", "PM deg"), ("ugf_mhz", "UGF MHz"),
    ("gain_mv_per_fc", "mV/fC"), ("linearity_25fc_pct", "lin 25 %"), ("linearity_40fc_pct", "lin 40 %"),
    ("rise_8fc_ns", "rise ns"), ("noise_mv", "noise mV"), ("jitter_8fc_ps", "jitter ps"),
)
CODE_FIGURES = ("idd_off_ma", "off_hit_mv", "code_step_fc", "code_coupling_fc_per_mv", "code_settle_ns",
                "supply_step_mv", "supply_dc_mv")
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[^ :]+)*): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)(?:,|$)")


class CharacteriseError(Exception):
    pass


def simulate(benches, ats, out, cores, reuse=False):
    log = Path(out).parent / f"{'_'.join(benches)}.log"
    if reuse and log.is_file():
        return parse(log.read_text())
    command = ["signoff", "sim", "signoff/preamp.toml", *benches, "--corner", "tt", "-j", str(cores),
               "--out", str(out)]
    for name, values in ats:
        command += ["--at", f"{name}={','.join(str(value) for value in values)}"]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=7200)
    except FileNotFoundError:
        raise CharacteriseError("signoff not found on PATH")
    log.write_text(run.stdout + run.stderr)
    # signoff sim exits 1 when a row is missed, which the other codes and
    # capacitances may do; a run without a value is found by the parser
    if run.returncode not in (0, 1):
        raise CharacteriseError(f"signoff sim {' '.join(benches)} exited {run.returncode}:\n{run.stdout[-2000:]}")
    return parse(run.stdout)


def parse(text):
    """Figures of every run, keyed by bench and the swept parameters."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] == "row":
            continue
        bench = match[1]
        point = tuple(sorted(tuple(item.split("=")) for item in match[3].split()))
        if "ngspice" in match[4] or "error" in match[4].lower():
            raise CharacteriseError(f"{bench} {match[3].strip()}: {match[4]}")
        values = {name: float(value) for name, value in FIGURE.findall(match[4])}
        found.setdefault(point, {}).update({f"{bench}.{name}": value for name, value in values.items()})
    return found


def table(sweep, codes):
    lines = ["| C_det | code | " + " | ".join(label for _, label in COLUMNS) + " |",
             "|---|---|" + "---|" * len(COLUMNS)]
    rows = []
    for capacitance in CAPACITANCES:
        for code in CODES:
            point = (("cdet", capacitance), ("code", f"{float(code)}"))
            figures = {name.split(".", 1)[1]: value for name, value in sweep.get(point, {}).items()}
            missing = [name for name, _ in COLUMNS if name not in figures]
            if missing:
                raise CharacteriseError(f"C_det {capacitance}, code {code:03b}: no {', '.join(missing)}")
            rows.append((capacitance, code, figures))
            lines.append(f"| {capacitance}F | {code:03b} | " + " | ".join(f"{figures[name]:.4g}" for name, _ in COLUMNS)
                         + " |")
    lines += ["", "| C_det | " + " | ".join(CODE_FIGURES) + " |", "|---|" + "---|" * len(CODE_FIGURES)]
    for capacitance in CAPACITANCES:
        point = (("cdet", capacitance),)
        figures = {name.split(".", 1)[1]: value for name, value in codes.get(point, {}).items()}
        missing = [name for name in CODE_FIGURES if name not in figures]
        if missing:
            raise CharacteriseError(f"code and supply benches at C_det {capacitance}: no {', '.join(missing)}")
        lines.append(f"| {capacitance}F | " + " | ".join(f"{figures[name]:.4g}" for name in CODE_FIGURES) + " |")
    return "\n".join(lines) + "\n", rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph characterise",
                                     description="Every gain code and detector capacitance at tt, after extraction.")
    parser.add_argument("--out", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run instead of simulating")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        sweep = simulate(SWEPT, (("cdet", CAPACITANCES), ("code", CODES)), out / "sweep", args.cores, args.reuse)
        codes = simulate(("code", "supply"), (("cdet", CAPACITANCES),), out / "code", args.cores, args.reuse)
        text, _ = table(sweep, codes)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    (out / "table.md").write_text("Every gain code and C_det at tt on the rc-extracted layout "
                                  "(signoff sim, make characterise)\n\n" + text)
    print(text, end="")
    print(f"characterise: wrote {out / 'table.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
