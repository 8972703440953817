#!/usr/bin/env python3
# =============================================================================
# dnl_post.py  DNL and missing codes from the dnl bench's tap times
# =============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tdc import measure  # noqa: E402
from tdc.measure import MeasureError  # noqa: E402

PERIOD = 4e-9


def tap_times(text):
    """The 33 tap crossing times that the deck printed, tap 0 first."""
    found = {}
    for name, value in re.findall(r"(?im)^\s*tap_t(\d+)\s*=\s*(\S+)", text):
        try:
            found[int(name)] = float(value)
        except ValueError:
            raise MeasureError(f"tap_t{name} is not a number: {value!r}") from None
    missing = [index for index in range(33) if index not in found]
    if missing:
        raise MeasureError(f"the deck printed no time for taps {missing}")
    return [found[index] for index in range(33)]


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise MeasureError(f"no deck output at {log}")
    figures = measure.line_linearity(tap_times(log.read_text(errors="replace")), PERIOD)
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"boundary_dnl_lsb = {figures['boundary_dnl_lsb']:.4f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"line_span_ps = {figures['span'] * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: dnl post: {error}")
        sys.exit(1)
