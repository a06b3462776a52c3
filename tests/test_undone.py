import pytest

from rx.bench import undone


def test_fails_lines_are_read():
    text = "Deliberate test bug: a slip.\nFails: test_lane.one\nFails: test_prbs.two\n\n--- a/rtl/x.sv\n"
    assert undone.expected_failures(text) == [("test_lane", "one"), ("test_prbs", "two")]


@pytest.mark.parametrize("text", ["Fails: test_lane.one\n", "Deliberate test bug: a slip.\n--- a/rtl/x.sv\n"])
def test_patch_without_header_or_test_is_refused(text):
    with pytest.raises(undone.UndoneError):
        undone.expected_failures(text)


def test_failed_tests_are_read():
    output = "test_lane: 3 tests, 1 failed\nFAILED test_lane.one\nfailures = 1\ntests = 3\n"
    assert undone.failed_tests(output) == {"test_lane.one"}
    assert undone.failed_tests("failures = 0\ntests = 3\n") == set()


@pytest.mark.parametrize("output", ["", "FAILED test_lane.one\n", "FAILED test_lane (build)\nfailures = 1\n"])
def test_missing_count_or_broken_module_fails(output):
    with pytest.raises(undone.UndoneError):
        undone.failed_tests(output)


def test_unknown_patch_name_fails(monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["undone", "no_such_patch"])
    assert undone.main() == 1
    assert "no such patch" in capsys.readouterr().out
