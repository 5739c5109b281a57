# ============================================================================
# __main__.py   command line of the layout
# ============================================================================

import sys

from sylph.layout import main

sys.exit(main())
