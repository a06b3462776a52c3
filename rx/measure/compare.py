import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rx.model import tx

MIN_OVERLAP = 64
# A stream that no alignment (even with one slip) matches to better than 80% is not our PRBS7.
GARBLED_FRACTION = 0.2
SLIP_REACH = 2


class CompareError(ValueError):
    pass


@dataclass
class Result:
    errors: int  # mismatches at the single best alignment
    bits_checked: int  # recovered bits that overlap the sent PRBS7 block
    offset: int  # recovered[i] is compared with sent[i + offset]
    first_error: object  # recovered index of the first mismatch, or None
    slip: object  # recovered index where a slip best explains the errors, or None
    errors_with_slip: int  # mismatches left when that slip is allowed


def bits_from(values):
    """Validate a bit list (0/1 integers, booleans or a '01' string) into an int array."""
    if values is None:
        raise CompareError("no recovered bits")
    if isinstance(values, str):
        text = "".join(values.split())
        if text and set(text) - {"0", "1"}:
            raise CompareError(f"garbled bit string: unexpected {sorted(set(text) - {'0', '1'})}")
        values = [int(char) for char in text]
    values = list(values)
    if not values:
        raise CompareError("no recovered bits")
    for index, value in enumerate(values):
        if isinstance(value, (bool, np.bool_)):
            continue
        if not isinstance(value, (int, np.integer)) or value not in (0, 1):
            raise CompareError(f"garbled bit {value!r} at index {index}")
    return np.array(values, dtype=np.int8)


def _overlap(offset, length, block):
    """Recovered index range whose sent partner lies in the PRBS7 block."""
    first, end = block
    return max(0, first - offset), min(length, end - offset)


def compare(recovered, sent, block=None, min_overlap=MIN_OVERLAP):
    """Align recovered bits with the sent list and count errors over the PRBS7 block only.

    sent is a bit list with block (first index, end index), or an rx.model.tx Transmission.
    """
    if block is None:
        if not hasattr(sent, "block"):
            raise CompareError("a plain sent bit list needs its PRBS7 block")
        sent, block = sent.bits, sent.block
    received = bits_from(recovered)
    sent = bits_from(sent)
    first, end = block
    if not 0 <= first < end <= len(sent):
        raise CompareError(f"block {block} outside the {len(sent)} sent bits")
    need = min(min_overlap, end - first)

    best = None
    for offset in range(first - len(received) + 1, end):
        low, high = _overlap(offset, len(received), block)
        if high - low < need:
            continue
        mismatches = int(np.count_nonzero(received[low:high] != sent[low + offset:high + offset]))
        score = (high - low) - 2 * mismatches
        key = (score, high - low, -abs(offset))
        if best is None or key > best[0]:
            best = (key, offset, low, high, mismatches)
    if best is None:
        raise CompareError(f"{len(received)} recovered bits overlap the PRBS7 block by fewer than {need} bits")
    _, offset, low, high, errors = best

    wrong = np.flatnonzero(received[low:high] != sent[low + offset:high + offset])
    first_error = int(low + wrong[0]) if len(wrong) else None
    slip, errors_with_slip = _one_slip(received, sent, block, offset, errors)
    checked = high - low
    if errors_with_slip > GARBLED_FRACTION * checked:
        raise CompareError(f"recovered bits match no alignment: {errors} errors in {checked} "
                           f"({errors_with_slip} allowing one slip)")
    return Result(errors, checked, offset, first_error, slip, errors_with_slip)


def _mismatch_map(received, sent, block, offset):
    """1 where recovered[i] differs from its sent partner in the block, 0 elsewhere or outside."""
    low, high = _overlap(offset, len(received), block)
    result = np.zeros(len(received), dtype=int)
    inside = np.zeros(len(received), dtype=bool)
    if high > low:
        result[low:high] = received[low:high] != sent[low + offset:high + offset]
        inside[low:high] = True
    return result, inside


def _one_slip(received, sent, block, offset, errors):
    """Best split into two alignments a few bits apart; a slip must save half the errors."""
    if errors == 0:
        return None, 0
    best = (errors, None)
    for before in range(offset - SLIP_REACH, offset + SLIP_REACH + 1):
        wrong_before, _ = _mismatch_map(received, sent, block, before)
        for after in range(offset - SLIP_REACH, offset + SLIP_REACH + 1):
            if after == before:
                continue
            wrong_after, _ = _mismatch_map(received, sent, block, after)
            head = np.concatenate([[0], np.cumsum(wrong_before)])
            tail = np.concatenate([np.cumsum(wrong_after[::-1])[::-1], [0]])
            total = head + tail
            split = int(np.argmin(total))
            if total[split] < best[0]:
                best = (int(total[split]), split)
    if best[1] is None or best[0] > errors / 2:
        return None, errors
    return best[1], best[0]


def read_recovered(path):
    path = Path(path)
    if not path.exists():
        raise CompareError(f"{path}: recovered bit file missing")
    return bits_from(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rx.measure.compare")
    parser.add_argument("sent", help="JSON written by rx.model.tx Transmission.save")
    parser.add_argument("recovered", help="text file of 0 and 1")
    args = parser.parse_args(argv)
    try:
        sent = tx.load(args.sent)
        result = compare(read_recovered(args.recovered), sent)
    except (CompareError, OSError, ValueError, KeyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"prbs_errors = {result.errors}")
    print(f"prbs_bits = {result.bits_checked}")
    if result.slip is not None:
        print(f"slip at recovered bit {result.slip}, {result.errors_with_slip} errors besides it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
