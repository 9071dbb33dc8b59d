"""The coupling check of neuron_open on small hand-written netlists."""
from pathlib import Path

import pytest

from jujgen.checks import coupling

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case, code", [
    ("coupling_stage3_stage1", 1),
    ("coupling_stage1_stage2", 0),
    ("coupling_out_stage4", 1),
    ("coupling_out_fbo", 0),
    ("coupling_fbi_stage5", 0),
    ("coupling_none", 0),
    ("coupling_garbled", 2),
    ("coupling_no_ends", 2),
    ("coupling_unclassified", 2),
])
def test_cases(case, code):
    assert coupling.main([str(CASES / f"{case}.spice")]) == code


def test_far_coupling_is_named(capsys):
    coupling.main([str(CASES / "coupling_stage3_stage1.spice")])
    out = capsys.readouterr().out
    assert "c3 (stage 3) to a1 (stage 1), 1e-06 aF" in out


def test_unclassified_net_is_named(capsys):
    coupling.main([str(CASES / "coupling_unclassified.spice")])
    assert "a_123_45#" in capsys.readouterr().out


def test_missing_file(tmp_path):
    assert coupling.main([str(tmp_path / "neuron_open.spice")]) == 2


def test_port_case_only(tmp_path):
    text = (CASES / "coupling_none.spice").read_text()
    lower = tmp_path / "lower.spice"
    lower.write_text(text.replace("VSS", "vss"))
    assert coupling.main([str(lower)]) == 0
    upper = tmp_path / "upper.spice"
    upper.write_text(text.replace("a1", "A1"))
    assert coupling.main([str(upper)]) == 2


def test_classes_of_the_circuit():
    circuit = coupling.open_circuit(5)
    classes = coupling.classify(circuit, 5)
    assert circuit.nets() <= set(classes)
    assert classes["n2"] == 2
    assert classes["FBO"] == 5
    assert classes["b1"] == coupling.BUFFER
    assert classes["FBI"] is None
