import numpy as np
import pytest

from galdre import post
from galdre.measure import MeasurementError


def _table(count, done_end=1.2, bit_level=None):
    time = np.linspace(0, 150e-6, 301)
    table = {"time": time, "v(done)": np.where(time > 145e-6, done_end, 0.0)}
    for bit in range(post.COUNT_BITS):
        table[f"v(c{bit})"] = np.full(time.size, 1.2 if count >> bit & 1 else 0.0)
    if bit_level is not None:
        table["v(c3)"][-1] = bit_level
    return table


@pytest.mark.parametrize("count", [0, 2, 5, 1023])
def test_sequencer_count_reads_the_bits_once_done(count):
    assert post.sequencer_count(_table(count), 1.2) == count


def test_sequencer_count_refuses_a_run_without_done():
    with pytest.raises(MeasurementError):
        post.sequencer_count(_table(2, done_end=0.0), 1.2)


def test_sequencer_count_refuses_a_bit_between_levels():
    with pytest.raises(MeasurementError):
        post.sequencer_count(_table(2, bit_level=0.6), 1.2)
