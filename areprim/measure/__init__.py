# ======================================================================
# __init__.py            Figures that bench post scripts compute
# ======================================================================


class MeasureError(RuntimeError):
    """A bench's output gives no usable figure."""
