"""What the GDS holds, read back from the GDS alone."""

import json

import pytest

import brucell
from brucell import devices, readback, tech


def letters(cell):
    """Fingers of a pair by device: A are gated by GA, B by GB."""
    found = readback.fingers(cell.gds)
    return {letter: [f for f in found if f.net == f"G{letter}"] for letter in "AB"}, found


def test_abba_centroids_are_equal(drawn):
    groups, _ = letters(drawn["abba"])
    (ax, ay), (bx, by) = readback.centroid(groups["A"]), readback.centroid(groups["B"])
    assert abs(ax - bx) < 0.001 and abs(ay - by) < 0.001


def test_abab_centroids_are_one_pitch_apart(drawn):
    groups, found = letters(drawn["abab"])
    pitch = found[2].x - found[1].x                 # the first A and B after the dummy share a source
    assert found[1].net == "GA" and found[2].net == "GB"
    ax, _ = readback.centroid(groups["A"])
    bx, _ = readback.centroid(groups["B"])
    assert bx - ax == pytest.approx(pitch, abs=0.001)
    sd, _ = devices.geometry(tech.nm(1))
    assert pitch == pytest.approx(tech.DBU * (sd + tech.nm(1)), abs=0.001)


@pytest.mark.parametrize("cell, wanted", [("abba", {"GA": 4, "GB": 4, "B": 2}), ("abab", {"GA": 4, "GB": 4, "B": 2})])
def test_the_pair_has_the_fingers_requested(drawn, cell, wanted):
    found = readback.fingers(drawn[cell].gds)
    counts = {net: sum(f.net == net for f in found) for net in {f.net for f in found}}
    assert counts == wanted


def test_the_mirror_has_its_units_in_common_centroid(drawn):
    found = readback.fingers(drawn["mirror"].gds)
    devices_by_drain = {}
    for f in found:
        if f.net == "IN":
            drain = f.left if f.right == "S" else f.right
            devices_by_drain.setdefault(drain, []).append(f)
    assert {drain: len(group) for drain, group in devices_by_drain.items()} == {"IN": 2, "OUT1": 4, "OUT2": 4}
    centres = [readback.centroid(group)[0] for group in devices_by_drain.values()]
    assert max(centres) - min(centres) < 0.001
    assert sum(f.net == "S" for f in found) == 2   # one dummy at each end


def test_the_same_input_gives_a_byte_identical_gds(tmp_path):
    first = brucell.pair(out=tmp_path / "one" / "gds").gds.read_bytes()
    second = brucell.pair(out=tmp_path / "two" / "gds").gds.read_bytes()
    assert first == second


def test_the_net_record_holds_every_port(drawn):
    record = json.loads(drawn["abba"].nets.read_text())
    nets = {segment["net"] for segment in record["segments"]}
    assert {"DA", "DB", "GA", "GB", "S", "B"} <= nets
    for segment in record["segments"]:
        assert segment["layer"] in tech.LAYERS and len(segment["points"]) == 4


def test_the_spice_lists_each_device_and_the_dummies(drawn):
    text = drawn["abba"].spice.read_text()
    assert ".subckt abba DA DB GA GB S B" in text
    assert text.count("DA GA S B sky130_fd_pr__nfet_01v8 W=4 L=1\n") == 4
    assert text.count("XDUM") == 2


@pytest.mark.parametrize("l_um, ruling", [(0.15, "gate heads"), (1.0, "licon.11")])
def test_the_finger_pitch_takes_the_largest_need(l_um, ruling):
    sd, head = devices.geometry(tech.nm(l_um))
    heads = head + tech.rule("poly_space") - tech.nm(l_um)
    contacts = tech.rule("licon") + 2 * tech.rule("licon_gate_space")
    if ruling == "gate heads":       # a short gate: its widened head sets the pitch
        assert heads > contacts and sd == devices.up(heads)
    else:                            # a long gate: the contacts beside it do
        assert contacts > heads and sd == devices.up(contacts)


def test_a_missing_gds_fails_clearly(tmp_path):
    with pytest.raises(readback.ReadError, match="no such GDS"):
        readback.fingers(tmp_path / "none.gds")


def test_a_garbled_gds_fails_clearly(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage that is not a stream")
    with pytest.raises(readback.ReadError, match="not a readable GDS"):
        readback.fingers(bad)
