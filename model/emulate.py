"""Word-by-word lane emulator."""

from dataclasses import dataclass

import numpy as np

from .pulse import SYMBOL_VALUES, compress, cursors, sample_time_ps

SYMBOLS_PER_WORD = 8
LATENCY_WORDS = 1
TRIM_CENTRE = 16
SLICERS = ("ap", "az", "an", "bp", "bz", "bn")


@dataclass(frozen=True)
class Codes:
    boost: int
    vt: int
    delay: int
    trims: tuple
    cal: bool = False
    select: bool | None = None

    def __post_init__(self):
        object.__setattr__(self, "trims", tuple(self.trims))
        for name, top in (("boost", 7), ("vt", 63), ("delay", 15)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
                raise ValueError(f"{name} must be an integer 0 to {top}, got {value!r}")
        if len(self.trims) != 6 or any(isinstance(t, bool) or not isinstance(t, int) or not 0 <= t <= 31
                                       for t in self.trims):
            raise ValueError(f"trims must be six integers 0 to 31 (ap az an bp bz bn), got {self.trims!r}")
        if not isinstance(self.cal, bool):
            raise ValueError(f"cal must be True or False, got {self.cal!r}")
        if self.select is not None and not isinstance(self.select, bool):
            raise ValueError(f"select must be True, False or None, got {self.select!r}")

    @property
    def decode_select(self):
        """The decode's calibration select, which follows cal unless set apart."""
        return self.cal if self.select is None else self.select


def unpack_word(word):
    """Level indices 2*b1 + b0 of the 8 symbols of a 16-bit word, symbol 0 first."""
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word < 1 << 16:
        raise ValueError(f"a lane word is a 16-bit integer, got {word!r}")
    return [(int(word) >> (2 * k)) & 3 for k in range(SYMBOLS_PER_WORD)]


def pack_word(levels):
    if len(levels) != SYMBOLS_PER_WORD or any(not 0 <= level <= 3 for level in levels):
        raise ValueError(f"a lane word holds 8 levels 0 to 3, got {levels!r}")
    return sum(int(level) << (2 * k) for k, level in enumerate(levels))


def decode(t2, t1, t0, cal):
    """Thermometer to (b1, b0), or the outer slicers alone in calibration mode."""
    if cal:
        return t2, t0
    return t1, np.logical_or(t2, np.logical_and(t0, np.logical_not(t1)))


def draw_offsets(params, seed, lanes=8):
    """Offsets of each lane's six slicers (ap az an bp bz bn), systematic part plus seeded mismatch."""
    rng = np.random.default_rng(seed)
    draws = params.offset_mv + params.offset_sigma_mv * rng.standard_normal((lanes, len(SLICERS)))
    return [tuple(float(x) for x in lane) for lane in draws]


class LaneEmulator:
    """One lane from transmit word to receive word, with the pulse response's ISI.

    Receive symbol n decides transmit symbol n - rotation - 8, one whole word later, so that every symbol that
    reaches the slicer before the sampling instant has been sent. Even receive symbols are phase A (clk), odd
    ones phase B (clkb).
    """

    def __init__(self, params, seed=1, offsets_mv=None, skew_ps=0.0, rotation=0):
        if offsets_mv is None:
            offsets_mv = (0.0,) * len(SLICERS)
        if len(offsets_mv) != len(SLICERS):
            raise ValueError(f"offsets_mv needs six values (ap az an bp bz bn), got {offsets_mv!r}")
        if isinstance(rotation, bool) or not isinstance(rotation, int) or not 0 <= rotation <= 15:
            raise ValueError(f"rotation must be an integer 0 to 15, got {rotation!r}")
        self.params = params
        self.offsets_mv = np.asarray(offsets_mv, dtype=float)
        self.skew_ps = float(skew_ps)
        self.rotation = rotation
        self.rng = np.random.default_rng(seed)
        self.received = 0
        self._cursor_cache = {}
        self._threshold_cache = {}

        # values of the symbols sent, of which only the span that the cursors reach is kept
        span = len(params.pulse_mv[0]) * params.pulse_step_ps / params.ui_ps
        self._keep = int(span) + 2 * SYMBOLS_PER_WORD * (LATENCY_WORDS + 2)
        self._history = np.full(self._keep, SYMBOL_VALUES[0])
        self._sent = 0

    # cursors of one phase at the current codes
    def _cursors(self, boost, delay, phase_b):
        key = (boost, delay, phase_b)
        if key not in self._cursor_cache:
            t = sample_time_ps(self.params, boost, delay, phase_b, self.skew_ps)
            first, values, slopes = cursors(self.params, boost, t)
            if first < -SYMBOLS_PER_WORD * LATENCY_WORDS:
                raise ValueError(f"sampling instant {t:.0f} ps reaches beyond the emulator's latency")
            dc_outer = 0.5 * values.sum()
            self._cursor_cache[key] = (first, values, slopes, dc_outer)
        return self._cursor_cache[key]

    def _thresholds(self, codes, phase_b):
        vt = self.params.vt_mv(codes.vt)
        base = 3 if phase_b else 0
        nominal = np.array([vt, 0.0, -vt])
        trims = np.array(codes.trims[base:base + 3]) - TRIM_CENTRE
        return nominal + self.offsets_mv[base:base + 3] + trims * self.params.trim_step_mv

    def _word_thresholds(self, codes):
        key = (codes.vt, codes.trims)
        if key not in self._threshold_cache:
            pair = [self._thresholds(codes, phase_b) for phase_b in (False, True)]
            self._threshold_cache[key] = np.array([pair[n % 2] for n in range(SYMBOLS_PER_WORD)])
        return self._threshold_cache[key]

    def word(self, tx_word, codes):
        """Send one transmit word and return the receive word of the same 4 ns."""
        levels = unpack_word(tx_word)
        self._history = np.concatenate((self._history[SYMBOLS_PER_WORD:], SYMBOL_VALUES[levels]))
        self._sent += SYMBOLS_PER_WORD
        params = self.params

        # draw noise and jitter in a fixed count per symbol, whatever the mode
        draws = self.rng.standard_normal((SYMBOLS_PER_WORD, 4))
        noise = params.noise_mv_rms * draws[:, :3]
        jitter = params.jitter_ps_rms * draws[:, 3]

        # sum the cursors of each sampled symbol and its neighbours, phase A on even and B on odd symbols
        v = np.zeros(SYMBOLS_PER_WORD)
        if not codes.cal:
            for phase_b in (False, True):
                k = np.arange(int(phase_b), SYMBOLS_PER_WORD, 2)
                first, values, slopes, dc_outer = self._cursors(codes.boost, codes.delay, phase_b)
                m = self.received + k - self.rotation - SYMBOLS_PER_WORD * LATENCY_WORDS
                index = m[:, None] - np.arange(first, first + values.size)[None, :]
                symbols = self._history[index - (self._sent - self._keep)]
                u = symbols @ values + jitter[k] * (symbols @ slopes)
                v[k] = compress(u, params, codes.boost, dc_outer)

        # slice against +VT, 0 and -VT and decode
        thresholds = self._word_thresholds(codes)
        t2, t1, t0 = ((v[:, None] + noise) > thresholds).T
        b1, b0 = decode(t2, t1, t0, codes.decode_select)
        self.received += SYMBOLS_PER_WORD
        return pack_word(list(2 * np.asarray(b1, dtype=int) + np.asarray(b0, dtype=int)))

    def words(self, tx_words, codes):
        return [self.word(tx, codes) for tx in tx_words]
