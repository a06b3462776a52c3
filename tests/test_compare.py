import numpy as np
import pytest

from rx.measure import compare
from rx.model import tx


@pytest.fixture
def sent():
    transmission = tx.transmitter()
    return transmission.bits, transmission.block


def _flip(bits, indices):
    bits = list(bits)
    for index in indices:
        bits[index] ^= 1
    return bits


def test_clean_stream(sent):
    bits, block = sent
    result = compare.compare(bits, bits, block)
    assert (result.errors, result.bits_checked, result.offset) == (0, 127, 0)
    assert result.first_error is None and result.slip is None


def test_three_flipped_bits(sent):
    bits, block = sent
    first = block[0]
    received = _flip(bits, [first + 5, first + 60, first + 126])
    result = compare.compare(received, bits, block)
    assert result.errors == 3
    assert result.bits_checked == 127
    assert result.first_error == first + 5
    assert result.slip is None


def test_errors_in_preamble_not_counted(sent):
    bits, block = sent
    received = _flip(bits, [0, 3, block[0] - 1, block[1]])
    result = compare.compare(received, bits, block)
    assert (result.errors, result.bits_checked) == (0, 127)


def test_junk_in_front(sent):
    bits, block = sent
    received = [1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1] + bits
    result = compare.compare(received, bits, block)
    assert (result.errors, result.bits_checked, result.offset) == (0, 127, -13)


def test_first_bits_lost(sent):
    bits, block = sent
    result = compare.compare(bits[7:], bits, block)
    assert (result.errors, result.bits_checked, result.offset) == (0, 127, 7)


def test_late_start_checks_fewer_bits(sent):
    bits, block = sent
    received = bits[block[0] + 40:]
    result = compare.compare(received, bits, block)
    assert (result.errors, result.bits_checked, result.offset) == (0, 87, block[0] + 40)


@pytest.mark.parametrize("kind", ["dropped", "repeated"])
@pytest.mark.parametrize("where", [30, 70, 110])
def test_slipped_bit(sent, kind, where):
    bits, block = sent
    index = block[0] + where
    # a slip inside a run is invisible, so put it at a transition
    while bits[index] == bits[index - 1]:
        index += 1
    received = bits[:index] + bits[index + 1:] if kind == "dropped" else bits[:index] + [bits[index]] + bits[index:]
    result = compare.compare(received, bits, block)
    assert result.errors > 0
    assert result.slip is not None and abs(result.slip - index) <= 8
    assert result.errors_with_slip <= 1


def test_errors_with_slip_and_flip_both_seen(sent):
    bits, block = sent
    index = block[0] + 64
    while bits[index] == bits[index - 1]:
        index += 1
    received = _flip(bits[:index] + bits[index + 1:], [block[0] + 10])
    result = compare.compare(received, bits, block)
    assert result.errors > 1
    assert result.errors_with_slip >= 1


@pytest.mark.parametrize("bad", [[], "", None, [0, 1, 2, 1], "0101x", [0, 1, 0.5], ["1", "0"]])
def test_empty_or_garbled_input_raises(sent, bad):
    bits, block = sent
    with pytest.raises(compare.CompareError):
        compare.compare(bad, bits, block)


def test_random_stream_raises(sent):
    bits, block = sent
    generator = np.random.default_rng(1)
    with pytest.raises(compare.CompareError):
        compare.compare(list(generator.integers(0, 2, 200)), bits, block)


def test_inverted_stream_raises(sent):
    bits, block = sent
    with pytest.raises(compare.CompareError):
        compare.compare([1 - bit for bit in bits], bits, block)


def test_too_short_raises(sent):
    bits, block = sent
    with pytest.raises(compare.CompareError):
        compare.compare(bits[block[0]:block[0] + 20], bits, block)


def test_string_input(sent):
    bits, block = sent
    text = "".join(str(bit) for bit in _flip(bits, [block[0] + 1]))
    assert compare.compare(text, bits, block).errors == 1


def test_command_line(tmp_path, sent, capsys):
    transmission = tx.transmitter()
    transmission.save(tmp_path / "sent.json")
    (tmp_path / "good.txt").write_text("".join(str(b) for b in _flip(transmission.bits, [30, 40])))
    assert compare.main([str(tmp_path / "sent.json"), str(tmp_path / "good.txt")]) == 0
    assert "prbs_errors = 2" in capsys.readouterr().out
    (tmp_path / "empty.txt").write_text("")
    assert compare.main([str(tmp_path / "sent.json"), str(tmp_path / "empty.txt")]) == 1
    assert compare.main([str(tmp_path / "sent.json"), str(tmp_path / "missing.txt")]) == 1


# TRANSMITTER
def test_prbs7_recurrence_and_period():
    bits = tx.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))
    states = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(states) == 127


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        tx.prbs7(10, seed=0)


def test_period_sign():
    assert tx.period(1000) == pytest.approx(1e-9 / 1.001)
    assert tx.period(-1000) > 1e-9 > tx.period(1000)


def test_edge_is_50ps_and_centred():
    times, values = tx.levels([0, 1, 0], 2e-9, 1e-9, 50e-12)
    rise = (times > 2.5e-9) & (times < 3.5e-9)
    t, v = times[rise], values[rise]
    t20, t50, t80 = np.interp([-0.6, 0.0, 0.6], v, t)
    assert t80 - t20 == pytest.approx(50e-12, abs=3e-12)
    assert t50 == pytest.approx(3e-9, abs=1e-12)
    assert values[0] == 0.0


def test_transmitter_through_ngspice(tmp_path):
    from rx import spice
    transmission = tx.transmitter(ppm=1000, outp="loadp", outn="loadn", pads=None)
    samples = [start + transmission.period / 2 for start in transmission.starts]
    deck = "\n".join([
        "transmitter",
        transmission.text,
        "Rloadp loadp 0 50",
        "Rloadn loadn 0 50",
        ".control",
        "set wr_singlescale",
        f"tran 5p {samples[-1] + 1e-9:g} 0 5p",
        "let out = v(loadp)-v(loadn)",
        "wrdata out.txt out",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, tmp_path, "tx", timeout=300)
    time, (out,) = spice.read_table(tmp_path / "out.txt", 1)
    assert abs(out[0]) < 1e-3
    levels = np.interp(samples, time, out)
    # 0.8 V of EMF into a matched load gives 0.4 Vppd
    assert np.allclose(np.abs(levels), 0.2, atol=0.005)
    assert [int(level > 0) for level in levels] == transmission.bits
    assert transmission.bits[transmission.block[0]:transmission.block[1]] == tx.prbs7()


def test_transmission_unpacks_for_the_lane():
    text, sent, prbs_start, prbs_stop = tx.transmitter(start=6e-9, ui=1e-9 / 1.001, tail_bits=24)
    assert "Xchannel txp txn padp padn channel" in text
    assert prbs_start == pytest.approx(6e-9 + len(tx.PREAMBLE) * 1e-9 / 1.001)
    assert prbs_stop - prbs_start == pytest.approx(127e-9 / 1.001)
    assert sent.bits[-24:] == [1, 0] * 12
    assert compare.compare(sent.bits, sent).errors == 0


def test_plain_list_needs_block(sent):
    bits, _ = sent
    with pytest.raises(compare.CompareError):
        compare.compare(bits, bits)
