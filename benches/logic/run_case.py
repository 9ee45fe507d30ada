"""One logic bench case under cocotb."""

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import First, RisingEdge, Timer

from benches.logic import system
from benches.logic.dies import Dies, _int
from model.params import load_case

POLL_NS = 500


async def _at(delay_us, action):
    await Timer(round(delay_us * 1000, 3), "ns")
    await action()


async def _set_after(signal, delay_us, value):
    await Timer(round(delay_us * 1000, 3), "ns")
    signal.value = value


def _trace(dies, words, path):
    """Codes that the model applied to every word, lane by lane."""
    names = ("boost", "vt", "delay", "ap", "az", "an", "bp", "bz", "bn", "cal")
    trace = {name: np.zeros((dies.lanes, words), dtype=np.int16) for name in names}
    for start, lane, codes in dies.changes:
        values = (codes.boost, codes.vt, codes.delay, *codes.trims, int(codes.cal))
        for name, value in zip(names, values):
            trace[name][lane, start:] = value
    np.savez_compressed(path, word_ns=np.float64(4.0), **trace)


@cocotb.test()
async def run_case(dut):
    with open(os.environ["IWASHI_LOGIC_CASE"], encoding="utf-8") as handle:
        config = json.load(handle)
    params = load_case(config["params"])
    lanes = config["lanes"]
    dies = Dies(dut, params, lanes, config["offsets_mv"], config["emulator_seeds"], config["rotations"],
                config["skews_ps"], config["block"])
    dies.silent = set(config.get("silent_lanes", []))
    log = dut._log

    # hold both dies in reset with the clock path unlocked
    dut.rst.value = 1
    dut.dll_lock.value = 0
    dut.deskew_lock.value = 0
    dut.deskew_rail.value = 0
    dut.check_enable.value = 0
    cocotb.start_soon(dies.run_lanes())
    await Timer(config.get("reset_ns", 100), "ns")
    dut.rst.value = 0
    release_ns = cocotb.utils.get_sim_time("ns")
    log.info("reset released at %.1f ns", release_ns)

    # bring up the clock path
    cocotb.start_soon(_set_after(dut.dll_lock, config.get("dll_lock_us", 1.0), 1))
    if config.get("deskew_lock_us", 1.5) is not None:
        cocotb.start_soon(_set_after(dut.deskew_lock, config.get("deskew_lock_us", 1.5), 1))
    if config.get("deskew_rail"):
        dut.deskew_rail.value = 1

    # set up the near die once its reset has passed the synchronisers, and start the far transmitter
    await Timer(200, "ns")
    for name, value in config.get("near_registers", {}).items():
        await system.write_register(dies, "near", name, value)
    if config.get("transmit_start_us") is not None:
        cocotb.start_soon(_at(config["transmit_start_us"], lambda: system.start_transmitter(dies)))

    # play the coordinating system until training ends
    limit_ns = release_ns + 1000 * config["train_limit_us"]
    coordinator = cocotb.start_soon(system.coordinate(dies))
    done_ns = None
    polls = 0
    while cocotb.utils.get_sim_time("ns") < limit_ns:
        await First(RisingEdge(dut.train_done), Timer(POLL_NS, "ns"))
        if _int(dut.train_done.value):
            done_ns = cocotb.utils.get_sim_time("ns")
            break
        polls += 1
        if polls % 20 == 0:
            status = dies.status()
            states = " ".join(f"{s['loop']}/{s['state']}" for s in getattr(dies, "last_status", []) if s)
            log.info("training, lane_ok %#04x, lane_flag %#04x, loop/state %s", status["lane_ok"],
                     status["lane_flag"], states)
    coordinator.cancel()
    lane_status = [await system.lane_status(dies, l) for l in range(lanes)]
    windows = [system.window_fields(await dies.read("near", system.lane_register(l, 3))) for l in range(lanes)]
    status = dies.status()
    log.info("training %s at %.1f us, lane_ok %#04x, lane_flag %#04x",
             "done" if done_ns is not None else "not done", (cocotb.utils.get_sim_time("ns") - release_ns) / 1000,
             status["lane_ok"], status["lane_flag"])
    result = {
        "train_done": done_ns is not None,
        "train_us": None if done_ns is None else (done_ns - release_ns) / 1000,
        "lane_ok": [(status["lane_ok"] >> l) & 1 for l in range(lanes)],
        "lane_flag": [(status["lane_flag"] >> l) & 1 for l in range(lanes)],
        "codes": dies.lane_codes(),
        "status": lane_status,
        "windows": windows,
        "loops_seen": [sorted(loops) for loops in getattr(dies, "seen_loops", [set()] * lanes)],
    }

    # send user words and check them word by word
    if done_ns is not None and config.get("user_us", 0) > 0:
        await system.send_user(dies)
        await Timer(config.get("user_settle_us", 2.0) * 1000, "ns")
        dut.check_enable.value = 1
        await Timer(config["user_us"] * 1000, "ns")
        await RisingEdge(dut.rx_clk125)
        user = []
        for l in range(lanes):
            checker = dut.user[l]
            user.append({"checked": _int(checker.checked.value), "errors": _int(checker.errors.value),
                         "dropped": _int(checker.dropped.value), "first": _int(checker.first.value)})
        result["user"] = user
        result["rx_valid"] = [(dies.status()["rx_valid"] >> l) & 1 for l in range(lanes)]
        log.info("user words checked %s, errors %s", [u["checked"] for u in user], [u["errors"] for u in user])

    result["glitches"] = [_int(dut.lane[l].glitches.value) for l in range(lanes)]
    result["sim_us"] = (cocotb.utils.get_sim_time("ns") - release_ns) / 1000
    result["words"] = dies.words
    if config.get("trace"):
        trace_path = os.path.join(os.path.dirname(config["result"]), "trace.npz")
        _trace(dies, dies.words, trace_path)
        result["trace"] = trace_path
    with open(config["result"], "w", encoding="utf-8") as handle:
        json.dump(result, handle, indent=1)
