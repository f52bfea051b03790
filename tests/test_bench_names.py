import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from boophase import bench


def netlist(tmp_path, monkeypatch, extracted):
    text = "* The cells of bench x\n"
    for cell in ("core", "boophase"):
        text += f"* {cell}, extracted by Magic\n" if cell in extracted else f"* {cell}\n"
        text += f".subckt {cell} a b\n.ends\n"
    path = tmp_path / f"cells_{'_'.join(extracted) or 'schematic'}.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))


@pytest.mark.parametrize("extracted, latch, master, include", [
    ((), "xdut.xcore.latchp", "xdut.xcore.xcomparator0.masterp", True),
    (("core",), "xdut.xcore.latchp", "xdut.xcore.xcomparator0_masterp", True),
    (("core", "boophase"), "xdut.xcore_latchp", "xdut.xcore_xcomparator0_masterp", False),
])
def test_nets_are_named_as_each_view_flattens_them(tmp_path, monkeypatch, extracted, latch, master, include):
    netlist(tmp_path, monkeypatch, extracted)
    assert bench.node("xcore", "latchp") == latch
    assert bench.node("xcore", "xcomparator0", "masterp") == master
    assert bench.node("c0p") == "xdut.c0p"
    assert (bench.whole_circuit() != "") == include
