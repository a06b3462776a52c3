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


# FIGURES
def test_figures_named_by_the_module(tmp_path):
    module = tmp_path / "test_thing.py"
    module.write_text('TOPLEVEL = "lane_bench"\nFIGURES = ("cold_acquisition_us", "warm_wakeup_us")\n')
    assert logic.figures_of(module) == ("cold_acquisition_us", "warm_wakeup_us")
    plain = tmp_path / "test_plain.py"
    plain.write_text('TOPLEVEL = "lane_bench"\n')
    assert logic.figures_of(plain) == ()


def test_figures_read_in_their_order(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"warm_wakeup_us": 43.1, "cold_acquisition_us": 289, "other": 1}')
    figures = logic.read_figures(path, ("cold_acquisition_us", "warm_wakeup_us"))
    assert figures == {"cold_acquisition_us": 289.0, "warm_wakeup_us": 43.1}
    assert list(figures) == ["cold_acquisition_us", "warm_wakeup_us"]


@pytest.mark.parametrize("text", ['{"warm_wakeup_us": 43.1}', '{"cold_acquisition_us": 1, "warm_wakeup_us": null}',
                                  '{"cold_acquisition_us": 1, "warm_wakeup_us": "43"}',
                                  '{"cold_acquisition_us": 1, "warm_wakeup_us": true}',
                                  '{"cold_acquisition_us": 1, "warm_wakeup_us": NaN}', '{"cold_acq', "[1, 2]"])
def test_missing_or_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "figures.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic.read_figures(path, ("cold_acquisition_us", "warm_wakeup_us"))
    with pytest.raises(ValueError):
        logic.read_figures(tmp_path / "missing.json", ("warm_wakeup_us",))
