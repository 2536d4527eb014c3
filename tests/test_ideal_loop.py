import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis.bitstream import RecordError
from analysis.ideal_loop import sine_bits
from analysis.spectrum import CLOCK_HZ, analyse_bits, tone_frequency


def test_sine_at_minus_6_dbfs_meets_the_second_order_sqnr():
    tone = tone_frequency(8192)
    result = analyse_bits(sine_bits(0.5, tone, 8192, CLOCK_HZ), tone_hz=tone)
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.1)
    assert 82 < result.sndr_db < 92
    assert result.orders_dbc[2] < -95


@pytest.mark.parametrize("amplitude, tone", [(0.0, 3e3), (1.5, 3e3), (0.5, 0.0), (0.5, 3e6)])
def test_sine_outside_its_range_is_refused(amplitude, tone):
    with pytest.raises(RecordError):
        sine_bits(amplitude, tone, 64, CLOCK_HZ)
