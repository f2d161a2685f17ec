import itertools

import pytest

from pegref.primitives.guard_ring import GuardRing


def test_kinds():
    assert GuardRing(net="VSSA").kind == "ptap"
    assert GuardRing(net="VDDA", kind="ntap").kind == "ntap"
    with pytest.raises(ValueError, match="kind"):
        GuardRing(net="VSSA", kind="pwell")


def test_width_limit_both_sides():
    GuardRing(net="VSSA", width_um=0.30)
    with pytest.raises(ValueError, match="cannot hold a contact"):
        GuardRing(net="VSSA", width_um=0.29)


def test_contact_pitch_limit_both_sides():
    GuardRing(net="VSSA", contact_pitch_um=0.34)
    with pytest.raises(ValueError, match="contact rule"):
        GuardRing(net="VSSA", contact_pitch_um=0.33)


def test_contacts_sit_on_the_ring_and_keep_their_pitch():
    ring = GuardRing(net="VSSA", width_um=0.6, contact_pitch_um=0.7)
    inner = (0, 0, 10000, 4000)
    centers = ring.contact_centers(inner)
    assert len(set(centers)) == len(centers)
    x1, y1, x2, y2 = ring.outer_box(inner)
    for x, y in centers:
        assert x1 + 300 <= x <= x2 - 300 and y1 + 300 <= y <= y2 - 300
        assert not (0 < x < 10000 and 0 < y < 4000)
    for first, second in itertools.combinations(centers, 2):
        assert max(abs(first[0] - second[0]), abs(first[1] - second[1])) >= 700


def test_every_side_is_contacted():
    ring = GuardRing(net="VSSA")
    centers = ring.contact_centers((0, 0, 5000, 5000))
    assert {x for x, _ in centers} >= {-300, 5300}
    assert {y for _, y in centers} >= {-300, 5300}


def test_extent_covers_implant_or_well():
    inner = (0, 0, 1000, 1000)
    assert GuardRing(net="VSSA").extent_box(inner) == (-780, -780, 1780, 1780)
    assert GuardRing(net="VDDA", kind="ntap").extent_box(inner) == (-910, -910, 1910, 1910)
