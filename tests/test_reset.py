import pytest

from rx.bench import reset

WIDTH = sum(bits for _, bits in reset.OUTPUTS)


def test_counts_unknown_bits_per_output():
    mask = ["0"] * WIDTH
    mask[0] = "1"            # prdata[31]
    mask[WIDTH - 1] = "1"    # valid_b
    mask[WIDTH - 2] = "1"    # word_b[0]
    mask[WIDTH - 18] = "1"   # valid
    counts = reset.parse("noise\nUNKNOWN " + "".join(mask) + "\n")
    assert counts["prdata"] == 1 and counts["valid_b"] == 1 and counts["word_b"] == 1 and counts["valid"] == 1
    assert counts["word"] == 0 and sum(counts.values()) == 4


@pytest.mark.parametrize("text", [
    "",
    "UNKNOWN " + "0" * (WIDTH - 1),
    "UNKNOWN " + "x" + "0" * (WIDTH - 1),
    ("UNKNOWN " + "0" * WIDTH + "\n") * 2,
])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(reset.ResetError):
        reset.parse(text)


def test_bench_names_every_output():
    text = reset.bench_text()
    for name, _ in reset.OUTPUTS:
        assert name in text


# CLK_WORD AROUND EN FALLING
def clock_text(edges, fall_ps):
    lines = [f"CLK_WORD {time} {level}" for time, level in edges]
    lines.insert(sum(time < fall_ps for time, _ in edges), f"EN_FALL {fall_ps}")
    return "\n".join(["UNKNOWN 0", *lines, "$finish called"]) + "\n"


def steady(start_ps, count, high_ps=4000, low_ps=4000):
    edges, time, level = [], start_ps, 1
    for _ in range(count):
        edges.append((time, level))
        time += high_ps if level else low_ps
        level = 1 - level
    return edges


def test_steady_clock_gives_its_half_periods():
    edges = steady(1000, 12, high_ps=4000, low_ps=3500)
    assert reset.pulses(clock_text(edges, 20_000)) == (4.0, 3.5)


def test_glitch_in_one_time_step_is_a_zero_pulse():
    edges = steady(0, 3) + [(12_000, 0), (12_000, 1), (16_000, 0)]
    assert reset.pulses(clock_text(edges, 11_000)) == (4.0, 0.0)


def test_several_falls_when_asked():
    text = clock_text(steady(0, 8), 3000).replace("CLK_WORD 16000", "EN_FALL 15000\nCLK_WORD 16000")
    assert reset.pulses(text, falls=2) == (4.0, 4.0)
    with pytest.raises(reset.ResetError):
        reset.pulses(text)


@pytest.mark.parametrize("runt_first", [True, False])
@pytest.mark.parametrize("level", [0, 1])
def test_runt_in_either_level_is_the_shortest(level, runt_first):
    # a 1 ns pulse of one level beside a 3 ns pulse of the same level, in either order
    edges = [(0, level), (4000, 1 - level), (8000, level)]
    widths = (1000, 3000) if runt_first else (3000, 1000)
    time = 8000
    for width in widths:
        time += width
        edges.append((time, 1 - level))
        time += 4000
        edges.append((time, level))
    high, low = reset.pulses(clock_text(edges, 9000))
    assert (high, low) == ((1.0, 4.0) if level == 1 else (4.0, 1.0))


@pytest.mark.parametrize("text", [
    "",
    clock_text(steady(0, 6), 10_000).replace("EN_FALL 10000\n", ""),
    clock_text(steady(0, 6), 10_000) + "EN_FALL 30000\n",
    clock_text([], 10_000),
    clock_text(steady(20_000, 6), 10_000),
    clock_text(steady(0, 2), 10_000),
    clock_text(steady(0, 6), 10_000).replace("CLK_WORD 8000 1", "CLK_WORD 8000 x"),
    clock_text(steady(0, 6), 10_000).replace("CLK_WORD 8000 1", "CLK_WORD 8000 0"),
    clock_text(steady(0, 6), 10_000).replace("CLK_WORD 8000 1", "CLK_WORD 3000 1"),
])
def test_missing_or_garbled_clock_fails(text):
    with pytest.raises(reset.ResetError):
        reset.pulses(text)


def test_bench_drops_enable_and_watches_clk_word():
    text = reset.bench_text()
    assert "EN_FALL" in text and "CLK_WORD" in text
    assert f"#({reset.CLK_R_NS} * 500) clk_r" in text
    assert reset.MIN_PULSE_NS == 2 * reset.CLK_R_NS
