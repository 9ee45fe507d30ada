"""Two dies and the lane model under cocotb."""

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from model.emulate import Codes, LaneEmulator

WORD_BITS = 16
TRIMS = 6
TRIM_BITS = 5


def _int(value):
    """Integer of a logic vector, with unknown bits read as 0."""
    if hasattr(value, "to_unsigned") and value.is_resolvable:
        return value.to_unsigned()
    text = "".join(c if c in "01" else "0" for c in str(value))
    return int(text, 2) if text else 0


def _field(vector, lane, width):
    return (vector >> (lane * width)) & ((1 << width) - 1)


class Dies:
    """The near die's logic trained over the model by the far die's transmitter."""

    def __init__(self, dut, params, lanes, offsets_mv, seeds, rotations, skews_ps, block):
        self.dut = dut
        self.lanes = lanes
        self.block = block
        self.emulators = [
            LaneEmulator(params, seed=seeds[l], offsets_mv=offsets_mv[l], skew_ps=skews_ps[l], rotation=rotations[l])
            for l in range(lanes)
        ]
        self.silent = set()
        self.words = 0
        self.codes = [None] * lanes
        self.changes = []
        self._codes_cache = {}

        # take the decode select where the logic has one; the model must then emulate it
        try:
            self.select = dut.near.sel
        except AttributeError:
            self.select = None
        if self.select is not None and "select" not in Codes.__dataclass_fields__:
            raise RuntimeError("the logic drives a decode select that the model's Codes cannot take")
        self._lock = {"near": cocotb.triggers.Lock(), "far": cocotb.triggers.Lock()}

    # read the near die's codes of every lane
    def read_codes(self):
        dut = self.dut
        bst = _int(dut.bst.value)
        vt = _int(dut.vt.value)
        delay = _int(dut.delay.value)
        trim = _int(dut.trim.value)
        cal = _int(dut.cal.value)
        select = None if self.select is None else _int(self.select.value)
        codes = []
        for l in range(self.lanes):
            trims = _field(trim, l, TRIMS * TRIM_BITS)
            key = (_field(bst, l, 3), _field(vt, l, 6), _field(delay, l, 4),
                   tuple(_field(trims, k, TRIM_BITS) for k in range(TRIMS)), bool(_field(cal, l, 1)),
                   None if select is None else bool(_field(select, l, 1)))
            if key not in self._codes_cache:
                extra = {} if key[5] is None else {"select": key[5]}
                self._codes_cache[key] = Codes(boost=key[0], vt=key[1], delay=key[2], trims=key[3], cal=key[4],
                                               **extra)
            codes.append(self._codes_cache[key])
        return codes

    # close the loop a block of words at a time
    async def run_lanes(self):
        dut = self.dut
        width = self.lanes * WORD_BITS
        mask = (1 << WORD_BITS) - 1
        sequence = 0
        while True:
            await dut.tx_block_seq.value_change
            block = _int(dut.tx_block.value)
            codes = self.read_codes()

            # record each code change at the word it takes effect
            for l, lane_codes in enumerate(codes):
                if lane_codes is not self.codes[l]:
                    self.codes[l] = lane_codes
                    self.changes.append((self.words, l, lane_codes))

            received = 0
            for l, emulator in enumerate(self.emulators):
                if l in self.silent:
                    sent = [0] * self.block
                else:
                    sent = [(block >> (k * width + l * WORD_BITS)) & mask for k in range(self.block)]
                for k, word in enumerate(emulator.words(sent, codes[l])):
                    received |= word << (k * width + l * WORD_BITS)

            sequence += 1
            dut.rx_block.value = received
            dut.rx_block_seq.value = sequence
            self.words += self.block

    # register block of either die
    async def write(self, die, address, data):
        dut = self.dut
        clock = getattr(dut, f"{die}_clk")
        async with self._lock[die]:
            await RisingEdge(clock)
            getattr(dut, f"{die}_reg_addr").value = address
            getattr(dut, f"{die}_reg_wdata").value = data
            getattr(dut, f"{die}_reg_write").value = 1
            await RisingEdge(clock)
            getattr(dut, f"{die}_reg_write").value = 0

    async def read(self, die, address):
        dut = self.dut
        clock = getattr(dut, f"{die}_clk")
        async with self._lock[die]:
            await RisingEdge(clock)
            getattr(dut, f"{die}_reg_addr").value = address
            # reg_rdata takes the address on the first edge and holds the word until the next
            await RisingEdge(clock)
            await RisingEdge(clock)
            await ReadOnly()
            value = _int(getattr(dut, f"{die}_reg_rdata").value)
        await Timer(1, "ns")
        return value

    # status of the near die
    def status(self):
        dut = self.dut
        return {
            "train_done": _int(dut.train_done.value),
            "lane_ok": _int(dut.lane_ok.value),
            "lane_flag": _int(dut.lane_flag.value),
            "rx_valid": _int(dut.rx_valid.value),
        }

    def lane_codes(self):
        return [
            {"boost": c.boost, "vt": c.vt, "delay": c.delay, "trims": list(c.trims), "cal": c.cal}
            for c in self.read_codes()
        ]
