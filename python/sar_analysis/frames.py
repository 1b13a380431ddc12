"""Conversion frames of a full transient"""

from .records import RecordError

THRESHOLD = 0.5


def _level(values, threshold):
    return [value > threshold for value in values]


def rising_edges(time, values, threshold):
    """Times at which a waveform crosses the threshold upwards, interpolated."""
    edges = []
    for i in range(1, len(values)):
        if values[i - 1] <= threshold < values[i]:
            share = (threshold - values[i - 1]) / (values[i] - values[i - 1])
            edges.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return edges


def falling_edges(time, values, threshold):
    return rising_edges(time, [-value for value in values], -threshold)


def value_at(time, values, when):
    """Linear interpolation of a waveform at one time."""
    if not time[0] <= when <= time[-1]:
        raise RecordError(f"time {when:g} s is outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low]) if time[high] > time[low] else 0.0
    return values[low] + share * (values[high] - values[low])


def codes_at_valid(table, supply, frame_start, frame_period, frames, read_delay=5e-9):
    """Return one code or None a frame: the code bits read just after that frame's valid pulse rises."""
    threshold = THRESHOLD * supply
    codes = [None] * frames
    for edge in rising_edges(table["time"], table["valid"], threshold):
        frame = int((edge - frame_start) // frame_period)
        if 0 <= frame < frames and codes[frame] is None:
            bits = [value_at(table["time"], table[f"code{bit}"], edge + read_delay) > threshold for bit in range(10)]
            codes[frame] = sum(1 << bit for bit, high in enumerate(bits) if high)
    return codes


def reversals(table, supply, ctl_names, settle=2e-9):
    """Count control bits that fall while the switches hold, that is, CRS reversals.

    Every bit also falls at the first tracking edge, together with smp; those are the frame's reset.
    """
    threshold = THRESHOLD * supply
    time, smp = table["time"], table["smp"]
    count = 0
    for name in ctl_names:
        for edge in falling_edges(time, table[name], threshold):
            if edge + settle <= time[-1] and value_at(time, smp, edge + settle) < threshold:
                count += 1
    return count


def sample_times(table, supply):
    """Times at which smp falls, the sampling instants."""
    return falling_edges(table["time"], table["smp"], THRESHOLD * supply)
