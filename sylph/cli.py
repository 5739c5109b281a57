# ============================================================================
# cli.py   the sylph command
# ============================================================================

import sys

COMMANDS = {
    "size": "sylph.size",
    "tables": "sylph.tables",
    "proof": "sylph.proof",
    "plots": "sylph.plots",
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: sylph {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[argv[0]], fromlist=["main"])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
