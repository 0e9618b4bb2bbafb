# ==============================================================================
# __main__.py
# Entry point for python -m robustmargin
# ==============================================================================

import sys

from robustmargin.cli import main

sys.exit(main())
