# ============================================================================
# layout_check.py   command line of the layout check
# ============================================================================

import sys

from sylph.layout.check import main

if __name__ == "__main__":
    sys.exit(main())
