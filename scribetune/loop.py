"""Loop design of the second-order CIFF modulator with a delayed NRZ DAC.

Run as `python3 -m scribetune.loop` to print, for each mode, the coefficients designed for its own
delay range, the peak NTF gain and the stable amplitude at both ends of the range, and the peak
SQNR, next to the same figures for the single coefficient set that the summer has today.
"""

import argparse

import numpy as np

from . import spectrum

LEVELS = 8
OSR = {"fast": 16, "slow": 32}
CLOCK_HZ = {"fast": 80e6, "slow": 20e6}
K2 = 0.25

# the summer's weights today, one set for both modes (quantizer notes)
BUILT_DESIGN_DELAY = 0.46


def coefficients(delay):
    """a, b, c of L(s) = a/(sT) + b/(sT)^2 + c z^-1 that give the NTF (1 - z^-1)^2 for a DAC pulse from delay*T to (1 + delay)*T."""
    if not 0 < delay < 1:
        raise ValueError(f"the loop delay {delay} T must lie between 0 and 1 period")
    a = 1.5 + delay
    b = 1.0
    c = 2.0 - a * (1 - delay) - (1 - delay) ** 2 / 2
    return a, b, c


def summer_weights(delay, k1=1.0, k2=K2):
    """Summer weights c1, c2 and direct-path c for a design delay and the integrators' k1 and k2."""
    if k1 <= 0 or k2 <= 0:
        raise ValueError(f"k1 {k1} and k2 {k2} must be positive")
    a, b, c = coefficients(delay)
    return a / k1, b / (k1 * k2), c


def loop_filter(z, a, b, c, delay):
    """Sampled loop filter at z for the coefficients a, b, c and the real delay."""
    w = 1 / z
    first = (1 - delay) * w + w ** 2 / (1 - w)
    second = (1 - delay) ** 2 / 2 * w + w ** 2 / (1 - w) ** 2 + (0.5 - delay) * w ** 2 / (1 - w)
    return a * first + b * second + c * w


def peak_ntf_gain(a, b, c, delay, points=4096):
    """Largest |NTF| on the unit circle, and whether every pole of the NTF lies inside it."""
    z = np.exp(1j * np.linspace(1e-3, np.pi, points))
    gain = np.abs(1 / (1 + loop_filter(z, a, b, c, delay)))

    # 1 + H over the common denominator (1 - w)^2, in ascending powers of w = 1/z
    P = np.polynomial.Polynomial
    w, one = P([0, 1]), P([1])
    first = (1 - delay) * w * (one - w) ** 2 + w ** 2 * (one - w)
    second = (1 - delay) ** 2 / 2 * w * (one - w) ** 2 + w ** 2 + (0.5 - delay) * w ** 2 * (one - w)
    den = (one - w) ** 2 + a * first + b * second + c * w * (one - w) ** 2
    stable = bool(np.all(np.abs(den.roots()) > 1))
    return float(gain.max()), stable


def k1_loss(mode, ugbw_hz, k1=1.0):
    """Fraction of k1 that int1 loses to its OTA: the OTA adds G/w_u to C1, with G = 2/R1 at the
    virtual ground (input resistor and DAC units), so k1 falls by about 2*k1/(w_u*T)."""
    if ugbw_hz <= 0:
        raise ValueError(f"the unity-gain bandwidth {ugbw_hz} Hz must be positive")
    return 2 * k1 * CLOCK_HZ[mode] / (2 * np.pi * ugbw_hz)


