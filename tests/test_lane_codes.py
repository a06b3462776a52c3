import types

import pytest

from rx.bench import lane

MODEL = {"band": 12, "fine": 199, "table_mhz": [[480.0, 520.0]] * 16, "offsets_mv": [1.0] * 10,
         "trim_step_mv": 2.6, "eye_width_ui": 0.88}
TRAINED = {"band": 12, "fine": 201, "trims": [31, 30, 32, 31, 31, 33, 29, 31, 31, 32], "cal_fail": [0] * 10}


@pytest.fixture
def logic(monkeypatch, tmp_path):
    """Stand-ins for rx.bench.model and rx.bench.train that record their calls, and a lane that records its codes."""
    calls = {}
    model = types.ModuleType("rx.bench.model")
    train = types.ModuleType("rx.bench.train")

    def run(folder, bits=1_000_000, ramps=True, link_runs=True):
        calls["model"] = folder
        calls["bits"] = bits
        calls["ramps"] = ramps
        calls["link_runs"] = link_runs
        return dict(MODEL)

    def fit(table_mhz, offsets_mv, trim_step_mv, folder):
        calls["train"] = (table_mhz, offsets_mv, trim_step_mv, folder)
        return dict(TRAINED)

    model.run, train.train = run, fit
    monkeypatch.setattr(lane, "model_bench", model)
    monkeypatch.setattr(lane, "training", train)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(lane, "lane", lambda folder, codes, eye: calls.update(lane=(folder, codes, eye)))
    return calls, model, train


def test_main_runs_model_then_logic_then_lane(logic, tmp_path):
    calls, _, _ = logic
    assert lane.main("lane") == 0
    assert calls["model"] == tmp_path / "model"
    # no ramps, phases, acquisition or link runs: the lane reads none of them
    assert calls["ramps"] is False and calls["link_runs"] is False
    assert calls["train"] == (MODEL["table_mhz"], MODEL["offsets_mv"], 2.6, tmp_path / "train")
    folder, codes, eye = calls["lane"]
    # The logic's codes, not the model's own band and fine
    assert codes == {"band": 12, "fine": 201, "trims": TRAINED["trims"]}
    assert eye == 0.88 and folder == tmp_path


def test_main_refuses_the_old_model_mode(logic):
    with pytest.raises(lane.LaneError, match="rx.bench.model"):
        lane.main("model")


@pytest.mark.parametrize("figure", ["table_mhz", "offsets_mv", "trim_step_mv", "eye_width_ui"])
def test_missing_model_figure_fails(logic, figure):
    _, model, _ = logic
    model.run = lambda folder, bits=None, ramps=True, link_runs=True: {key: value for key, value in MODEL.items() if key != figure}
    with pytest.raises(lane.LaneError, match=f"rx.bench.model.run gave no {figure}"):
        lane.main("lane")


@pytest.mark.parametrize("figure", ["band", "fine", "trims", "cal_fail"])
def test_missing_trained_figure_fails(logic, figure):
    _, _, train = logic
    train.train = lambda *args: {key: value for key, value in TRAINED.items() if key != figure}
    with pytest.raises(lane.LaneError, match=f"rx.bench.train.train gave no {figure}"):
        lane.main("lane")


@pytest.mark.parametrize("cal_fail, failed", [([0, 0, 0, 1] + [0] * 6, "3"), ([0] * 9 + [1], "9"), ([1, 0, 1] + [0] * 7, "0, 2")])
def test_calibration_failure_stops_the_lane(logic, cal_fail, failed):
    calls, _, train = logic
    train.train = lambda *args: dict(TRAINED, cal_fail=cal_fail)
    with pytest.raises(lane.LaneError, match=f"sampler {failed},"):
        lane.main("lane")
    assert "lane" not in calls


@pytest.mark.parametrize("eye", [0.0, -0.3, 1.5, float("nan"), "0.9", None])
def test_garbled_model_eye_fails(logic, eye):
    _, model, _ = logic
    model.run = lambda folder, bits=None, ramps=True, link_runs=True: dict(MODEL, eye_width_ui=eye)
    with pytest.raises(lane.LaneError):
        lane.main("lane")


# CODES
def test_codes_pass_through():
    codes = lane.check_codes({"band": 15, "fine": 511, "trims": [0] * 9 + [63], "cal_fail": [0] * 10})
    assert codes == {"band": 15, "fine": 511, "trims": [0] * 9 + [63]}


