from pathlib import Path

import pytest

from brucell import netcount

ROOT = Path(__file__).resolve().parent.parent
WIEN = ROOT / "build/spice/wien.spice"
CORE = ROOT / "build/spice/wien_core.spice"

SMALL = """\
* small: an inverter used twice inside a buffer, a pair with a dummy, a MIM unit and a kit resistor
.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1
+ l=0.15
.ends inv

.subckt buffer A Y VDD VSS
X1 A MID VDD VSS inv
X2 MID Y VDD VSS inv $ second use
C1 MID VSS 1f
.ends

.subckt pair DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 W=4 L=1
XB DB GB S B sky130_fd_pr__nfet_01v8 W=4 L=1
XDUM B B B B sky130_fd_pr__nfet_01v8 W=4 L=1
.ends pair

.subckt top IN OUT VDD VSS
XBUF IN MID VDD VSS buffer
XPAIR D1 D2
+ MID IN TAIL VSS
+ pair
M1 TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XC D1 D2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XR OUT D2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=5
.ends top
"""


def small(body, top="top"):
    return netcount.count(body, top, "case.spice")


# COUNTING

def test_each_part_counts_everything_under_it():
    result = small(SMALL)
    parts = {part.instance: part for part in result.parts}
    assert list(parts) == ["XBUF", "XPAIR", "M1", "XC", "XR"]
    assert parts["XBUF"].cell == "buffer" and parts["XBUF"].tally.mosfets == 4
    assert parts["XBUF"].tally.capacitors == 1
    assert parts["XPAIR"].tally.mosfets == 3
    assert parts["M1"].tally.mosfets == 1
    assert parts["XC"].tally.capacitors == 1 and parts["XC"].tally.mosfets == 0
    assert parts["XR"].tally.others == 1


def test_totals_and_cells_of_the_flat_netlist():
    result = small(SMALL)
    assert (result.mosfets, result.capacitors, result.others) == (8, 2, 1)
    assert result.cells["inv"] == 2 and result.cells["buffer"] == 1
    assert result.cells["sky130_fd_pr__nfet_01v8"] == 6
    assert result.cells["sky130_fd_pr__pfet_01v8_hvt"] == 2


def test_nodes_inside_each_instance_are_its_own():
    # the buffer holds MID; its two inverters hold none; the top holds IN OUT VDD VSS MID D1 D2 TAIL BIAS
    result = small(SMALL)
    assert result.nodes == 9 + 1


def test_names_are_read_without_case():
    result = small(SMALL.replace("XBUF IN MID VDD VSS buffer", "XBUF IN MID VDD VSS BUFFER"))
    assert result.mosfets == 8


def test_a_lower_subcircuit_can_be_the_top():
    result = small(SMALL, top="buffer")
    assert [part.instance for part in result.parts] == ["X1", "X2", "C1"]
    assert result.mosfets == 4


def test_the_table_ends_with_the_total():
    assert netcount.table(small(SMALL)).splitlines()[-1] == "| total | top | 8 | 2 | 1 | 10 |"


# REFUSALS

@pytest.mark.parametrize("body, problem", [
    (SMALL.replace("XPAIR D1 D2", "XPAIR D1 D2 D3"), r"XPAIR in top gives 7 nodes to pair, which has 6 ports"),
    (SMALL.replace("X2 MID Y VDD VSS inv", "X2 MID Y VDD VSS nand2"),
     r"case.spice:10: X2 names subcircuit nand2, which the netlist does not define"),
    (SMALL.replace(".ends pair\n", ""), r"\.subckt inside \.subckt pair"),
    (SMALL.replace(".ends top\n", ""), r"case.spice:20: \.subckt top has no \.ends"),
    (SMALL.replace(".ends pair", ".ends par"), r"\.ends par closes \.subckt pair"),
    (SMALL + ".subckt inv A Y\n.ends\n", r"\.subckt inv defined twice"),
    (SMALL.replace("X1 A MID VDD VSS inv", "X1 A MID VDD VSS buffer"), r"buffer instantiates itself"),
    ("", r"empty"),
    ("* only a comment\n\n", r"empty"),
    ("+ w=1\n.subckt top A\n.ends\n", r"continued line with nothing before it"),
    ("\x00\x01\x02garbled", r"NUL bytes"),
    ("vdd vdd 0 1.8\n.tran 1u 1m\n", r"no \.subckt in it"),
    (".subckt\n.ends\n", r"\.subckt without a name"),
    (".ends top\n", r"\.ends outside a subcircuit"),
    (".subckt top A B\nX1 A\n.ends\n", r"'X1 A' has no nodes or no subcircuit"),
    (".subckt top A B\nC1 A\n.ends\n", r"'C1 A' is missing nodes"),
    (".subckt top A B\nQ1 A B 0 npn\n.ends\n", r"'Q1 A B 0 npn' is no element that the count knows"),
])
def test_a_bad_netlist_fails_with_its_reason(body, problem):
    with pytest.raises(netcount.NetcountError, match=problem):
        small(body)


