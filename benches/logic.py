"""Logic bench: pll_ctrl closed around the model, and its reset test in plain Icarus."""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from armoredring import relock  # noqa: E402
from armoredring.params import load  # noqa: E402

DEFAULT_PARAMS = ROOT / "tests" / "cases" / "params_tt_025C_1v80.json"
CASES_MODULE = "logic_cases"
PENDING = ROOT / "signoff" / "pending"
MISS_PREFIX = "logic_miss_"


class BenchError(RuntimeError):
    pass


def reset_unknowns(workdir):
    image = workdir / "reset.vvp"
    sources = [ROOT / "tests" / "logic" / "reset_tb.sv"] + [ROOT / "rtl" / f"{m}.sv" for m in relock.RTL]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"the reset test does not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        raise BenchError(f"the reset test printed no single count:\n{run.stdout}{run.stderr}")
    return int(found[0])


def bench_failures(workdir, params):
    results = workdir / "cases.json"
    results.unlink(missing_ok=True)
    runner = relock.build(workdir)
    tests, _ = relock.run(runner, workdir, CASES_MODULE, {
        "ARMOREDRING_PARAMS": str(params),
        "LOGIC_RESULTS": str(results),
    }, paths=[ROOT / "tests" / "logic"])
    cases = json.loads(results.read_text()) if results.exists() else {}
    if len(cases) != tests:
        raise BenchError(f"{tests} cases ran but {len(cases)} recorded their checks")
    return cases


def listed_misses(path=PENDING):
    """Cases that signoff/pending lists as misses, each under a key logic_miss_<case>."""
    misses = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(MISS_PREFIX):
            misses.add(words[0][len(MISS_PREFIX):])
    return misses


def tally(cases, misses):
    """Failed checks outside the listed misses, and what to say of each listed case.

    A listed case that passes counts as one failure, so that its row is taken off the list.
    """
    unknown = sorted(misses - set(cases))
    if unknown:
        raise BenchError(f"signoff/pending lists misses of cases that do not exist: {', '.join(unknown)}")
    failures, notes = 0, []
    for name, case in cases.items():
        if name not in misses:
            failures += case["failures"]
        elif case["failures"]:
            notes.append(f"listed miss {name}: {case['failures']} of {case['checks']} checks failed "
                         f"(signoff/pending, {MISS_PREFIX}{name})")
        else:
            failures += 1
            notes.append(f"{name} passes but signoff/pending still lists it as a miss")
    return failures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?",
                        default=os.environ.get("ARMOREDRING_PARAMS", str(DEFAULT_PARAMS)))
    args = parser.parse_args(argv)
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    try:
        load(params)
        misses = listed_misses()
        unknowns = reset_unknowns(workdir)
        cases = bench_failures(workdir, params)
        failures, notes = tally(cases, misses)
    except (BenchError, relock.RelockError, RuntimeError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    width = max(len(name) for name in cases)
    for name, case in cases.items():
        line = f"{name:{width}}  {case['failures']} of {case['checks']} checks failed"
        if case.get("figures"):
            line += ", " + ", ".join(f"{k} {v}" for k, v in case["figures"].items())
        if "error" in case:
            line += f" ({case['error']})"
        print(line, file=sys.stderr)
        for note in case["notes"]:
            print(f"{'':{width}}    {note}", file=sys.stderr)
    for note in notes:
        print(f"# {note}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
