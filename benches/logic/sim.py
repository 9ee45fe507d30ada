"""Build and run the two-die logic simulation."""

import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
TOP = "tb_logic"
BLOCK = 4
# Verilator runs the two dies about four times faster than Icarus, which stays selectable
# (IWASHI_LOGIC_SIM=icarus); the reset bench keeps Icarus for its unknown values. Verilator's lint warnings
# on the RTL are widths of counters and indices; the bench's clock plan uses delays known only at run time.
SIMULATOR = os.environ.get("IWASHI_LOGIC_SIM", "verilator")
BUILD_ARGS = {"icarus": ["-g2012"], "verilator": ["--timing", "-Wno-fatal", "-Wno-lint", "-Wno-ZERODLY"]}
if SIMULATOR not in BUILD_ARGS:
    raise SystemExit(f"IWASHI_LOGIC_SIM must be one of {sorted(BUILD_ARGS)}, got {SIMULATOR!r}")


def trim_step_ns(params):
    """Phase step of the lane word clock for one delay code."""
    span_ui = params.phase_ui(15) - params.phase_ui(0)
    return span_ui * params.ui_ps / 15 / 1000


def normal_config(case_path, params, seed, lanes=8, offsets_mv=None):
    """A normal start: offsets drawn at the seed, lane word clocks at random phases, divider starts at 0."""
    from model.emulate import draw_offsets

    rng = np.random.default_rng(seed)
    offsets = draw_offsets(params, seed, lanes) if offsets_mv is None else offsets_mv
    return {
        "params": str(case_path),
        "lanes": lanes,
        "seed": seed,
        "offsets_mv": [[float(x) for x in lane] for lane in offsets],
        "emulator_seeds": [1000 * seed + lane for lane in range(lanes)],
        "rotations": [0] * lanes,
        "skews_ps": [0.0] * lanes,
        "lane_phases_ns": [round(float(x), 3) for x in 0.5 + 3.0 * rng.random(lanes)],
        "trim_step_ns": trim_step_ns(params),
        "dll_lock_us": 1.0,
        "deskew_lock_us": 1.5,
        "transmit_start_us": 0.5,
        "train_limit_us": 300,
        "user_us": 4,
    }


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise FileNotFoundError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    package = [path for path in rtl if path.name.endswith("_pkg.sv")]
    return package + [path for path in rtl if path not in package] + [BENCH / "tb_logic.sv"]


def build(build_dir, extra_sources=(), lanes=8):
    """Compile the RTL and the two-die wrapper; raise on any error."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    files = list(extra_sources) or sources()

    # connect the decode select where the logic drives it apart from cal
    defines = {}
    top = next((path for path in files if Path(path).name == "iwashi_logic.sv"), None)
    if top and re.search(r"output\s+logic\s*\[LANES-1:0\]\s*sel\s*,", Path(top).read_text()):
        defines["IWASHI_SEL"] = 1
    runner = get_runner(SIMULATOR)
    runner.build(
        sources=files,
        hdl_toplevel=TOP,
        build_dir=build_dir,
        defines=defines,
        parameters={"LANES": lanes, "BLOCK": BLOCK},
        build_args=BUILD_ARGS[SIMULATOR],
        timescale=("1ns", "1fs"),
        always=True,
        log_file=build_dir / "build.log",
    )
    return build_dir


def run(config, run_dir, build_dir):
    """Run one case from its configuration and return the result that the test module wrote."""
    from cocotb_tools.runner import get_runner

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    config_path = run_dir / "case.json"
    result_path = run_dir / "result.json"
    if result_path.exists():
        result_path.unlink()
    config = dict(config, result=str(result_path), block=BLOCK)
    config_path.write_text(json.dumps(config, indent=1) + "\n")

    plusargs = [f"+far_period={config.get('far_period_ns', 8.0)}", f"+near_ppm={config.get('near_ppm', 0.0)}",
                f"+trim_step={config['trim_step_ns']}"]
    plusargs += [f"+phase{l}={phase}" for l, phase in enumerate(config["lane_phases_ns"])]

    runner = get_runner(SIMULATOR)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner.test(
        test_module="benches.logic.run_case",
        hdl_toplevel=TOP,
        hdl_toplevel_lang="verilog",
        build_dir=build_dir,
        test_dir=run_dir,
        plusargs=plusargs,
        extra_env={"IWASHI_LOGIC_CASE": str(config_path), "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)},
        seed=config["seed"],
        log_file=run_dir / "sim.log",
        results_xml=str(run_dir / "results.xml"),
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not result_path.exists():
        raise RuntimeError(f"the simulation wrote no result; see {run_dir / 'sim.log'}")
    result = json.loads(result_path.read_text())
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    # ru_maxrss is in kB on Linux, the largest of this process's children so far
    result["peak_mb"] = after.ru_maxrss / 1024
    return result
