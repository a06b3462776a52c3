import numpy as np
import pytest

from rx.bench import codestep, lane
from rx.bench import model as model_bench
from rx.model import fll, tx
from rx.model.dac import band_units

VDD = 1.8


def source_of(lines, node):
    """The PWL points of a bit's source, as (time, level) pairs, and the resistor behind it."""
    source = [line for line in lines if line.startswith(f"v{node} ")]
    resistor = [line for line in lines if line.startswith(f"r{node} ")]
    assert len(source) == 1 and len(resistor) == 1
    values = [float(v) for v in source[0].split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[::2], values[1::2])), resistor[0]


# SCHEDULE DECK
def test_bit_that_changes_has_one_100ps_edge():
    # fine 255 to 256: bit 0 falls, bit 8 rises
    lines = codestep.drive_lines(codestep.schedule(8, 255, [(50e-9, 8, 256)]), VDD, 160e-9)
    falling, resistor = source_of(lines, "fine0")
    assert falling == [(0.0, VDD), (50e-9, VDD), (pytest.approx(50.1e-9, abs=1e-15), 0.0)]
    assert resistor.split() == ["rfine0", "fine0_drive", "fine0", "1"]
    rising, _ = source_of(lines, "fine8")
    assert rising == [(0.0, 0.0), (50e-9, 0.0), (pytest.approx(50.1e-9, abs=1e-15), VDD)]


def test_bit_that_holds_keeps_its_level_through_the_edge():
    lines = codestep.drive_lines(codestep.schedule(8, 255, [(50e-9, 8, 256)]), VDD, 160e-9)
    high, _ = source_of(lines, "band3")
    low, _ = source_of(lines, "band0")
    assert [level for _, level in high] == [VDD] * 3
    assert [level for _, level in low] == [0.0] * 3
    # every bit has its breakpoints at the same times, as from one register
    assert [time for time, _ in high] == [time for time, _ in low]


def test_every_code_bit_is_driven_once():
    lines = codestep.drive_lines(codestep.schedule(3, 0, [(40e-9, 2, 500)]), VDD, 160e-9)
    sources = sorted(line.split()[0] for line in lines if line.startswith("v"))
    assert sources == sorted([f"vband{k}" for k in range(4)] + [f"vfine{k}" for k in range(9)])


def test_two_changes_step_in_order():
    plan = codestep.schedule(8, 1, [(40e-9, 8, 0), (80e-9, 8, 1)])
    points, _ = source_of(codestep.drive_lines(plan, VDD, 160e-9), "fine0")
    assert [level for _, level in points] == [VDD, VDD, 0.0, 0.0, VDD]


def test_lane_deck_takes_the_driven_codes_in_place_of_static_ones():
    sent, stop = lane.transmission()
    codes = {"band": 8, "fine": 255, "trims": [32] * 10}
    static = lane.lane_deck(codes, sent.text, stop, VDD)
    driven = lane.lane_deck(codes, sent.text, stop, VDD,
                            code_lines=codestep.drive_lines(codestep.schedule(8, 255, [(60e-9, 8, 256)]), VDD, stop))
    assert "rfine0 fine0 code_high 1" in static and "rfine0 fine0 code_high 1" not in driven
    assert "vfine8 fine8_drive 0 pwl(" in driven
    assert static.count("rtrim") == driven.count("rtrim")


@pytest.mark.parametrize("changes", [
    [(80e-9, 8, 256), (40e-9, 8, 255)],
    [(40e-9, 8, 256), (40.05e-9, 8, 255)],
    [(-1e-9, 8, 256)],
    [(float("nan"), 8, 256)],
])
def test_schedule_out_of_order_fails(changes):
    with pytest.raises(lane.LaneError):
        codestep.schedule(8, 255, changes)


@pytest.mark.parametrize("band, fine, changes", [
    (16, 255, []),
    (8, 512, []),
    (8, -1, []),
    (8, 255, [(40e-9, 8, 512)]),
    (8, 255, [(40e-9, 16, 0)]),
    (8, 255, [(40e-9, 8, 255.0)]),
    (8, 255, [(40e-9, 8, 255)]),
    (8, 255, [(40e-9, 8)]),
])
def test_schedule_with_a_bad_code_fails(band, fine, changes):
    with pytest.raises(lane.LaneError):
        codestep.schedule(band, fine, changes)


def test_change_after_the_run_stops_fails():
    with pytest.raises(lane.LaneError):
        codestep.drive_lines(codestep.schedule(8, 255, [(159.95e-9, 8, 256)]), VDD, 160e-9)


