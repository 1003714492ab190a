import importlib.util
from pathlib import Path

import pytest

import brucell

TOOL = Path(__file__).resolve().parent.parent / "tools" / "prim_figures.py"


@pytest.fixture(scope="module")
def tool():
    spec = importlib.util.spec_from_file_location("prim_figures", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_the_specifications_pair_reads_as_the_hand_gives(tool, tmp_path, capsys):
    # the schematic, with its diffusion shares and one coupling added, stands in for Magic's netlist
    cell = brucell.pair().write(tmp_path / "build" / "gds")
    (tmp_path / "build" / "extracted").mkdir()
    text = cell.spice.read_text().replace(".ends pair", "C1 DA GA 0.5f\nC2 DB GB 0.25f\n.ends pair")
    (tmp_path / "build" / "extracted" / "pair.spice").write_text(text)
    tool.main([str(tmp_path), "--pairs", "pair", "--mirrors", ""])
    found = figures(capsys.readouterr().out)
    assert found["pair.DA_gds_area_um2"] == pytest.approx(2 * 0.28 * 4)
    assert found["pair.DA_extracted_area_um2"] == pytest.approx(found["pair.DA_gds_area_um2"])
    assert found["pair.DB_extracted_perimeter_um"] == pytest.approx(2 * 2 * (0.28 + 4))
    assert found["pair.c_DA_GA_ff"] == pytest.approx(0.5) and found["pair.c_DB_GB_ff"] == pytest.approx(0.25)
    assert found["pair.stress_A_per_um"] > found["pair.stress_B_per_um"]


def test_a_missing_extraction_fails_clearly(tool, tmp_path):
    brucell.pair().write(tmp_path / "build" / "gds")
    with pytest.raises(Exception, match="pair.spice"):
        tool.main([str(tmp_path), "--pairs", "pair", "--mirrors", ""])
