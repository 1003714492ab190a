import re

import pytest

import brucell
from brucell import cli
from brucell.blocks import wien

KIT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
               "sky130_fd_pr__cap_mim_m3_1")


def files(folder):
    return sorted(p.relative_to(folder) for p in folder.rglob("*") if p.is_file()) if folder.exists() else []


def subcircuits(text):
    """name -> (ports, instance lines) of every subcircuit."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = (words[2:], [])
        elif words[:1] == [".ends"]:
            name = None
        elif name and words and not line.startswith("*"):
            found[name][1].append(words)
    return found


def units(lines, top, bottom, side="10"):
    """Count of MIM units of one side between two nets, top plate first."""
    return sum(1 for w in lines if w[-3] == "sky130_fd_pr__cap_mim_m3_1" and w[1:3] == [top, bottom]
               and w[-2:] == [f"W={side}", f"L={side}"])


@pytest.fixture(scope="module")
def core():
    return wien.wien()


def test_the_call_returns_the_schematic_in_memory(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    block = brucell.block("wien", ratio=10, n=3, trim=4)
    assert block.ports == ["VDD", "VSS", "CLK", "IBIAS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VOUT"]
    assert files(tmp_path) == []
    assert ".subckt wien VDD VSS CLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VOUT" in block.spice


def test_bru_block_writes_the_three_schematics_alone(tmp_path, capsys):
    assert cli.main(["block", "wien", "--ratio", "10", "--n", "3", "--trim", "4", "-o", str(tmp_path / "gds")]) == 0
    assert [str(p) for p in files(tmp_path)] == ["spice/fsel.spice", "spice/wien.spice", "spice/wien_core.spice"]


def test_each_cell_holds_what_it_uses_and_nothing_more(core):
    assert list(core.cells) == ["fsel", "wien_core", "wien"]
    fsel, middle, top = (subcircuits(core.cells[cell]) for cell in core.cells)
    assert fsel["fsel"][0][:3] == ["O1", "O2", "S2"] and "wien_clock" not in fsel and "wien_stage_a" not in fsel
    assert {"wien_first", "wien_second", "wien_ota", "sky130_fd_sc_hd__inv_1"} <= set(fsel)
    assert "sky130_fd_sc_hd__nand2_1" not in fsel and "wien" not in middle
    assert set(top) == set(middle) | {"wien"} and top["wien"][1] == [["XCORE", *top["wien"][0], "wien_core"]]
    assert middle["wien_core"][0] == top["wien"][0] == core.ports


def test_another_name_names_every_cell(tmp_path):
    block = wien.wien(name="osc03")
    assert list(block.cells) == ["osc03_fsel", "osc03_core", "osc03"]
    assert ".subckt osc03_fsel O1" in block.cells["osc03_fsel"]


def test_the_closure_refuses_a_cell_that_is_not_there():
    with pytest.raises(brucell.BadArgument, match="no .subckt nokit"):
        wien.closure(".subckt a X\n.ends a\n", "nokit")


def test_the_help_says_the_layout_comes_later(capsys):
    with pytest.raises(SystemExit):
        cli.main(["block", "--help"])
    said = capsys.readouterr().out
    assert "layout comes later" in said and "IBIAS" in said and "TRIM0" in said


BAD = [(["nokit"], "BLOCK"), (["wien", "--ratio", "0"], "--ratio"), (["wien", "--ratio", "abc"], "--ratio"),
       (["wien", "--ratio", "5"], "--ratio"), (["wien", "--ratio", "41"], "--ratio"), (["wien", "--n", "0"], "--n"),
       (["wien", "--n", "11"], "--n"), (["wien", "--trim", "-1"], "--trim"), (["wien", "--trim", "0"], "--trim"),
       (["wien", "--trim", "5"], "--trim"), (["wien", "--name", "1wien"], "--name")]


@pytest.mark.parametrize("argv, named", BAD)
def test_bad_input_exits_2_naming_the_argument_with_nothing_written(tmp_path, capsys, argv, named):
    assert cli.main(["block"] + argv + ["-o", str(tmp_path / "gds")]) == 2
    error = capsys.readouterr().err
    assert named in error and "Traceback" not in error
    assert files(tmp_path) == []


# THE CIRCUIT

def test_the_capacitors_are_the_studys(core):
    cells = subcircuits(core.spice)
    assert units(cells["wien_loop"][1], "TL", "BL") == 1
    first = cells["wien_first"][1]
    assert units(first, "S", "OUT") == 10
    assert units(first, "TI", "BI") == 1 and units(first, "OUT", "VSS") == 1
    second = cells["wien_second"][1]
    assert units(second, "S", "OUT") == 5 and units(second, "S", "OUT", "4.39") == 2
    assert [units(second, "S", f"BT{k}", "4.39") for k in range(4)] == [1, 2, 4, 8]
    assert units(second, "TD", "BD") == 3 and units(second, "TN", "BN") == 1 and units(second, "TL", "BL") == 0
    stage_a = cells["wien_stage_a"][1]
    assert [units(stage_a, *pair) for pair in (("S", "OUT"), ("S", "VIN"), ("TI", "BI"), ("TF", "BF"))] == [1, 3, 3, 1]
    stage_b = cells["wien_stage_b"][1]
    assert [units(stage_b, *pair) for pair in (("S", "OUT"), ("S", "VIN"), ("TI", "BI"), ("TF", "BF"))] == [1, 1, 1, 1]
    assert units(stage_b, "OUT", "VSS") == 1


def test_n_and_ratio_change_only_their_capacitors():
    cells = subcircuits(wien.wien(ratio=12, n=2).spice)
    assert units(cells["wien_first"][1], "S", "OUT") == 12
    assert units(cells["wien_second"][1], "S", "OUT") == 7
    assert units(cells["wien_stage_a"][1], "S", "VIN") == 2


def test_fewer_trim_bits_keep_mid_code_at_ten_trim_units():
    cells = subcircuits(wien.wien(trim=2).spice)
    second = cells["wien_second"][1]
    assert units(second, "S", "OUT", "4.39") + 2 ** (2 - 1) == 10
    assert cells["wien"][0] == ["VDD", "VSS", "CLK", "IBIAS", "TRIM0", "TRIM1", "VOUT"]


def test_no_ideal_element_and_no_multiplier(core):
    for name, (_, lines) in subcircuits(core.spice).items():
        for words in lines:
            assert words[0][0].upper() == "X", (name, words)
            assert not any(w.lower().startswith("m=") for w in words), (name, words)


def test_every_instance_is_a_kit_device_or_a_subcircuit_in_the_netlist(core):
    cells = subcircuits(core.spice)
    for name, (_, lines) in cells.items():
        for words in lines:
            target = next(w for w in reversed(words) if "=" not in w)
            assert target in cells or target in KIT_DEVICES, (name, target)


def test_only_the_kit_cells_used_are_copied(core):
    copied = [name for name in subcircuits(core.spice) if name.startswith("sky130_fd_sc_hd__")]
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", core.spice, re.M))
    assert sorted(copied) == sorted(used) == sorted(wien.KIT_CELLS)


def test_a_missing_kit_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(brucell.BadArgument, match="standard cells are missing"):
        wien.wien()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(brucell.BadArgument, match="PDK_ROOT is not set"):
        wien.wien()
