"""The system that coordinates the two dies through their register blocks."""

from cocotb.triggers import Timer

REGISTERS = {
    "control": 0x01,
    "status": 0x02,
    "tx_pattern": 0x03,
    "vt_start": 0x04,
    "settle": 0x05,
    "timeout_lock": 0x06,
    "timeout_cal": 0x07,
    "timeout_eye": 0x08,
    "timeout_fine": 0x09,
    "timeout_align": 0x0A,
    "train_time": 0x0B,
}
LANE_BASE = 0x20
PATTERN = {"off": 0, "user": 1, "prbs": 2, "align": 3}
LOOP_ALIGN = 6
POLL_US = 1.0


def lane_register(lane, word):
    return LANE_BASE + 4 * lane + word


def status_fields(word):
    """Fields of a lane's status word."""
    return {
        "state": word & 0x1F,
        "trained": (word >> 5) & 1,
        "flagged": (word >> 6) & 1,
        "done": (word >> 7) & 1,
        "loop": (word >> 8) & 7,
        "reason": (word >> 12) & 7,
        "range_flags": (word >> 16) & 0x3F,
        "slip": (word >> 24) & 1,
    }


def window_fields(word):
    """Fields of a lane's eye-search result word."""
    return {
        "vt_low": word & 0x3F,
        "vt_high": (word >> 8) & 0x3F,
        "delay_low": (word >> 16) & 0xF,
        "delay_high": (word >> 20) & 0xF,
        "boost": (word >> 24) & 7,
    }


async def write_register(dies, die, name, value):
    await dies.write(die, REGISTERS[name], value)


async def set_patterns(dies, patterns):
    word = 0
    for lane, pattern in enumerate(patterns):
        word |= PATTERN[pattern] << (2 * lane)
    dies.patterns = list(patterns)
    await dies.write("far", REGISTERS["tx_pattern"], word)


async def start_transmitter(dies):
    await set_patterns(dies, ["prbs"] * dies.lanes)


async def lane_status(dies, lane):
    return status_fields(await dies.read("near", lane_register(lane, 2)))


async def coordinate(dies):
    """Switch each lane's far transmitter to the alignment word once its near lane asks for it."""
    dies.seen_loops = [set() for _ in range(dies.lanes)]
    dies.last_status = [None] * dies.lanes
    while True:
        await Timer(POLL_US * 1000, "ns")
        patterns = list(getattr(dies, "patterns", ["off"] * dies.lanes))
        changed = False
        for lane in range(dies.lanes):
            status = await lane_status(dies, lane)
            dies.seen_loops[lane].add(status["loop"])
            dies.last_status[lane] = status
            if status["loop"] == LOOP_ALIGN and patterns[lane] == "prbs":
                patterns[lane] = "align"
                changed = True
        if changed:
            await set_patterns(dies, patterns)


async def send_user(dies):
    await set_patterns(dies, ["user"] * dies.lanes)
