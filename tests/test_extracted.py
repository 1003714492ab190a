from pathlib import Path

import pytest

from brucell import extracted

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def small():
    return extracted.read(CASES / "extracted_small.spice")


def near(value):
    return pytest.approx(value, rel=1e-9)


def write(tmp_path, body, ports="DA GA B"):
    path = tmp_path / "case.spice"
    path.write_text(f"* case\n.subckt case {ports}\n{body}\n.ends case\n")
    return path


# READING

def test_the_small_case_reads_whole(small):
    assert small.name == "small" and small.ports == ["DA", "DB", "GA", "B"]
    assert [d.name for d in small.devices] == ["X0", "X1", "X2"]
    assert len(small.resistors) == 6 and len(small.capacitors) == 6
    assert small.devices[0].parameters["ps"] == 4.28     # from the continued line
    assert small.resistors[4].value == 1200.0
    assert small.capacitors[1].value == near(0.25e-15)


def test_pieces_belong_to_their_net(small):
    assert small.net("DA__label0xt1") == "DA"
    assert small.net("S__label1xt0") == "S"
    assert small.net("untied_substrate") == "untied_substrate"


@pytest.mark.parametrize("ports", ["A A__B", "A__B A"])
def test_a_port_holding_two_underscores_keeps_its_pieces(tmp_path, ports):
    netlist = extracted.read(write(tmp_path, "Cw0 A__B__label1xt0 A__label0xt0 1f", ports))
    assert (netlist.net("A__B__label1xt0"), netlist.net("A__label0xt0")) == ("A__B", "A")
    assert extracted.coupling(netlist, "A", "A__B") == near(1e-15)


# JUNCTIONS

def test_drain_and_source_sums_by_hand(small):
    sums = extracted.junctions(small)
    assert sums["DA"] == extracted.Junction(near(1.12), near(8.56), 2)       # X0 and the dummy X2
    assert sums["S"] == extracted.Junction(near(0.86), near(7.48), 2)        # X0 source, X1 drain
    assert sums["B"] == extracted.Junction(near(1.32), near(10.66), 2)       # sources of X1 and X2
    assert set(sums) == {"DA", "S", "B"}


def test_a_device_without_its_source_area_fails(tmp_path):
    netlist = extracted.read(write(tmp_path, "X0 DA GA B B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 w=1 l=1"))
    with pytest.raises(extracted.ExtractedError, match="X0 has no as and ps"):
        extracted.junctions(netlist)


# CAPACITANCE

def test_coupling_by_hand(small):
    assert extracted.coupling(small, "DA", "GA") == near(1e-16 + 0.25e-15)
    assert extracted.coupling(small, "GA", "DA") == near(1e-16 + 0.25e-15)
    assert extracted.coupling(small, "DB", "GA") == near(3e-17)
    assert extracted.coupling(small, "DA", "DB") == 0.0


def test_all_couplings_leave_out_a_net_to_itself(small):
    assert extracted.couplings(small) == {("B", "DA"): near(1e-16), ("DA", "GA"): near(3.5e-16),
                                          ("DA", "untied_substrate"): near(2e-16), ("DB", "GA"): near(3e-17)}


def test_ground_capacitance_by_hand(small):
    assert extracted.to_ground(small, "DA") == near(2e-16)
    assert extracted.to_ground(small, "DA", grounds=("0", "untied_substrate", "B")) == near(3e-16)
    assert extracted.to_ground(small, "GA") == 0.0


def test_an_unknown_net_fails(small):
    with pytest.raises(extracted.ExtractedError, match="no net DC"):
        extracted.coupling(small, "DA", "DC")
    with pytest.raises(extracted.ExtractedError, match="no net DC"):
        extracted.to_ground(small, "DC")
    with pytest.raises(extracted.ExtractedError, match="two nets"):
        extracted.coupling(small, "DA", "DA")


# BAD FILES

def test_the_garbled_case_fails_at_its_line():
    with pytest.raises(extracted.ExtractedError, match=r"extracted_garbled.spice:5: 'Cw1 DA__label0xt0'"):
        extracted.read(CASES / "extracted_garbled.spice")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no such extracted netlist"):
        extracted.read(tmp_path / "none.spice")


@pytest.mark.parametrize("body, problem", [
    ("L1 DA GA 1n", "not an element that this reader knows"),
    ("D1 DA B sky130_fd_pr__diode_pw2nd_05v5 area=1", "not an element that this reader knows"),
    ("X0 DA GA B sky130_fd_pr__nfet_01v8 ad=0.5", "is not a MOS"),
    ("X0 DA GA B B B sky130_fd_pr__nfet_01v8 ad=0.5", "is not a MOS"),
    ("X0 DA GA B B sky130_fd_pr__nfet_01v8 ad=half", "'half' is not a number"),
    ("X0 DA GA B B sky130_fd_pr__nfet_01v8 ad=", "'ad=' is not name=value"),
    ("Cw0 DA GA 1e-16 2e-16", "is not NAME NODE NODE VALUE"),
    ("Rw0 DA GA ohm", "'ohm' is not a number"),
    (".param w=1", "not an element that this reader knows"),
])
def test_an_unparsed_line_fails(tmp_path, body, problem):
    with pytest.raises(extracted.ExtractedError, match=problem):
        extracted.read(write(tmp_path, body))


@pytest.mark.parametrize("text, problem", [
    ("+ ad=1\n.subckt a DA\n.ends a\n", "continued line with nothing before it"),
    (".subckt a DA\nCw0 DA 0 1f\n", "has no .ends"),
    ("Cw0 DA 0 1f\n", "outside a subcircuit"),
    (".subckt a DA\n.ends a\n.subckt b DA\n.ends b\n", "2 subcircuits"),
    ("* nothing\n", "0 subcircuits"),
])
def test_a_broken_structure_fails(tmp_path, text, problem):
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(extracted.ExtractedError, match=problem):
        extracted.read(path)


def test_a_named_subcircuit_is_chosen(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(".subckt a DA\nCw0 DA 0 1f\n.ends a\n.subckt b DA\nCw0 DA 0 2f\n.ends b\n.end\n")
    assert extracted.to_ground(extracted.read(path, cell="b"), "DA") == near(2e-15)
    with pytest.raises(extracted.ExtractedError, match="no subcircuit c"):
        extracted.read(path, cell="c")
