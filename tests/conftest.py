import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def make_variable(name):
    """A variable's value as the Makefile sets it, so that its defaults stand in one place."""
    result = subprocess.run(
        ["make", "-s", "--no-print-directory", "-C", str(ROOT), f"print-{name}"],
        capture_output=True, text=True, timeout=60,
    )
    value = result.stdout.strip()
    if result.returncode != 0 or not value:
        pytest.fail(f"make gave no value for {name}: {result.stderr.strip()}")
    return value


@pytest.fixture(scope="session")
def klayout_python():
    python = os.environ.get("PYTHON_EXE") or make_variable("PYTHON_EXE")
    found = subprocess.run([python, "-c", "import klayout.db"], capture_output=True)
    if found.returncode != 0:
        pytest.fail(f"{python} has no klayout module, so the layout tests cannot run")
    if not (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2").is_dir():
        pytest.fail("no ihp-sg13g2 kit under PDK_ROOT")
    return python


@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so the simulation tests cannot run")
    return path


@pytest.fixture(scope="session")
def simulate(ngspice, tmp_path_factory):
    """Run a deck from tests/cases with some .param lines replaced, once per session."""
    runs = {}

    def run(deck, **params):
        key = (deck, tuple(sorted(params.items())))
        if key in runs:
            return runs[key]

        text = (CASES / deck).read_text()
        for name, value in params.items():
            text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.MULTILINE)
            assert count == 1, f"{deck} has no .param {name}"

        folder = tmp_path_factory.mktemp(Path(deck).stem)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / deck).write_text(text)
        result = subprocess.run(
            [ngspice, "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120
        )
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
            pytest.fail(f"ngspice failed on {deck} {params}:\n{log}")
        runs[key] = folder
        return folder

    return run


@pytest.fixture(scope="session")
def two_pole_margin():
    """Analytic phase margin and crossover of A0 / ((1 + jf/f1)(1 + jf/f2))."""

    def margin(gain, f1, f2):
        def loop_gain(f):
            return gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))

        low, high = 1.0, 1e10
        for _ in range(200):
            middle = np.sqrt(low * high)
            if abs(loop_gain(middle)) > 1:
                low = middle
            else:
                high = middle
        return 180 + np.degrees(np.angle(loop_gain(low))), low

    return margin


@pytest.fixture
def post():
    """Run python3 -m abidingrail.post in the project's root on a data folder."""

    def run(bench, folder, *options):
        environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
        if folder is None:
            environment.pop("SIGNOFF_DIR", None)
        else:
            environment["SIGNOFF_DIR"] = str(folder)
        result = subprocess.run(
            [sys.executable, "-m", "abidingrail.post", bench, *options],
            cwd=ROOT,
            env=environment,
            capture_output=True,
            text=True,
            timeout=60,
        )
        figures = {}
        for line in result.stdout.splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line)
            assert match, f"stray output line: {line!r}"
            figures[match[1]] = float(match[2])
        return result, figures

    return run
