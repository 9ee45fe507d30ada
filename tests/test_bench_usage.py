"""CPU time and peak memory of the deck benches' ngspice runs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_usage  # noqa: E402
import run_usage  # noqa: E402


def fake_process(proc, pid, name, parent, utime, stime, peak_kb=None):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "comm").write_text(name + "\n")
    (folder / "stat").write_text(f"{pid} ({name} x) S {parent} {pid} {pid} 0 -1 4194304 1 0 0 0 "
                                 f"{utime} {stime} 0 0 20 0 1 0 100 1000 10\n")
    status = f"Name:\t{name}\nPPid:\t{parent}\n"
    if peak_kb is not None:
        status += f"VmHWM:\t{peak_kb} kB\n"
    (folder / "status").write_text(status)


def test_usage_of_the_calling_ngspice(tmp_path):
    fake_process(tmp_path, 40, "ngspice", 30, 1234, 66, 614400)
    fake_process(tmp_path, 41, "sh", 40, 0, 0, 900)
    fake_process(tmp_path, 42, "python3", 41, 3, 1, 9000)
    pid = ngspice_usage.simulator(42, tmp_path)
    assert pid == 40
    cpu, peak = ngspice_usage.usage(pid, tmp_path, ticks=100)
    assert cpu == pytest.approx(13.0)
    assert peak == pytest.approx(600.0)


def test_no_ngspice_or_no_peak_fails(tmp_path):
    fake_process(tmp_path, 41, "sh", 1, 0, 0, 900)
    fake_process(tmp_path, 42, "python3", 41, 3, 1, 9000)
    with pytest.raises(RuntimeError):
        ngspice_usage.simulator(42, tmp_path)
    fake_process(tmp_path, 50, "ngspice", 1, 10, 10)
    with pytest.raises(RuntimeError):
        ngspice_usage.usage(50, tmp_path, ticks=100)


def test_run_log_figures():
    assert run_usage.read_usage("x = 1\ncpu_s = 3.1\npeak_mb = 300\n") == {"cpu_s": 3.1, "peak_mb": 300.0}
    for text in ("x = 1\n", "cpu_s = 3.1\n", "peak_mb = 300\n", "cpu_s = 0.0\npeak_mb = 300\n",
                 "cpu_s = 3.1\npeak_mb = nan\n", "cpu_s = 3.1\ncpu_s = 3.2\npeak_mb = 300\n",
                 "cpu_s = 3.1\npeak_mb = 300\nngspice_usage: failed: no ngspice among the calling processes\n"):
        with pytest.raises(ValueError):
            run_usage.read_usage(text)


def test_every_deck_bench_reports_its_usage():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "iwashi.toml").read_text())
    decks = [bench for bench in config["bench"] if "deck" in bench]
    assert decks
    for bench in decks:
        text = (ROOT / bench["deck"]).read_text()
        control = text[text.index(".control"):text.index(".endc")]
        assert "shell python3 $ROOT/benches/ngspice_usage.py" in control.splitlines()[-1], bench["name"]
        assert bench.get("post", "").endswith("python3 benches/run_usage.py"), bench["name"]