def test_change_lands_inside_the_prbs_block():
    sent, _ = lane.transmission()
    at = codestep.change_time(sent)
    assert sent.prbs_start < at < sent.prbs_stop
    # half a bit from the transmitter's edges
    assert at - sent.starts[sent.block[0] + codestep.CHANGE_BIT] == pytest.approx(sent.period / 2)
    with pytest.raises(lane.LaneError):
        codestep.change_time(sent, bit=len(tx.prbs7()))


# RAIL MOVE
def flat_table(mhz=400.0):
    return np.full((16, 512), mhz)


def test_rail_moves_follow_the_loop():
    moves = list(codestep.rail_moves())
    assert len(moves) == 30
    assert ((4, 511), (5, fll.moved_fine(4, 511, True))) in moves
    assert ((5, 0), (4, fll.moved_fine(5, 0, False))) in moves
    # equal control current either side of a move, to within a fine code
    for start, to in moves:
        current = [band_units(band) * (fll.FINE_FULL_SCALE + fine) for band, fine in (start, to)]
        assert abs(current[1] - current[0]) <= band_units(to[0])


@pytest.mark.parametrize("start_mhz, end_mhz", [(499.0, 530.0), (530.0, 499.0)])
def test_rail_move_takes_the_farther_code(start_mhz, end_mhz):
    # the move up from band 6 has one code near and one far, the move down from band 9 both fairly near
    table = flat_table()
    up = ((6, 511), (7, fll.moved_fine(6, 511, True)))
    down = ((9, 0), (8, fll.moved_fine(9, 0, False)))
    table[up[0]], table[up[1]] = start_mhz, end_mhz
    table[down[0]], table[down[1]] = 505.0, 495.0
    assert codestep.rail_move(table) == down


def test_rail_move_on_a_garbled_table_fails():
    table = flat_table()
    table[3, 7] = np.nan
    with pytest.raises(model_bench.ModelError):
        codestep.rail_move(table)
    with pytest.raises(model_bench.ModelError):
        codestep.rail_move(np.full((16, 256), 500.0))


# RING AROUND A CHANGE
def clock_wave(rises, stop=200e-9, step=5e-12, edge=50e-12):
    """A 0 to VDD clock rising at rises, half a period high, through linear edges."""
    rises = np.asarray(rises)
    falls = rises + np.diff(np.append(rises, 2 * rises[-1] - rises[-2])) / 2
    corners = np.sort(np.concatenate([rises - edge / 2, rises + edge / 2, falls - edge / 2, falls + edge / 2]))
    levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corners, levels, left=0.0, right=0.0)


def stepped_rises(change, before_mhz, after_mhz, first=1e-9, stop=198e-9):
    before = np.arange(first, change, 1e-6 / before_mhz)
    return np.concatenate([before, np.arange(before[-1] + 1e-6 / after_mhz, stop, 1e-6 / after_mhz)])


@pytest.mark.parametrize("before_mhz, after_mhz", [(500.0, 515.0), (515.0, 500.0)])
def test_ring_around_a_step(before_mhz, after_mhz):
    t, clock = clock_wave(stepped_rises(60.3e-9, before_mhz, after_mhz))
    found_before, found_after, furthest = codestep.around(t, clock, VDD / 2, 60.3e-9, 6e-9, t[-1])
    assert found_before == pytest.approx(before_mhz, rel=1e-5)
    assert found_after == pytest.approx(after_mhz, rel=1e-5)
    assert furthest == pytest.approx((after_mhz / before_mhz - 1) * 1e6, abs=30)


def test_ring_furthest_period_keeps_its_sign():
    # one period stretched by 10 % just after the change, the rest at 500 MHz
    rises = np.arange(1e-9, 198e-9, 2e-9)
    rises[rises > 62e-9] += 0.2e-9
    t, clock = clock_wave(rises)
    before, after, furthest = codestep.around(t, clock, VDD / 2, 60.3e-9, 6e-9, t[-1])
    assert before == pytest.approx(500.0, rel=1e-5)
    assert after < 500.0
    assert furthest == pytest.approx((2.0 / 2.2 - 1) * 1e6, rel=1e-3)


def test_ring_without_edges_fails():
    t = np.arange(0.0, 200e-9, 5e-12)
    with pytest.raises(lane.LaneError):
        codestep.around(t, np.zeros_like(t), VDD / 2, 60e-9, 6e-9, t[-1])
    t, clock = clock_wave(np.arange(1e-9, 198e-9, 2e-9))
    with pytest.raises(lane.LaneError):
        codestep.around(t, clock, VDD / 2, 250e-9, 6e-9, t[-1])


def test_report_kept_in_a_new_folder_and_only_when_asked(tmp_path):
    from rx import spice
    path = tmp_path / "deeper" / "tt.txt"
    spice.keep_report(path, "errors 0")
    assert path.read_text() == "errors 0\n"
    spice.keep_report(None, "errors 1")
    assert path.read_text() == "errors 0\n"
