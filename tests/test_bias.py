# ======================================================================
# test_bias.py           Replica bias records, netlists and ratio
# ======================================================================

from collections import Counter

import pytest

from areprim import netlist
from areprim.blocks import bias
from areprim.blocks.bias import BiasError, BiasRecord
from areprim.primitives.rppd import RppdRecord
from views import netlisted_devices

PLAIN = dict(w=10.0, l=0.13, fingers=40, ratio=20, link=RppdRecord(w=0.5, l=0.5))


def test_plain_netlist_carries_replica():
    text = netlist.spice_text(bias.schematic(BiasRecord(**PLAIN), "plain"),
                              "tests/test_bias.py")
    assert Counter(netlisted_devices(text, "sg13_lv_nmos", others=("rppd", "plain_link"))) == Counter([("sg13_lv_nmos", 20e-6, 0.13e-6, 2)])


@pytest.mark.parametrize("field, bad", [
    ("fingers", 30), ("ratio", 0), ("ratio", 40), ("w", "10u"), ("l", 0.1),
    ("link", None),
])
def test_garbled_record_fails(field, bad):
    with pytest.raises(BiasError):
        BiasRecord(**{**PLAIN, field: bad})
