# ------------------------------------------------------------------------------
# test_model_mutations.py    Mutations that the model tests must catch
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = tomllib.loads((ROOT / "tests" / "cases" / "model_mutations.toml").read_text())["mutation"]
SUITE = ["tests/test_model.py", "tests/test_noise.py"]
COPIED = ["misfit", "tests/test_model.py", "tests/test_noise.py", "tests/cases", "ip/misfit_biquad.spice"]
WORKERS = min(4, os.cpu_count() or 1)


def suite_status(folder, case=None):
    """pytest's exit status for the model and noise tests on a copy of the package, mutated by case."""
    for name in COPIED:
        source, target = ROOT / name, folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target)
    if case is not None:
        path = folder / case["file"]
        text = path.read_text()
        if text.count(case["old"]) != 1:
            return f"the text to mutate occurs {text.count(case['old'])} times in {case['file']}"
        path.write_text(text.replace(case["old"], case["new"]))

    # The copy's folder comes first on sys.path, so its own package is the one tested
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    run = subprocess.run([sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider", *SUITE],
                         cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    return run.returncode


@pytest.fixture(scope="module")
def statuses(tmp_path_factory):
    jobs = [(tmp_path_factory.mktemp("clean"), None)]
    jobs += [(tmp_path_factory.mktemp(f"mutant{index}"), case) for index, case in enumerate(CASES)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: suite_status(*job), jobs))
    return {"clean": results[0], **{index: result for index, result in enumerate(results[1:])}}


def label(case):
    return f"{Path(case['file']).stem}: {case['old']} -> {case['new']}"


def test_unmutated_copy_passes(statuses):
    assert statuses["clean"] == 0


@pytest.mark.parametrize("index", [
    pytest.param(index, id=label(case), marks=[pytest.mark.xfail(reason=case["miss"], strict=False)] if "miss" in case else [])
    for index, case in enumerate(CASES)])
def test_mutation_is_caught(statuses, index):
    # Status 1 is a failed test, and a collection error or a stale case is no catch
    assert statuses[index] == 1
