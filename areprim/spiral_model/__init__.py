# ======================================================================
# __init__.py            Lumped inductor2 model of the spiral
# ======================================================================

from areprim.spiral_model.inductance import *  # noqa: F401,F403
from areprim.spiral_model.inductance import main  # noqa: F401