def simulate(amplitude, cycles, mode, weights, delay, k1=1.0, k2=K2, r2_delay=0.0, c0=1.0, steps=32, dc=None):
    """Time-stepped loop with ideal blocks but for the real DAC delay, int1's real k1 and R2's delay.

    amplitude may be an array, one loop for each entry. Returns the levels (cycles x entries),
    the largest |x1| and |x2| and the largest quantizer overload, each in FS and for each entry.
    R2's distributed delay is taken as a pure delay of x1 into int2, in whole sub-steps.
    """
    c1, c2, c = weights
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    record = spectrum.coherent_frequency(CLOCK_HZ[mode], cycles, CLOCK_HZ[mode] / (2 * OSR[mode]) / 5)
    tone = record / CLOCK_HZ[mode]
    x1 = np.zeros_like(amplitude)
    x2 = np.zeros_like(amplitude)
    previous = np.zeros_like(amplitude)
    levels = np.empty((cycles, amplitude.size))
    peak1 = np.zeros_like(amplitude)
    peak2 = np.zeros_like(amplitude)
    overload = np.zeros_like(amplitude)
    switch = int(round(delay * steps))
    lag = int(round(r2_delay * steps))
    history = [np.zeros_like(amplitude)] * lag
    for n in range(cycles):
        u = dc if dc is not None else amplitude * np.sin(2 * np.pi * tone * n)
        y = c0 * u + c1 * x1 + c2 * x2 - c * previous
        level = np.clip(np.round((y * (LEVELS - 1) + (LEVELS - 1)) / 2), 0, LEVELS - 1)
        current = (2 * level - (LEVELS - 1)) / (LEVELS - 1)
        levels[n] = current
        overload = np.maximum(overload, np.abs(y - current))
        for step in range(steps):
            t = n + (step + 0.5) / steps
            drive = dc if dc is not None else amplitude * np.sin(2 * np.pi * tone * t)
            dac = previous if step < switch else current
            history.append(x1)
            x2 = x2 + k2 / steps * history.pop(0)
            x1 = x1 + k1 / steps * (drive - dac)
        previous = current
        peak1, peak2 = np.maximum(peak1, np.abs(x1)), np.maximum(peak2, np.abs(x2))
    return levels, peak1, peak2, overload, record


AMPLITUDES = np.arange(1, 101) / 100


def last_stable(overload):
    """For each row of overloads over AMPLITUDES, the largest amplitude below the first that
    overloads the quantizer by more than one step, or 0 when the smallest already does."""
    over = np.atleast_2d(overload) > 1 / (LEVELS - 1) + 1e-9
    first = np.where(over.any(axis=1), over.argmax(axis=1), AMPLITUDES.size)
    return np.where(first > 0, AMPLITUDES[first - 1], 0.0)


def stable_amplitude(mode, weights, delay, cycles=2048, **plant):
    """Largest sine amplitude in FS (steps of 0.01) below the first at which the quantizer overloads."""
    _, _, _, overload, _ = simulate(AMPLITUDES, cycles, mode, weights, delay, **plant)
    return float(last_stable(overload)[0])


def swings(mode, weights, delay, amplitude, cycles=2048, **plant):
    """Largest |x1| and |x2| in FS for a sine of the given amplitude."""
    _, peak1, peak2, _, _ = simulate(amplitude, cycles, mode, weights, delay, **plant)
    return float(peak1[0]), float(peak2[0])


def peak_sqnr(mode, weights, delay, cycles=4096, amplitudes=(0.5, 0.63, 0.708), **plant):
    """Best SQNR in the band over a few amplitudes, and the amplitude that gave it."""
    levels, _, _, _, tone = simulate(np.array(amplitudes), cycles, mode, weights, delay, **plant)
    values = [spectrum.sndr_db(levels[:, k], CLOCK_HZ[mode], CLOCK_HZ[mode] / (2 * OSR[mode]), tone)
              for k in range(len(amplitudes))]
    best = int(np.argmax(values))
    return values[best], amplitudes[best]


def design_for_range(mode, low, high, k1_design=1.0, candidates=None, cycles=2048, margin=0.65, **plant):
    """Design delay for the range [low, high]: of the designs that stay stable up to margin FS at
    both ends, the one whose worse end has the higher SQNR at 0.5 FS. Returns the delay, its worse
    stable amplitude and its worse SQNR; the delay is None when no design is stable enough."""
    if not low <= high:
        raise ValueError(f"the delay range {low} to {high} is empty")
    if candidates is None:
        candidates = np.round(np.arange(0.30, 0.72, 0.02), 2)
    candidates = np.asarray(candidates, dtype=float)
    weights = np.array([summer_weights(delay, k1_design) for delay in candidates]).T
    grid = np.repeat(weights, AMPLITUDES.size, axis=1)
    stable = np.full(candidates.size, np.inf)
    sqnr = np.full(candidates.size, np.inf)
    band = CLOCK_HZ[mode] / (2 * OSR[mode])
    for end in (low, high):
        _, _, _, overload, _ = simulate(np.tile(AMPLITUDES, candidates.size), cycles, mode, grid, end, **plant)
        stable = np.minimum(stable, last_stable(overload.reshape(candidates.size, AMPLITUDES.size)))
        levels, _, _, _, tone = simulate(np.full(candidates.size, 0.5), cycles, mode, weights, end, **plant)
        values = [spectrum.sndr_db(levels[:, k], CLOCK_HZ[mode], band, tone) for k in range(candidates.size)]
        sqnr = np.minimum(sqnr, values)
    allowed = np.nonzero(stable >= margin)[0]
    if not allowed.size:
        return None, float(stable.max()), float("nan")
    best = allowed[np.argmax(sqnr[allowed])]
    return float(candidates[best]), float(stable[best]), float(sqnr[best])


