from pathlib import Path

import pytest

from narrow_null import fingers
from narrow_null.fingers import NetlistError

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] == "X"}


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_device():
    merged = fingers.merge(CASE.read_text().splitlines())
    found = devices(merged)
    assert set(found) == {"X0", "X2", "X3"}
    pair = params(found["X0"])
    assert float(pair["w"]) == pytest.approx(4e-6)
    assert pair["ng"] == "2"
    # X1's drain is X0's source, so its junctions are added the other way round
    assert float(pair["ad"]) == pytest.approx(2e-12)
    assert float(pair["as"]) == pytest.approx(5e-12)
    assert "ng" not in params(found["X2"])
    assert any(line.startswith("Cw0") for line in merged)
    assert merged[-1] == ".ends pair"


def test_different_length_is_not_merged():
    merged = devices(fingers.merge(CASE.read_text().splitlines()))
    assert params(merged["X3"])["l"] == "2u"


def test_refuses_what_it_cannot_merge():
    with pytest.raises(NetlistError, match="already multiplied"):
        fingers.merge([".subckt a Y", "X0 Y A 0 0 sg13_hv_nmos w=2u l=1u ng=2", ".ends a"])
    with pytest.raises(NetlistError, match="no .ends"):
        fingers.merge([".subckt a Y", "X0 Y A 0 0 sg13_hv_nmos w=2u l=1u"])
    with pytest.raises(NetlistError, match="continuation"):
        fingers.merge([".subckt a Y", "X0 Y A 0 0 sg13_hv_nmos w=2u l=1u", "+ as=1p", ".ends a"])
    with pytest.raises(NetlistError, match="no w or l"):
        fingers.merge([".subckt a Y", "X0 Y A 0 0 sg13_hv_nmos w=2u as=1p", ".ends a"])


def test_command_line(tmp_path):
    target = tmp_path / "merged.spice"
    assert fingers.main([str(CASE), str(target)]) == 0
    assert target.read_text().startswith("* fingers merged by narrow_null.fingers")
    assert fingers.main([str(tmp_path / "missing.spice"), str(target)]) == 1
