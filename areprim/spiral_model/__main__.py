# ======================================================================
# __main__.py            Command line of the spiral model writer
# ======================================================================

import sys

from areprim.spiral_model import main

sys.exit(main())
