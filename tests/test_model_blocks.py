"""Block bench runs of the model."""

from model import blocks

LOG = """Circuit: * clock bench

Error: measure  tclkm  when(WHEN) : out of interval
 meas tran tclkm when v(clk)=0.9 rise=1 failed!
trim_span_ps = -2929
"""


def test_failed_measure_is_named():
    assert blocks.failed_measures(LOG) == ["tclkm"]


def test_clean_log_has_no_failed_measure():
    assert blocks.failed_measures("tpad = 1.2e-09\ntrim_span_ps = 307.9\n") == []
