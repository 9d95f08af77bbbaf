# ======================================================================
# __main__.py            Command line of the extraction
# ======================================================================

import sys

from areprim.extract import main

sys.exit(main())
