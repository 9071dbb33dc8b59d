"""The guard-ring check (the review table, R1): a closed ring passes; a ring
with one gap, a missing ring, and a missing or garbled GDS fail."""
import klayout.db as kdb
import pytest

from jujgen.checks import rings
from jujgen.cells.single import single
from jujgen.device import mos
from jujgen.part import label_ports
from jujgen.shapes import layer


def write(part, path, flat=False):
    label_ports(part)
    if flat:
        part.cell.flatten(True)
    part.cell.write(str(path))
    return path


def cut(part, name, b):
    """Remove box b (um) from the named layer of the flattened top cell."""
    cell = part.cell
    cell.flatten(True)
    li = layer(part.layout, name)
    region = kdb.Region(cell.shapes(li)) - kdb.Region(b.to_itype(part.layout.dbu))
    cell.shapes(li).clear()
    cell.shapes(li).insert(region)


def test_closed_ptap_ring_passes(tmp_path):
    path = write(single("nfet"), tmp_path / "mos_nfet.gds")
    assert rings.check(path) == []
    assert rings.main([str(path)]) == 0


def test_closed_rings_of_pfet_pass(tmp_path):
    path = write(single("pfet"), tmp_path / "mos_pfet.gds")
    assert rings.check(path) == []


def test_ring_with_one_gap_fails(tmp_path):
    part = single("nfet")
    # a 0.5 um gap across the left side of the p+ ring (ring from -0.41 to 0 um)
    cut(part, "tap", kdb.DBox(-1.0, 1.0, 0.5, 1.5))
    path = write(part, tmp_path / "gap.gds")
    misses = rings.check(path)
    assert misses and all("mos_nfet: ptap ring missing" in m for m in misses)
    assert rings.main([str(path)]) == 1


def test_missing_ptap_ring_fails(tmp_path):
    path = write(single("nfet"), tmp_path / "bare.gds")
    ly = kdb.Layout()
    ly.read(str(path))
    for c in [c for c in ly.each_cell() if c.name.startswith("ptap_ring")]:
        c.delete()            # the cell and its instance go; the rest stays
    ly.write(str(path))
    misses = rings.check(path)
    assert misses and all("ptap ring missing" in m for m in misses)


def test_bare_device_fails(tmp_path):
    part = mos("nfet", 2.0, 1.0)
    part.cell.write(str(tmp_path / "dev.gds"))
    assert any("ptap ring missing" in m for m in rings.check(tmp_path / "dev.gds"))


def test_missing_nwell_ring_fails(tmp_path):
    part = single("pfet")
    cell = part.cell
    cell.flatten(True)
    # take out the n+ taps (tap under nsdm): the n-well ring is gone
    ly = part.layout
    tap, nsdm = layer(ly, "tap"), layer(ly, "nsdm")
    keep = kdb.Region(cell.shapes(tap)) - kdb.Region(cell.shapes(nsdm))
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(keep)
    path = write(part, tmp_path / "nonwell.gds")
    misses = rings.check(path)
    assert any("mos_pfet: nwell ring missing" in m for m in misses)
    assert not any("ptap ring missing" in m for m in misses)


def test_ring_on_wrong_net_fails(tmp_path):
    part = single("nfet")
    part.pins["VSS"] = part.pins["G"]       # VSS labelled on the gate; the ring has no label
    path = write(part, tmp_path / "wrongnet.gds")
    assert any("ptap ring missing" in m for m in rings.check(path))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rings.RingError):
        rings.check(tmp_path / "nothere.gds")
    assert rings.main([str(tmp_path / "nothere.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    good = write(single("nfet"), tmp_path / "good.gds")
    bad = tmp_path / "garbled.gds"
    data = good.read_bytes()
    bad.write_bytes(data[: len(data) // 2])
    with pytest.raises(rings.RingError):
        rings.check(bad)
    assert rings.main([str(bad)]) == 2


def test_text_file_fails(tmp_path):
    bad = tmp_path / "text.gds"
    bad.write_text("this is not a layout\n")
    assert rings.main([str(bad)]) == 2


def test_no_arguments_fails():
    assert rings.main([]) == 2
