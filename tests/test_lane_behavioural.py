import pytest

from rx import spice
from rx.bench import lane


@pytest.mark.parametrize("ppm, phase", [(1000.0, 0.0), (-2000.0, 0.5)])
def test_behavioural_lane_carries_prbs7(tmp_path, ppm, phase):
    result, _ = lane.behavioural(tmp_path, ppm=ppm, phase=phase)
    assert result.errors == 0
    assert result.bits_checked == 127


def test_lane_refuses_missing_leaves(monkeypatch):
    monkeypatch.setattr(spice, "netlist_text", lambda: ".subckt ring vbp vbn en\n.ends\n")
    with pytest.raises(spice.SimulationError, match="missing"):
        lane.check_cells(spice.netlist_text())


def test_code_bits_are_least_significant_first():
    assert lane.bits_of(6, 4) == [0, 1, 1, 0]
    lines = lane.code_sources("band", 9, 4, "code_high")
    assert lines[0].split()[1:3] == ["band0", "code_high"]
    assert lines[1].split()[1:3] == ["band1", "0"]
    assert lines[3].split()[1:3] == ["band3", "code_high"]