@pytest.mark.parametrize("codes", [
    {"band": 16, "fine": 0, "trims": [32] * 10},
    {"band": -1, "fine": 0, "trims": [32] * 10},
    {"band": 3, "fine": 512, "trims": [32] * 10},
    {"band": 3, "fine": 2.5, "trims": [32] * 10},
    {"band": True, "fine": 2, "trims": [32] * 10},
    {"band": 3, "fine": 2, "trims": [32] * 9},
    {"band": 3, "fine": 2, "trims": [32] * 9 + [64]},
    {"band": 3, "fine": 2, "trims": "3" * 10},
    {"band": 3, "trims": [32] * 10},
    [3, 2, [32] * 10],
])
def test_garbled_codes_fail(codes):
    with pytest.raises(lane.LaneError):
        lane.check_codes(codes)


@pytest.mark.parametrize("cal_fail", [0, 1 << 3, [0] * 9, [0] * 9 + [2], [True] + [0] * 9, True, 0.0, "0", None])
def test_garbled_cal_fail_fails(cal_fail):
    with pytest.raises(lane.LaneError):
        lane.failed_samplers(cal_fail)


def test_deck_carries_the_codes(monkeypatch):
    monkeypatch.setattr(lane.spice, "header_text", lambda: "* header")
    monkeypatch.setattr(lane.spice, "netlist_text", lambda: "* leaves")
    trims = [5] + [32] * 9
    deck = lane.lane_deck({"band": 12, "fine": 199, "trims": trims}, "* transmitter", 50e-9, 1.8)
    lines = deck.splitlines()
    # band 12 is 1100, fine 199 is 011000111, trim 5 of sampler 0 is 000101
    assert [line.split()[2] for line in lines if line.startswith("rband")] == ["0", "0", "code_high", "code_high"]
    fine = [line.split()[2] != "0" for line in lines if line.startswith("rfine")]
    assert sum(bit << k for k, bit in enumerate(fine)) == 199
    first = {f"rtrim{k}" for k in range(6)}
    sampler0 = [line.split()[2] != "0" for line in lines if line.split()[:1] and line.split()[0] in first]
    assert sum(bit << k for k, bit in enumerate(sampler0)) == 5
    assert sum(line.startswith("rtrim") for line in lines) == 60


def test_deck_feeds_iref_from_the_users_mirror(monkeypatch):
    monkeypatch.setattr(lane.spice, "header_text", lambda: "* header")
    monkeypatch.setattr(lane.spice, "netlist_text", lambda: "* leaves")
    deck = lane.lane_deck({"band": 12, "fine": 199, "trims": [32] * 10}, "* transmitter", 50e-9, 1.8)
    assert "xreference_out reference_out reference_gate vdd vdd" in deck
    assert "vreference reference_out iref 0" in deck
    assert not any(line.split()[:1] == ["iref"] for line in deck.splitlines())


def test_failing_step_is_named(logic):
    _, model, _ = logic

    def broken(folder, bits=None, ramps=True, link_runs=True):
        raise ValueError("could not convert string to float")

    model.run = broken
    with pytest.raises(lane.LaneError, match="rx.bench.model.run failed: ValueError"):
        lane.main("lane")


def test_model_figures_stay_out_of_the_lane_output(logic, tmp_path, capsys):
    _, model, _ = logic

    def talkative(folder, bits=None, ramps=True, link_runs=True):
        print("eye_width_ui = 0.5")
        return dict(MODEL)

    model.run = talkative
    lane.main("lane")
    assert "eye_width_ui" not in capsys.readouterr().out
    assert "eye_width_ui = 0.5" in (tmp_path / "model" / "figures.log").read_text()


def test_deck_settings_and_length(monkeypatch):
    monkeypatch.setattr(lane.spice, "header_text", lambda: "* header")
    monkeypatch.setattr(lane.spice, "netlist_text", lambda: "* leaves")
    sent, stop = lane.transmission()
    deck = lane.lane_deck({"band": 12, "fine": 199, "trims": [31] * 10}, sent.text, stop, 1.8)
    lines = deck.splitlines()
    assert ".option klu vntol=1e-5" in lines
    assert f"tran 2e-11 {stop:.4g} 0 2e-11" in lines
    saved = next(line for line in lines if line.startswith("save "))
    written = next(line for line in lines if line.startswith("wrdata lane.txt "))
    assert saved.split()[1:] == written.split()[2:] and len(saved.split()) == 16
    # 13 preamble bits, the 127-bit block and 18 tail bits, and the deck stops as the tail ends
    assert len(sent.bits) == 158 and sent.block == (13, 140)
    assert (stop - lane.PREAMBLE_START) / sent.period == pytest.approx(158, abs=1e-9)


def test_operating_point_from_gmin_stepping_passes():
    lane.check_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    lane.check_operating_point("")


def test_operating_point_from_a_transient_start_fails():
    log = ("Warning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\n")
    with pytest.raises(lane.LaneError):
        lane.check_operating_point(log)
