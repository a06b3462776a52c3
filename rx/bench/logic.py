import argparse
import json
import os
import re
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from rx.spice import ROOT

BENCH_DIR = ROOT / "bench" / "logic"
RTL_DIR = ROOT / "rtl"
# Modules that do not name their toplevel in a TOPLEVEL line
KNOWN_TOPLEVELS = {"test_window": "rx_digital_path"}
TOPLEVEL_LINE = re.compile(r'^TOPLEVEL\s*=\s*"(\w+)"', re.M)
# A module that names figures in a FIGURES line writes them to FIGURES_FILE in its run folder
FIGURES_LINE = re.compile(r'^FIGURES\s*=\s*\(([^)]*)\)', re.M)
FIGURES_FILE = "figures.json"


def toplevel_of(module_path):
    match = TOPLEVEL_LINE.search(module_path.read_text())
    if match:
        return match.group(1)
    return KNOWN_TOPLEVELS.get(module_path.stem)


def figures_of(module_path):
    """Names of the figures that a module declares, in order."""
    match = FIGURES_LINE.search(module_path.read_text())
    if not match:
        return ()
    return tuple(re.findall(r'"(\w+)"', match.group(1)))


def read_figures(path, names):
    """The declared figures from a module's figures file. A missing file, a missing or
    non-numeric figure raises ValueError."""
    try:
        values = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"no readable figures ({error})") from None
    figures = {}
    for name in names:
        value = values.get(name) if isinstance(values, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise ValueError(f"figure {name} is {value!r}")
        figures[name] = float(value)
    return figures


def read_results(path):
    """(tests, names of failed tests) from a cocotb results file."""
    root = ElementTree.parse(path).getroot()
    tests, failed = 0, []
    for case in root.iter("testcase"):
        tests += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name", "?"))
    return tests, failed


def dumping_icarus():
    """cocotb's Icarus runner with value-change dumps let through. cocotb ends vvp's command
    with -none when it is not asked for waves, which would stop a bench's own $dumpvars, and
    with -fst when it is, a format OpenSTA does not read."""
    from cocotb_tools.runner import Icarus

    class DumpingIcarus(Icarus):
        def _test_command(self):
            commands = super()._test_command()
            if not any("-none" in command for command in commands):
                raise RuntimeError("cocotb's vvp command has no -none to replace with -vcd")
            return [["-vcd" if word == "-none" else word for word in command] for command in commands]

    return DumpingIcarus()


def run_module(module_path, folder, dumps=False):
    """Build and run one cocotb module. Returns (tests, failed names); a module that cannot
    build or run, or runs no test, counts as one failed test. With dumps, the bench's
    $dumpvars writes its VCD in folder."""
    from cocotb_tools.runner import get_runner

    name = module_path.stem
    toplevel = toplevel_of(module_path)
    if toplevel is None:
        return 1, [f"{name} (no toplevel)"]
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    (folder / FIGURES_FILE).unlink(missing_ok=True)
    sources = sorted(RTL_DIR.glob("*.sv")) + sorted(BENCH_DIR.glob("*.sv"))
    try:
        runner = dumping_icarus() if dumps else get_runner("icarus")
    except RuntimeError as error:
        print(f"{name}: {error}")
        return 1, [f"{name} (runner)"]
    try:
        runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=folder, always=True,
                     timescale=("1fs", "1fs"), log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        print(f"{name}: build failed ({error}), see {folder / 'build.log'}")
        return 1, [f"{name} (build)"]
    try:
        runner.test(test_module=name, hdl_toplevel=toplevel, build_dir=folder, test_dir=folder,
                    results_xml=str(results), log_file=folder / "test.log")
    except (SystemExit, Exception) as error:
        print(f"{name}: run failed ({error}), see {folder / 'test.log'}")
    try:
        tests, failed = read_results(results)
    except (OSError, ElementTree.ParseError) as error:
        print(f"{name}: no readable results ({error}), see {folder / 'test.log'}")
        return 1, [f"{name} (run)"]
    if tests == 0:
        return 1, [f"{name} (no tests)"]
    return tests, [f"{name}.{test}" for test in failed]


def main():
    parser = argparse.ArgumentParser(description="Run every cocotb module of the logic bench.")
    parser.add_argument("modules", nargs="*", help="module names (default: every test_*.py)")
    args = parser.parse_args()

    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    paths = sorted(BENCH_DIR.glob("test_*.py"))
    unknown = sorted(set(args.modules) - {p.stem for p in paths})
    if unknown:
        print(f"no such cocotb module in {BENCH_DIR}: {', '.join(unknown)}")
        return 1
    if args.modules:
        paths = [p for p in paths if p.stem in args.modules]
    if not paths:
        print(f"no cocotb modules in {BENCH_DIR}")
        return 1
    for entry in (str(ROOT), str(BENCH_DIR)):
        if entry not in sys.path:
            sys.path.insert(0, entry)

    total, failures, figures = 0, [], {}
    for path in paths:
        started = time.time()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        tests, failed = run_module(path, base / path.stem)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"{path.stem}: {tests} tests, {len(failed)} failed, {cpu:.1f} CPU s, {time.time() - started:.1f} s")
        names = figures_of(path)
        if names:
            try:
                figures.update(read_figures(base / path.stem / FIGURES_FILE, names))
            except ValueError as error:
                print(f"{path.stem}: {error}")
                failed = failed + [f"{path.stem} (figures)"]
        total += tests
        failures += failed

    for name in failures:
        print(f"FAILED {name}")
    print(f"failures = {len(failures)}")
    print(f"tests = {total}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if total else 1


if __name__ == "__main__":
    sys.exit(main())