def test_an_absent_top_names_the_subcircuits_there():
    with pytest.raises(netcount.NetcountError, match=r"no \.subckt wien \(it defines buffer, inv, pair, top\)"):
        small(SMALL, top="wien")


def test_files_that_are_absent_or_not_text_fail(tmp_path):
    with pytest.raises(netcount.NetcountError, match="no such netlist"):
        netcount.count_file(tmp_path / "absent.spice", "top")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x80 .subckt")
    with pytest.raises(netcount.NetcountError, match="not text"):
        netcount.count_file(binary, "top")


def test_the_command_prints_the_table_or_fails(tmp_path, capsys):
    path = tmp_path / "small.spice"
    path.write_text(SMALL)
    assert netcount.main([str(path), "top"]) == 0
    assert "| XPAIR | pair | 3 | 0 | 0 | 0 |" in capsys.readouterr().out
    assert netcount.main([str(path), "wien"]) == 1
    assert "netcount: " in capsys.readouterr().err


# THE OSCILLATOR CORE

OTA = 63                        # as drawn, dummies included (doc/ota.md)
CORE_MOST = 400                 # the core's budget in transistors
GATE = 2                        # a transmission gate: one nfet and one pfet
DELAY_CELLS = (1, 8)            # instances, transistors: any sky130_fd_sc_hd delay cell
KIT_CELLS = {"sky130_fd_sc_hd__nand2_1": (2, 4), "sky130_fd_sc_hd__nor2_1": (2, 4),
             "sky130_fd_sc_hd__inv_1": (10, 2)}                                  # instances, transistors
CLOCK = 1 * 8 + 2 * 4 + 2 * 4 + 6 * 2        # the line: a delay cell and two inverters
TRIM_INVERTERS = 4 * 2
BIAS = 18                       # 4:1:1:1:1 in units of 2 fingers, a dummy a side
VCM = 2
MIM_UNITS = {"XVCM": 8, "XCLOCK": 7, "XFSEL": 10 + 1 + 1 + 5 + 2 + 15 + 1 + 3, "XLOOP": 1,
             "XSTAGEA": 1 + 3 + 3 + 1, "XSTAGEB": 1 + 1 + 1 + 1 + 1}


@pytest.fixture(scope="module")
def wien():
    if not CORE.is_file():
        pytest.fail(f"{CORE} is missing: run make first")
    return netcount.count_file(CORE, "wien_core")


def test_the_top_adds_nothing_to_the_core(wien):
    if not WIEN.is_file():
        pytest.fail(f"{WIEN} is missing: run make first")
    top = netcount.count_file(WIEN, "wien")
    assert [part.instance for part in top.parts] == ["XCORE"]
    assert (top.mosfets, top.capacitors) == (wien.mosfets, wien.capacitors)


def test_the_core_holds_the_parts_counted_by_hand(wien):
    assert wien.cells["wien_ota"] == 4
    assert wien.cells["wien_tg"] == 40
    for cell, (instances, _) in KIT_CELLS.items():
        assert wien.cells.get(cell) == instances, cell
    delays = {cell: n for cell, n in wien.cells.items() if cell.startswith("sky130_fd_sc_hd__") and "dly" in cell}
    assert sum(delays.values()) == DELAY_CELLS[0], delays


def test_the_core_transistors_match_the_hand_count(wien):
    logic = sum(instances * transistors for instances, transistors in [DELAY_CELLS, *KIT_CELLS.values()])
    assert logic == CLOCK + TRIM_INVERTERS
    assert wien.mosfets == 4 * OTA + 40 * GATE + logic + BIAS + VCM == 396 <= CORE_MOST
    assert wien.capacitors == sum(MIM_UNITS.values()) == 67


def test_the_core_parts_match_the_hand_count(wien):
    parts = {part.instance: part.tally.mosfets for part in wien.parts}
    assert parts == {"XCLOCK": CLOCK, "XVCM": VCM, "XBIAS": BIAS, "XFSEL": 2 * OTA + 20 * GATE + TRIM_INVERTERS,
                     "XLOOP": 4 * GATE, "XSTAGEA": OTA + 8 * GATE, "XSTAGEB": OTA + 8 * GATE}
    capacitors = {part.instance: part.tally.capacitors for part in wien.parts if part.tally.capacitors}
    assert capacitors == MIM_UNITS
