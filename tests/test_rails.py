import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import rails


@pytest.mark.skipif(not rails.TECH.exists(), reason="the kit's Magic tech file is not installed")
@pytest.mark.parametrize("feed", ["held", "foot"])
def test_static_drops_under_one_millivolt(feed):
    found = rails.figures(feed)
    assert len(found["tails"]) == 4 and len(found["pairs"]) == len(rails.PAIRS)
    for name, (a, b) in {**found["tails"], **found["pairs"]}.items():
        assert a > 0 and b > 0, name
        assert abs(a - b) < 1e-3, name
