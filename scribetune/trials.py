"""The master's trials in an rc_tune search record."""

import numpy as np

# search record columns after time: done, range, b3, b2, b1, b0, cmp, m_cmp, master output
BITS = (2, 3, 4, 5)
DECISION = 6
STROBE = 7
OUTPUT = 8


def master_trials(time, values, period, vdd, clock_delay=0.25):
    """One row (edge, code, rise, decision) a strobe.

    The rise counts from the rising edge that opens the window, two periods before the strobe's
    edge, where the storage ends. The latch holds its decision until the next strobe, so it is
    read half a period after this one.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] <= OUTPUT:
        raise ValueError(f"a search record has {OUTPUT + 1} traces, got shape {values.shape}")
    high = vdd / 2
    strobe = values[:, STROBE] > high
    rises = np.flatnonzero(strobe[1:] & ~strobe[:-1]) + 1
    if rises.size == 0:
        raise ValueError("the record has no strobe")
    edge0 = clock_delay * period
    rows = []
    for index in rises:
        edge = edge0 + np.floor((time[index] - edge0) / period) * period
        window = edge - 2 * period
        if window < time[0] or edge + 0.5 * period > time[-1]:
            raise ValueError(f"the trial at {edge:.4g} s is not inside the record")
        start, end = np.interp([window, edge], time, values[:, OUTPUT])
        code = 0
        for weight, column in zip((8, 4, 2, 1), BITS):
            if np.interp(window + 0.5 * period, time, values[:, column]) > high:
                code += weight
        decision = int(np.interp(edge + 0.5 * period, time, values[:, DECISION]) > high)
        rows.append((float(edge), code, float(end - start), decision))
    return rows


def threshold_range(rows, tap):
    """Interval, from the tap, in which the comparator's own threshold must lie to give every decision."""
    low, high = -np.inf, np.inf
    for _, _, rise, decision in rows:
        if decision:
            high = min(high, rise - tap)
        else:
            low = max(low, rise - tap)
    return low, high


def loss_pct(rise, predicted):
    """The master's charge loss at a trial: how far its rise falls short of the predicted one, in %."""
    if predicted <= 0:
        raise ValueError(f"predicted rise must be positive, got {predicted}")
    return (1 - rise / predicted) * 100
