import pytest

import brucell


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """Cells drawn once for the session and written to a folder of its own: name -> the files written."""
    out = tmp_path_factory.mktemp("cells") / "gds"
    cells = {
        "abba": brucell.pair(dev="nfet_01v8", w=4, l=1, fingers=4, pattern="ABBA", dummies=1, name="abba"),
        "abab": brucell.pair(dev="nfet_01v8", w=4, l=1, fingers=4, pattern="ABAB", dummies=1, name="abab"),
        "balanced": brucell.pair(dev="nfet_01v8", w=4, l=1, fingers=4, pattern="ABBABAAB", dummies=2,
                                 name="balanced"),
        "mirror": brucell.mirror(dev="pfet_01v8", ratio="1:2:2", pattern="common-centroid", name="mirror"),
        "mirror_min": brucell.mirror(dev="nfet_01v8", ratio="1:1", w=0.42, l=0.15, fingers=4, name="mirror_min"),
    }
    return {key: cell.write(out) for key, cell in cells.items()}
