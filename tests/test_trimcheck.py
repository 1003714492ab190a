import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import trimcheck  # noqa: E402

ROW = """
[[spec]]
name = "trim_lsb"
figure = "trimsweep.bits_err_pct"
min = -1
max = 1
"""


def figures(**errors):
    values = {f"bit{bit}_err_pct": 0.1 for bit in range(4)}
    values.update({f"bit{bit}_err_pct": value for bit, value in ((int(k[3:]), v) for k, v in errors.items())})
    return values


def test_the_limits_are_the_rows_own(tmp_path):
    config = tmp_path / "wien.toml"
    config.write_text(ROW)
    assert trimcheck.limits(config) == (-1.0, 1.0)
    assert trimcheck.limits(ROOT / "signoff" / "wien.toml") == (-1.0, 1.0)


@pytest.mark.parametrize("text, says", [("", "0 rows named trim_lsb"), (ROW + ROW, "2 rows named trim_lsb"),
                                        (ROW.replace("max = 1", 'max = "1"'), "no numeric max"),
                                        (ROW.replace("min = -1", "min = "), "wien.toml")])
def test_a_missing_or_garbled_row_fails(tmp_path, text, says):
    config = tmp_path / "wien.toml"
    config.write_text(text)
    with pytest.raises(trimcheck.CheckError, match=says):
        trimcheck.limits(config)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(trimcheck.CheckError, match="nokit.toml"):
        trimcheck.limits(tmp_path / "nokit.toml")


@pytest.mark.parametrize("value, missed", [(1.0, False), (1.001, True), (-1.0, False), (-1.001, True), (-100.0, True)])
def test_a_bit_just_past_either_limit_is_named(value, missed):
    lines = trimcheck.judge(figures(bit2=value), -1, 1)
    assert bool(lines) == missed
    if missed:
        assert lines == [f"trim check: bit 2 steps {value:+.3f} % off the trim law, outside -1 to 1"]


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_every_bit_that_misses_is_named_in_either_order(first, second):
    lines = trimcheck.judge(figures(**{f"bit{first}": 2.0, f"bit{second}": -3.0}), -1, 1)
    assert [line.split()[3] for line in lines] == sorted([str(first), str(second)])


@pytest.mark.parametrize("spoil", [lambda f: f.pop("bit1_err_pct"), lambda f: f.update(bit1_err_pct=float("nan")),
                                   lambda f: f.update(bit1_err_pct="0.1")])
def test_a_missing_or_garbled_figure_fails(spoil):
    values = figures()
    spoil(values)
    with pytest.raises(trimcheck.CheckError, match="bit1_err_pct"):
        trimcheck.judge(values, -1, 1)


def test_a_missing_netlist_fails_with_status_2(tmp_path, capsys):
    assert trimcheck.main(["--netlist", str(tmp_path / "nokit.spice")]) == 2
    assert "nokit.spice is missing" in capsys.readouterr().err
