import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rx.spice import ROOT

PATCH_DIR = ROOT / "tests" / "undone"
# What a copy needs to build and run the logic bench
COPIED = ("rtl", "bench", "rx")
FAILS_LINE = re.compile(r"^Fails: (\w+)\.(\w+)\s*$", re.M)
FAILED_LINE = re.compile(r"^FAILED (.+?)\s*$", re.M)


class UndoneError(Exception):
    pass


def expected_failures(text):
    """(module, test) pairs named on the patch's Fails lines."""
    found = FAILS_LINE.findall(text)
    if not text.startswith("Deliberate test bug"):
        raise UndoneError("the patch does not begin by saying it is a deliberate test bug")
    if not found:
        raise UndoneError("the patch names no test on a Fails line")
    return found


def failed_tests(output):
    """Names of the failed tests in the logic bench's output, which must end with its count."""
    if not re.search(r"^failures = \d+\s*$", output, re.M):
        raise UndoneError("the logic bench printed no failure count")
    failed = set(FAILED_LINE.findall(output))
    broken = sorted(name for name in failed if "(" in name)
    if broken:
        raise UndoneError(f"a module did not build or run: {', '.join(broken)}")
    return failed


def run_patch(patch, base):
    """Apply one patch to a copy, run the modules its Fails lines name, and return
    (name, missed): the named tests that passed there."""
    expected = expected_failures(patch.read_text())
    copy = base / patch.stem
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    if applied.returncode != 0:
        raise UndoneError(f"{patch.name} does not apply: {applied.stdout}{applied.stderr}")
    modules = sorted({module for module, _ in expected})
    environment = dict(os.environ, PYTHONPATH=str(copy), SIGNOFF_DIR=str(copy / "build" / "logic"))
    result = subprocess.run([sys.executable, "-m", "rx.bench.logic", *modules], cwd=copy, env=environment,
                            capture_output=True, text=True)
    (copy / "logic.log").write_text(result.stdout + result.stderr)
    failed = failed_tests(result.stdout)
    return patch.stem, [f"{m}.{t}" for m, t in expected if f"{m}.{t}" not in failed]


def main():
    parser = argparse.ArgumentParser(description="Run each test against a copy of the logic with its fix undone.")
    parser.add_argument("patches", nargs="*", help="patch names (default: every patch in tests/undone)")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", default=str(ROOT / "build" / "undone"))
    args = parser.parse_args()

    patches = sorted(PATCH_DIR.glob("*.patch"))
    unknown = sorted(set(args.patches) - {p.stem for p in patches})
    if unknown:
        print(f"no such patch in {PATCH_DIR}: {', '.join(unknown)}")
        return 1
    if args.patches:
        patches = [p for p in patches if p.stem in args.patches]
    if not patches:
        print(f"no patches in {PATCH_DIR}")
        return 1
    base = Path(args.folder).resolve()
    status = 0
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {patch: pool.submit(run_patch, patch, base) for patch in patches}
        for patch, future in futures.items():
            try:
                name, missed = future.result()
            except UndoneError as error:
                print(f"{patch.stem}: cannot run, {error}")
                status = 1
                continue
            if missed:
                print(f"{name}: passed with the fix undone: {', '.join(missed)}")
                status = 1
            else:
                print(f"{name}: its tests fail with the fix undone")
    return status


if __name__ == "__main__":
    sys.exit(main())
