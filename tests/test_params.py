"""Bad device and cell parameters raise a clear error naming the rule, and
write nothing to build/."""
import pytest

from jujgen import build
from jujgen.cells.mirror import mirror
from jujgen.device import mos
from jujgen.guard import ptap_ring


@pytest.mark.parametrize("args,match", [
    (("nfet", 2.0, 0.495), "poly.13"),            # just under L 0.5 um
    (("pfet", 0.415, 1.0), "diff/tap.2"),         # just under W 0.42 um
    (("nfet", 0.8, 1.0, 2), "diff/tap.2"),        # 0.4 um a finger
    (("nfet_01v8", 2.0, 1.0), "unknown device kind"),   # a thin-oxide device of the kit
    (("nokit", 2.0, 1.0), "unknown device kind"),
    (("nfet", 2.0, 1.0, 0), "whole number"),
])
def test_bad_device_raises_naming_rule(args, match, tmp_path, monkeypatch):
    monkeypatch.setitem(build.CELLS, "bad", lambda: mos(*args))
    with pytest.raises(ValueError, match=match):
        build.build("bad", tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_limits_themselves_pass():
    mos("nfet", 0.42, 0.5)
    mos("pfet", 0.84, 0.5, 2)


def test_odd_mirror_ratio_raises(tmp_path, monkeypatch):
    monkeypatch.setitem(build.CELLS, "bad", lambda: mirror(ratio=3))
    with pytest.raises(ValueError, match="odd"):
        build.build("bad", tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_narrow_ring_raises():
    with pytest.raises(ValueError, match="licon.7"):
        ptap_ring(4, 4, ring=0.40)
