# ============================================================================
# cli.py   the sylph command and its subcommands
# ============================================================================

import importlib
import sys

# Subcommand, module and one line of help, in the order of the flow
COMMANDS = {
    "preflight":       ("sylph.preflight",       "check the kit, the tools and Python before a build"),
    "tables":          ("sylph.tables",          "sweep the sg13_lv devices into gm/ID tables"),
    "proof":           ("sylph.proof",           "hold the table lookup against direct ngspice operating points"),
    "plots":           ("sylph.plots",           "draw the gm/ID charts"),
    "size":            ("sylph.size",            "size the preamplifier from a design file"),
    "schematic":       ("sylph.schematic",       "write the xschem schematic of a sizing"),
    "netlist":         ("sylph.netlist",         "read a cell's subcircuit and print its devices"),
    "layout":          ("sylph.layout",          "draw the layout of a sizing"),
    "layout-check":    ("sylph.layout.check",    "check dummies, feedback interleaving and rings in the GDS"),
    "check-op":        ("sylph.check_op",        "hold the sizing's predictions against ngspice on the netlist"),
    "characterise":    ("sylph.characterise",    "every gain code and detector at tt after extraction"),
    "crossings":       ("sylph.crossings",       "every bench and the saturation margins at the crossings"),
    "noise-sources":   ("sylph.noise_sources",   "size transient-noise sources from the .noise spectrum"),
    "jitter-ensemble": ("sylph.jitter_ensemble", "hold the .noise jitter against a transient-noise ensemble"),
}


def usage():
    width = max(len(name) for name in COMMANDS)
    lines = ["usage: sylph COMMAND [ARGUMENTS]", "",
             "gm/ID sizing of broadband timing front ends on IHP SG13G2.", "",
             "commands:"]
    lines += [f"  {name:<{width}}  {about}" for name, (_, about) in COMMANDS.items()]
    lines += ["", "'sylph COMMAND --help' describes the arguments of a command."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in ("-h", "--help", "help"):
        print(usage(), end="")
        return 0
    if not argv or argv[0] not in COMMANDS:
        if argv:
            print(f"sylph: unknown command {argv[0]!r}", file=sys.stderr)
        print(usage(), end="", file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[argv[0]][0])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