def report(mode, label, weights, design_delay, ends, plant, cycles):
    c1, c2, c = weights
    print(f"{mode}_{label}_design_delay = {design_delay:.3f}")
    print(f"{mode}_{label}_weights_c1_c2_c = {c1:.4f} {c2:.4f} {c:.4f}")
    a, b, _ = coefficients(design_delay)
    for end, delay in zip(("low", "high"), ends):
        gain, stable = peak_ntf_gain(a, b, c, delay)
        print(f"{mode}_{label}_{end}_delay = {delay:.3f}")
        print(f"{mode}_{label}_{end}_peak_ntf_gain_ideal_k1 = {gain:.3f}")
        print(f"{mode}_{label}_{end}_ntf_stable_ideal_k1 = {int(stable)}")
        print(f"{mode}_{label}_{end}_stable_amplitude_fs = {stable_amplitude(mode, weights, delay, **plant):.2f}")
        peak1, peak2 = swings(mode, weights, delay, 0.5, **plant)
        print(f"{mode}_{label}_{end}_x1_swing_fs_at_half_fs = {peak1:.3f}")
        print(f"{mode}_{label}_{end}_x2_swing_fs_at_half_fs = {peak2:.3f}")
    middle = sum(ends) / 2
    sqnr, amplitude = peak_sqnr(mode, weights, middle, cycles, **plant)
    print(f"{mode}_{label}_peak_sqnr_db = {sqnr:.2f}")
    print(f"{mode}_{label}_peak_sqnr_amplitude_fs = {amplitude:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    # loop_delay's centroids over 45 to 55 % duty on the resistors in pieces (commit ed1b1ca),
    # from signoff sim at tt, ss_hot and ss_cold; ff_cold did not finish, and R2's delay is tt's
    parser.add_argument("--fast-range", type=float, nargs=2, default=(0.547, 0.684), metavar=("LOW", "HIGH"),
                        help="fast-mode DAC delay range in periods")
    parser.add_argument("--slow-range", type=float, nargs=2, default=(0.456, 0.583), metavar=("LOW", "HIGH"),
                        help="slow-mode DAC delay range in periods")
    parser.add_argument("--ugbw-mhz", type=float, default=250.0, help="ota1 unity-gain bandwidth at typical")
    parser.add_argument("--tau-error-fast", type=float,
                        help="rc_tune's loop_tau_error_fast_pct, in place of the estimate from ugbw")
    parser.add_argument("--tau-error-slow", type=float, help="rc_tune's loop_tau_error_slow_pct")
    parser.add_argument("--r2-delay-ns", type=float, default=2.77, help="distributed delay of R2")
    parser.add_argument("--cycles", type=int, default=4096)
    args = parser.parse_args()

    print(f"ugbw_mhz = {args.ugbw_mhz:.1f}")
    print(f"r2_delay_ns = {args.r2_delay_ns:.2f}")
    for mode, ends in (("fast", tuple(args.fast_range)), ("slow", tuple(args.slow_range))):
        measured = getattr(args, f"tau_error_{mode}")
        loss = k1_loss(mode, args.ugbw_mhz * 1e6) if measured is None else 1 - 1 / (1 + measured / 100)
        if not 0 <= loss < 1:
            parser.error(f"the {mode}-mode loss of k1 {loss} must lie between 0 and 1")
        plant = {"k1": 1 - loss, "r2_delay": args.r2_delay_ns * 1e-9 * CLOCK_HZ[mode]}
        print(f"{mode}_k1_effective = {plant['k1']:.4f}")
        print(f"{mode}_r2_delay_t = {plant['r2_delay']:.3f}")
        report(mode, "built", summer_weights(BUILT_DESIGN_DELAY), BUILT_DESIGN_DELAY, ends, plant, args.cycles)
        delay, _, _ = design_for_range(mode, *ends, k1_design=plant["k1"], **plant)
        if delay is None:
            print(f"{mode}_own_design_delay = none: no design keeps 0.65 FS stable at both ends")
            continue
        report(mode, "own", summer_weights(delay, plant["k1"]), delay, ends, plant, args.cycles)


if __name__ == "__main__":
    main()
