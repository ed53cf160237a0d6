# shared fixtures for the cleat tests

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cleat import build as builder, compiler, decks, rules as kit_rules, stick, template as dense

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TEMPLATE = ROOT / "tmpl" / "dense.toml"
CELLS = ROOT / "cells"

# the kit's thresholds, for hand-made characterisation grids
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}


def require(path, target):
    """A built file that a test reads; missing, it fails the test and names the make target."""
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing, run {target}")


# test files that write under the repository, or check that nothing does
REPOSITORY_WRITERS = ("test_build.py", "test_library_deck.py", "test_lvs_command.py", "test_qa_deck.py")


def pytest_collection_modifyitems(config, items):
    """Under xdist's loadgroup, each test file stays on one worker, so that its fixtures are made once.

    The files that write under the repository share one worker with test_build.py, which checks
    that a build writes nothing there, so that they never run at the same time.
    """
    if not config.pluginmanager.hasplugin("xdist"):
        return
    for item in items:
        name = item.path.name
        item.add_marker(pytest.mark.xdist_group("repository" if name in REPOSITORY_WRITERS else name))


def cell_paths():
    return sorted(CELLS.glob("*.stick"))


@pytest.fixture(scope="session")
def template():
    return dense.load(TEMPLATE)


@pytest.fixture(scope="session")
def rules():
    return kit_rules.load()


@pytest.fixture
def compile_case(template, rules):
    """Compile a stick from tests/cases by file name."""
    def run(name):
        parsed = stick.parse(CASES / name)
        return compiler.compile_stick(parsed, template, rules)
    return run


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    """The library built from cells/ into a folder of its own: lib.gds, gds/ and lef/."""
    out = tmp_path_factory.mktemp("library")
    builder.build(CELLS, TEMPLATE, out / "lib.gds")
    return out


def deck_direct(deck, gds, arguments, folder):
    """A deck run as its driver would, but with -rd values of our choosing: (exit, report written, log)."""
    report = folder / f"{Path(deck).stem}.lyrdb"
    done = subprocess.run(decks.command(gds, report, arguments, deck=deck), capture_output=True, text=True)
    return done.returncode, report.exists(), done.stdout + done.stderr


def attempt(task):
    """A task (function, arguments...) run, its error kept so that each test can say what went wrong."""
    try:
        return task[0](*task[1:])
    except Exception as error:
        return error


def run_all(tasks):
    """Every task of a name -> task dict, at once on the cores this process may use."""
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        return dict(zip(tasks, pool.map(attempt, tasks.values())))
