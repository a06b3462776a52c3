import pytest

from rx.bench import reset

WIDTH = sum(bits for _, bits in reset.OUTPUTS)


def test_counts_unknown_bits_per_output():
    mask = ["0"] * WIDTH
    mask[0] = "1"            # prdata[31]
    mask[WIDTH - 1] = "1"    # valid
    mask[WIDTH - 2] = "1"    # word[0]
    counts = reset.parse("noise\nUNKNOWN " + "".join(mask) + "\n")
    assert counts["prdata"] == 1 and counts["valid"] == 1 and counts["word"] == 1
    assert sum(counts.values()) == 3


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
