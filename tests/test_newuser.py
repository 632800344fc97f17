"""A fresh clone's make targets and the ring's layout script, as a new user meets them."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "layout" / "ring.py"
GDS = "build/layout/ring.gds"

# the targets that run a bench with the ring in it, and those that never simulate it
RING_TARGETS = ["bench BENCH=ring", "loop", "loop-slow", "ring", "ring-settle", "model", "aggressor", "signoff"]
NO_RING = {"logic", "flow"}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed on this machine"
    return path


def clone_head(folder):
    """The committed HEAD, cloned with nothing built."""
    run = subprocess.run([tool("git"), "clone", "--quiet", str(ROOT), str(folder)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert not (folder / GDS).exists()
    return folder


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    return clone_head(tmp_path_factory.mktemp("clone") / "armoredring")


def dry_run(clone, target):
    # under `make test` the parent make's flags would reach this one and print its directory
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    run = subprocess.run([tool("make"), "-n", "--no-print-directory", *target.split()], cwd=clone,
                         capture_output=True, text=True, env=env)
    assert run.returncode == 0, f"make -n {target}: {run.stderr}"
    return run.stdout.splitlines()


def first(lines, pattern):
    return next((index for index, line in enumerate(lines) if re.search(pattern, line)), None)


def draws_before_signoff(lines):
    drawn, signoff = first(lines, r"layout/ring\.py\b"), first(lines, r"\bsignoff (sim|run)\b")
    return signoff is not None and drawn is not None and drawn < signoff


# make targets

def test_deps_loop_draws_the_ring_before_the_bench(clone):
    lines = dry_run(clone, "deps loop")
    assert first(lines, r"pip install") == 0, lines
    assert draws_before_signoff(lines), lines


@pytest.mark.parametrize("target", RING_TARGETS)
def test_bench_target_draws_the_ring_first(clone, target):
    lines = dry_run(clone, target)
    assert draws_before_signoff(lines), lines


def test_every_phony_target_that_signs_off_draws_the_ring(clone):
    phony = re.search(r"^\.PHONY:(.*)$", (clone / "Makefile").read_text(), re.MULTILINE)
    assert phony, "the Makefile has no .PHONY line"
    missing = []
    for target in phony.group(1).split():
        lines = dry_run(clone, target)
        if target not in NO_RING and first(lines, r"\bsignoff (sim|run)\b") is not None:
            if not draws_before_signoff(lines):
                missing.append(target)
    assert not missing, f"these targets run signoff without drawing the ring: {missing}"


def test_layout_file_follows_its_script(tmp_path):
    # its own clone, as the dry runs above need the file missing
    clone = clone_head(tmp_path / "armoredring")
    make = tool("make")
    built = subprocess.run([make, GDS], cwd=clone, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    assert subprocess.run([make, "-q", GDS], cwd=clone).returncode == 0

    script = clone / "layout" / "ring.py"
    later = (clone / GDS).stat().st_mtime + 10
    os.utime(script, (later, later))
    assert subprocess.run([make, "-q", GDS], cwd=clone).returncode == 1


# layout script arguments

def draw(*arguments, cwd):
    return subprocess.run([sys.executable, str(RING), *arguments], cwd=cwd, capture_output=True, text=True)


def test_draws_into_a_given_path_as_by_default(tmp_path):
    given = tmp_path / "new" / "folder" / "ring.gds"
    run = draw(str(given), cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert draw(cwd=tmp_path).returncode == 0
    default = tmp_path / GDS
    assert given.read_bytes() == default.read_bytes()
    assert given.read_bytes()[:4] == b"\x00\x06\x00\x02"


def test_help_writes_nothing(tmp_path):
    run = draw("--help", cwd=tmp_path)
    assert run.returncode == 0
    assert run.stdout.startswith("usage:")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments", [["-o", "out.gds"], ["one.gds", "two.gds"]])
def test_unknown_or_extra_arguments_are_refused(tmp_path, arguments):
    run = draw(*arguments, cwd=tmp_path)
    assert run.returncode == 2
    assert "unrecognized arguments" in run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", ["file/ring.gds", "file/below/ring.gds", "folder"])
def test_unwritable_output_names_the_path(tmp_path, name):
    (tmp_path / "file").write_text("")
    (tmp_path / "folder").mkdir()
    run = draw(name, cwd=tmp_path)
    assert run.returncode == 1
    assert f"cannot write {name}" in run.stderr
    assert "Traceback" not in run.stderr
