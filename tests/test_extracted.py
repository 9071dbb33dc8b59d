"""The reader of Magic's flat extracted netlist on small hand-written netlists."""
import re
from pathlib import Path

import pytest

from jujgen.checks import extracted

CASES = Path(__file__).parent / "cases"
FLAT = CASES / "extracted_flat.spice"


@pytest.mark.parametrize("text, value", [
    ("1e-15", 1e-15),
    ("1.5F", 1.5e-15),
    ("1.5f", 1.5e-15),
    ("2fF", 2e-15),
    ("2MEG", 2e6),
    ("3meg", 3e6),
    ("3M", 3e-3),
    ("3m", 3e-3),
    ("1mil", 25.4e-6),
    (".5a", 0.5e-18),
    ("4p", 4e-12),
    ("7", 7.0),
    ("-4e-18", -4e-18),
    ("+2.5E-15", 2.5e-15),
])
def test_farads(text, value):
    assert extracted.farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["3.2x", "1e-1.5", "f", "", "1.5.2", "2 f", "nan", "inf", "1e999", "--1"])
def test_farads_garbled(text):
    assert extracted.farads(text) is None


def test_flat_netlist():
    netlist = extracted.read(FLAT, "cell")
    assert netlist.name == "cell" and netlist.ports == ["IN", "OUT", "VDD", "VSS"]

    # devices, the first continued into its parameters and the second into its model
    first, second = netlist.devices
    assert first.terminals == ("OUT", "IN", "VSS", "VSS") and first.line == 3
    assert first.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert first.params == {"ad": "0.29", "pd": "2.58", "as": "0.29", "ps": "2.58", "w": "1", "l": "0.5"}
    assert second.model == "sky130_fd_pr__pfet_g5v0d10v5" and second.params == {"w": "2", "l": "0.5"}

    caps = {cap.name: cap for cap in netlist.capacitors}
    assert list(caps) == [f"C{k}" for k in range(9)]
    values = {"C0": 1.5e-15, "C1": 2e6, "C2": 3e6, "C3": -4e-18, "C4": 2e-15,
              "C5": 7.5e-16, "C6": 3e-3, "C7": 25.4e-6, "C8": 0.5e-18}
    assert {name: cap.value for name, cap in caps.items()} == pytest.approx(values, rel=1e-12)
    assert (caps["C5"].net1, caps["C5"].net2, caps["C5"].line) == ("IN", "a_12_34#", 14)
    assert caps["C8"].line == 18
    assert netlist.nets() == {"IN", "OUT", "VDD", "VSS", "a_12_34#"}


def test_any_cell_name():
    assert extracted.read(FLAT).name == "cell"


@pytest.mark.parametrize("case, line, match", [
    ("extracted_garbled", 4, "cannot parse capacitor"),
    ("extracted_unknown_prefix", 5, "cannot parse capacitor: C1 OUT VSS 3.2x"),
    ("extracted_second_subckt", 6, ".subckt inner"),
    ("extracted_outside", 6, "outside"),
    ("extracted_bad_device", 4, "cannot parse device"),
    ("coupling_garbled", 8, "cannot parse capacitor"),
])
def test_bad_netlist_names_file_and_line(case, line, match):
    path = CASES / f"{case}.spice"
    with pytest.raises(extracted.NetlistError, match=match) as error:
        extracted.read(path)
    assert str(error.value).startswith(f"{path}:{line}: ")


@pytest.mark.parametrize("edit, line, match", [
    (lambda t: "+ w=1\n" + t, 1, "continuation"),
    (lambda t: t.replace("C6 OUT VSS 3M", "C6 OUT VSS 3M 4"), 16, "capacitor"),
    (lambda t: t.replace("C6 OUT VSS 3M", "Q6 OUT VSS 3M"), 16, "cannot parse: Q6"),
    (lambda t: t.replace("C6 OUT VSS 3M", "R6 OUT VSS 3M"), 16, "cannot parse: R6"),
    (lambda t: t.replace("w=2 l=0.5", "w=2 l=0.5 m"), 5, "device"),
    (lambda t: t.replace("w=2 l=0.5", "w= l=0.5"), 5, "device"),
    (lambda t: t.replace("w=2 l=0.5", "w=2 w=3"), 5, "device"),
    (lambda t: t.replace("X1 OUT IN VDD VDD", "X1"), 5, "device"),
    (lambda t: t.replace(".ends cell", ".ends other"), 19, "unexpected"),
    (lambda t: t + ".end\n", 20, "outside"),
    (lambda t: t.replace(".subckt cell IN", "C9 IN VSS 1f\n.subckt cell IN"), 2, "outside"),
])
def test_edited_netlist_fails(tmp_path, edit, line, match):
    path = tmp_path / "cell.spice"
    path.write_text(edit(FLAT.read_text()))
    with pytest.raises(extracted.NetlistError, match=match) as error:
        extracted.read(path)
    assert str(error.value).startswith(f"{path}:{line}: ")


def test_wrong_cell_fails():
    with pytest.raises(extracted.NetlistError, match=re.escape(f"{FLAT}:2: .subckt cell where one flat .subckt neuron")):
        extracted.read(FLAT, "neuron")


@pytest.mark.parametrize("text", ["", "* only a comment\n", FLAT.read_text().replace(".ends cell\n", "")])
def test_no_subckt_or_no_ends_fails(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(extracted.NetlistError, match=re.escape(f"{path}: ") + "no .subckt"):
        extracted.read(path)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "none.spice"
    with pytest.raises(extracted.NetlistError, match=re.escape(f"{path}: ") + "cannot read"):
        extracted.read(path)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b".subckt cell A B\nC0 A B 1\xff\n.ends cell\n")
    with pytest.raises(extracted.NetlistError, match=re.escape(f"{path}: ") + "cannot read"):
        extracted.read(path)


def test_text_cut_from_a_file_keeps_its_lines():
    text = FLAT.read_text()
    cut = "".join(text.splitlines(keepends=True)[1:])
    netlist = extracted.parse(cut, FLAT, "cell", first_line=2)
    assert netlist.capacitors[5].line == 14
    with pytest.raises(extracted.NetlistError, match=re.escape(f"{FLAT}:16: ")):
        extracted.parse(cut.replace("3M", "3x"), FLAT, "cell", first_line=2)


@pytest.mark.parametrize("case", ["coupling_fbi_stage5", "coupling_none", "coupling_out_fbo",
                                  "coupling_out_stage4", "coupling_stage1_stage2",
                                  "coupling_stage3_stage1", "coupling_unclassified"])
def test_coupling_cases_read(case):
    assert extracted.read(CASES / f"{case}.spice", "neuron_open").name == "neuron_open"


def test_sizing_case_reads():
    netlist = extracted.read(CASES / "sizing_wiring.spice", "neuron")
    assert len(netlist.capacitors) == 15 and netlist.capacitors[-2].value == pytest.approx(8.4e-15)
