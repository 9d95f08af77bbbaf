# ======================================================================
# test_pending.py        The pending list names each item once
# ======================================================================

import pytest

from areprim.checks import pending


def test_project_list_names_each_item_once():
    rows = pending.check("signoff/pending")
    assert rows


def test_trailing_wildcard_covering_a_second_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("primitives:spec:mirror_ratio*     not built\n"
                    "primitives:spec:mirror_ratio_mc   not built\n")
    with pytest.raises(pending.PendingError, match="also covers"):
        pending.check(path)


@pytest.mark.parametrize("order", [0, 1])
def test_overlap_found_in_either_order(order):
    lines = ["lna:spec:s21/*   schematic item", "lna:spec:s21/tt  one corner"]
    if order:
        lines.reverse()
    pairs = pending.overlaps(pending.parse("\n".join(lines)))
    assert [(a.key, b.key) for a, b in pairs] == [("lna:spec:s21/*", "lna:spec:s21/tt")]


def test_item_and_its_schematic_item_are_distinct():
    rows = pending.parse("lna:spec:s21   a\nlna:spec:s21/*   b\n")
    assert pending.overlaps(rows) == []


def test_duplicate_row_fails():
    rows = pending.parse("lna:spec:s21   a\nlna:spec:s21   b\n")
    assert len(pending.overlaps(rows)) == 2


@pytest.mark.parametrize("text", ["lna:spec:s21\n", "not a key at all\n",
                                  "lna spec s21 reason\n"])
def test_garbled_row_fails(text):
    with pytest.raises(pending.PendingError):
        pending.parse(text)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no pending list"):
        pending.check(tmp_path / "pending")
