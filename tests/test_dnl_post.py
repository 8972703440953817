# =============================================================================
# test_dnl_post.py  tap times read from the dnl deck's log
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

from tdc.measure import MeasureError

spec = importlib.util.spec_from_file_location("dnl_post", Path(__file__).parent.parent / "benches" / "dnl_post.py")
dnl_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dnl_post)


def log_text(times):
    return "\n".join(f"tap_t{index}              =  {value:.6e}" for index, value in enumerate(times)) + "\n"


def test_reads_every_tap_by_index_in_either_order():
    times = [1e-7 + index * 125e-12 for index in range(33)]
    forward = log_text(times)
    backward = "\n".join(reversed(forward.strip().split("\n")))
    assert dnl_post.tap_times(forward) == pytest.approx(times)
    assert dnl_post.tap_times(backward) == pytest.approx(times)


def test_missing_tap_fails():
    times = [1e-7 + index * 125e-12 for index in range(33)]
    text = "\n".join(line for line in log_text(times).split("\n") if not line.startswith("tap_t17 "))
    with pytest.raises(MeasureError):
        dnl_post.tap_times(text)


def test_garbled_tap_fails():
    times = [1e-7 + index * 125e-12 for index in range(33)]
    text = log_text(times).replace("tap_t5              =  1.00625", "tap_t5              =  nope1.00625")
    with pytest.raises(MeasureError):
        dnl_post.tap_times(text)
