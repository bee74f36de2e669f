"""Tests of the tianoise bench's least saturation margin"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from alpmix.measure import MeasureError  # noqa: E402

import tianoise_post  # noqa: E402


def margin_log(margins):
    return "".join(f"margin_{device}_mv = {value}\n" for device, value in margins.items())


def spread(low_device, low_value):
    margins = {device: 100.0 + 10 * index for index, device in enumerate(tianoise_post.MARGIN_DEVICES)}
    margins[low_device] = low_value
    return margins


def test_least_margin_names_its_device_in_either_order():
    print("one device 40 mV above the rest, first and last in the log")
    first, last = tianoise_post.MARGIN_DEVICES[0], tianoise_post.MARGIN_DEVICES[-1]
    assert tianoise_post.least_margin(margin_log(spread(first, 60.0))) == (first, 60.0)
    assert tianoise_post.least_margin(margin_log(spread(last, 60.0))) == (last, 60.0)
    reversed_log = "".join(reversed(margin_log(spread(last, 60.0)).splitlines(keepends=True)))
    assert tianoise_post.least_margin(reversed_log) == (last, 60.0)


def test_a_device_in_triode_reads_negative():
    print("the sink 12.5 mV into triode")
    assert tianoise_post.least_margin(margin_log(spread("xnfx", -12.5))) == ("xnfx", -12.5)


def test_missing_or_garbled_margin_fails():
    print("a device missing from the log, and a margin that is not a number")
    margins = spread("xnop", 60.0)
    del margins["xpct2"]
    with pytest.raises(MeasureError):
        tianoise_post.least_margin(margin_log(margins))
    margins = spread("xnop", 60.0)
    margins["xpcs"] = "nan"
    with pytest.raises(MeasureError):
        tianoise_post.least_margin(margin_log(margins))
    with pytest.raises(MeasureError):
        tianoise_post.least_margin("")
