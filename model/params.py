"""Corner parameters of the lane model."""

import json
import math
from dataclasses import asdict, dataclass, field

BOOST_CODES = 8
PHASE_CODES = (0, 4, 8, 12, 15)
CASE_FORMAT = "iwashi-model-case"
CASE_VERSION = 1


@dataclass
class CornerParams:
    """Figures of one corner, in mV, ps and UI.

    pulse_mv[b] is the differential response at the slicer input, at boost code b, to one symbol of level 3
    among level 0 symbols, less the all-zero level. Sample i lies i*pulse_step_ps after the launch edge of that
    symbol at the driver's input, scaled by 1/(1 - compression[b]) to its linear part. compression[b] is the
    fraction by which a DC outer level falls short of that linear sum. The clock bench's phases are taken
    against the eye centre at boost code phase_boost_code, at the clock's half-supply crossing at the slicer pin;
    the slicer samples its input aperture_ps after that crossing.
    """

    corner: str
    pulse_step_ps: float
    pulse_mv: list
    compression: list
    phase_code_ui: dict
    phase_b_code8_ui: float
    vt_full_scale_mv: float
    vt_step_mv: float
    trim_step_mv: float
    offset_mv: float
    offset_sigma_mv: float
    noise_mv_rms: float
    jitter_ps_rms: float
    clk_to_q_ps: float
    aperture_ps: float
    phase_boost_code: int = 4
    duty_clk_pct: float = 50.0
    duty_clkb_pct: float = 50.0
    ui_ps: float = 500.0
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        check_params(self)

    def phase_ui(self, delay, phase_b=False):
        """Sampling edge minus the eye centre, in UI, at a delay code, interpolated between bench codes."""
        if not (isinstance(delay, int) and 0 <= delay <= 15):
            raise ValueError(f"delay code must be an integer 0 to 15, got {delay!r}")
        codes = sorted(self.phase_code_ui)
        values = [self.phase_code_ui[c] for c in codes]
        phase = _interpolate(delay, codes, values)
        if phase_b:
            phase += self.phase_b_code8_ui - self.phase_code_ui[8]
        return phase

    def mid_phase_error_ui(self):
        """Sampling edge at delay code 8 against the eye centre, worse of clk and clkb, in UI."""
        return max(abs(self.phase_code_ui[8]), abs(self.phase_b_code8_ui))

    def trim_span_ps(self):
        """Delay trim span from code 0 to code 15, in ps."""
        return (self.phase_code_ui[15] - self.phase_code_ui[0]) * self.ui_ps

    def vt_mv(self, code):
        """Threshold DAC output at a code."""
        if not (isinstance(code, int) and 0 <= code <= 63):
            raise ValueError(f"VT code must be an integer 0 to 63, got {code!r}")
        return code * self.vt_full_scale_mv / 63


def _interpolate(x, xs, ys):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    raise ValueError(f"{x} lies outside {xs[0]} to {xs[-1]}")


def _finite(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")


def check_params(params):
    """Raise ValueError on any missing, mistyped or out-of-range figure."""
    if not isinstance(params.corner, str) or not params.corner:
        raise ValueError("corner must be a non-empty name")
    for name in ("pulse_step_ps", "vt_full_scale_mv", "vt_step_mv", "trim_step_mv", "ui_ps", "clk_to_q_ps"):
        _finite(name, getattr(params, name), positive=True)
    steps_per_ui = params.ui_ps / params.pulse_step_ps
    if abs(steps_per_ui - round(steps_per_ui)) > 1e-9:
        raise ValueError(f"the pulse step {params.pulse_step_ps} ps does not divide the UI")
    if not (isinstance(params.phase_boost_code, int) and 0 <= params.phase_boost_code < BOOST_CODES):
        raise ValueError(f"phase_boost_code must be a boost code, got {params.phase_boost_code!r}")
    for name in ("offset_mv", "phase_b_code8_ui", "duty_clk_pct", "duty_clkb_pct", "aperture_ps"):
        _finite(name, getattr(params, name))
    for name in ("offset_sigma_mv", "noise_mv_rms", "jitter_ps_rms"):
        _finite(name, getattr(params, name))
        if getattr(params, name) < 0:
            raise ValueError(f"{name} must not be negative")

    # pulse responses, one per boost code, equal lengths covering several UI
    if not isinstance(params.pulse_mv, (list, tuple)) or len(params.pulse_mv) != BOOST_CODES:
        raise ValueError(f"pulse_mv needs {BOOST_CODES} responses, one per boost code")
    lengths = set()
    for code, pulse in enumerate(params.pulse_mv):
        if not isinstance(pulse, (list, tuple)):
            raise ValueError(f"pulse_mv[{code}] must be a list of samples")
        for value in pulse:
            _finite(f"pulse_mv[{code}] sample", value)
        if max(pulse, default=0.0) <= 0:
            raise ValueError(f"pulse_mv[{code}] has no positive peak")
        lengths.add(len(pulse))
    if len(lengths) != 1 or lengths.pop() * params.pulse_step_ps < 4 * params.ui_ps:
        raise ValueError("pulse responses must share one length of at least 4 UI")

    # level compression
    if not isinstance(params.compression, (list, tuple)) or len(params.compression) != BOOST_CODES:
        raise ValueError(f"compression needs {BOOST_CODES} values, one per boost code")
    for code, value in enumerate(params.compression):
        _finite(f"compression[{code}]", value)
        if not -0.5 < value < 0.5:
            raise ValueError(f"compression[{code}] = {value} is outside -0.5 to 0.5")

    # clock phase against delay code
    if not isinstance(params.phase_code_ui, dict) or set(params.phase_code_ui) != set(PHASE_CODES):
        raise ValueError(f"phase_code_ui needs delay codes {PHASE_CODES}")
    for code, value in params.phase_code_ui.items():
        _finite(f"phase_code_ui[{code}]", value)
    if not isinstance(params.sources, dict):
        raise ValueError("sources must map figure names to where they came from")


def _from_json(data):
    if not isinstance(data, dict):
        raise ValueError("a model case is a JSON object")
    if data.get("format") != CASE_FORMAT or data.get("version") != CASE_VERSION:
        raise ValueError(f"not a {CASE_FORMAT} version {CASE_VERSION} file")
    values = dict(data.get("params", {}) or {})
    if not isinstance(values, dict):
        raise ValueError("params must be a JSON object")
    phases = values.get("phase_code_ui")
    if isinstance(phases, dict):
        try:
            values["phase_code_ui"] = {int(code): value for code, value in phases.items()}
        except ValueError:
            raise ValueError(f"phase_code_ui keys must be delay codes, got {list(phases)}") from None
    known = set(CornerParams.__dataclass_fields__)
    unknown = set(values) - known
    if unknown:
        raise ValueError(f"unknown figures in the case: {sorted(unknown)}")
    try:
        return CornerParams(**values)
    except TypeError as error:
        raise ValueError(f"incomplete case: {error}") from None


def load_case(path):
    """Read a model case written by save_case."""
    with open(path, encoding="utf-8") as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
    try:
        return _from_json(data)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def save_case(params, path, note=""):
    """Write a model case as JSON."""
    check_params(params)
    values = asdict(params)
    values["phase_code_ui"] = {str(code): value for code, value in sorted(params.phase_code_ui.items())}
    data = {"format": CASE_FORMAT, "version": CASE_VERSION, "note": note, "params": values}
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
