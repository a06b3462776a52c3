from pathlib import Path
from xml.etree.ElementTree import ParseError

import pytest

from rx.bench import logic

CASES = Path(__file__).parent / "cases"


def test_results_count_failures_and_errors():
    tests, failed = logic.read_results(CASES / "logic_results.xml")
    assert tests == 4
    assert failed == ["acquisition_ss", "prbs7_through_lane"]


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite><testcase name='a'>")
    with pytest.raises(ParseError):
        logic.read_results(path)
    with pytest.raises(OSError):
        logic.read_results(tmp_path / "missing.xml")


def test_toplevel_from_the_module(tmp_path):
    module = tmp_path / "test_thing.py"
    module.write_text('import cocotb\nTOPLEVEL = "fll_bench"\n')
    assert logic.toplevel_of(module) == "fll_bench"
    known = tmp_path / "test_window.py"
    known.write_text("import cocotb\n")
    assert logic.toplevel_of(known) == "rx_digital_path"
    unknown = tmp_path / "test_other.py"
    unknown.write_text("import cocotb\n")
    assert logic.toplevel_of(unknown) is None


def test_module_without_toplevel_counts_as_failed(tmp_path):
    module = tmp_path / "test_other.py"
    module.write_text("import cocotb\n")
    assert logic.run_module(module, tmp_path / "run") == (1, ["test_other (no toplevel)"])
