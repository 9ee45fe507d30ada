"""Reset bench on a planted unknown output and on a missing source file."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

def copy_project(tmp_path):
    for folder in ("rtl", "benches"):
        (tmp_path / folder).mkdir()
    for source in (ROOT / "rtl").glob("*.sv"):
        shutil.copy(source, tmp_path / "rtl")
    for name in ("reset.sh", "reset_tb.sv"):
        shutil.copy(ROOT / "benches" / name, tmp_path / "benches")
    return tmp_path


def run_bench(root):
    return subprocess.run(["bash", "benches/reset.sh"], cwd=root, capture_output=True, text=True, timeout=300)


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def test_clean_logic_passes(tmp_path):
    result = run_bench(copy_project(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0
    assert figure(result.stdout, "outputs_checked") == 801


def plant(root, name):
    subprocess.run(["patch", "-p1", "-i", str(CASES / name)], cwd=root, check=True, capture_output=True)


def test_unreset_transmit_word_is_counted(tmp_path):
    root = copy_project(tmp_path)
    plant(root, "reset_tx_word_unknown.patch")
    result = run_bench(root)

    # The bench reports the unknown bits and leaves their judgement to the sign-off row
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "unknown_outputs") == 8 * 16
    assert figure(result.stdout, "outputs_checked") == 801


def test_outputs_never_looked_at_are_not_counted(tmp_path):
    root = copy_project(tmp_path)
    plant(root, "reset_no_checks.patch")
    result = run_bench(root)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "outputs_checked") == 0
    assert figure(result.stdout, "unknown_outputs") == 0


def test_missing_source_fails(tmp_path):
    root = copy_project(tmp_path)
    (root / "rtl" / "iwashi_tx.sv").unlink()
    result = run_bench(root)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_simulation_without_figures_fails(tmp_path):
    root = copy_project(tmp_path)
    plant(root, "reset_no_figure.patch")
    result = run_bench(root)
    assert result.returncode != 0
    assert "no outputs_checked" in result.stderr
