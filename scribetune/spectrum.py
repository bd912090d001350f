"""Windowed FFT and in-band SNDR of a code record."""

import numpy as np

# 4-term Blackman-Harris: leakage below -92 dB, main lobe of 4 bins a side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

# bins a side of the main lobe. A modulator record must be windowed even when its tone is
# coherent, because its quantization noise is not periodic in the record: without a window the
# jump in the loop state from the last code to the first spreads a flat floor over every bin.
LOBE_BINS = {"blackmanharris": 4, "hann": 2, "rect": 0}

# window of the modulator's own sine records, as in the SNDR figures of the datasheet
RECORD_WINDOW = "hann"


def window(length, kind="blackmanharris"):
    if kind not in LOBE_BINS:
        raise ValueError(f"unknown window {kind!r}: use one of {sorted(LOBE_BINS)}")
    if kind == "rect":
        return np.ones(length)
    phase = 2 * np.pi * np.arange(length) / length
    if kind == "hann":
        return 0.5 - 0.5 * np.cos(phase)
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def power_spectrum(record, kind="blackmanharris"):
    """One-sided power spectrum of the windowed record, in units of the record squared."""
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size < 64:
        raise ValueError(f"a spectrum needs a 1-D record of at least 64 samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not a finite number")
    weights = window(values.size, kind)
    spectrum = np.fft.rfft((values - values.mean()) * weights)
    return np.abs(spectrum) ** 2 / np.sum(weights ** 2)


def sndr_db(record, sample_rate, band, signal_hz=None, kind="blackmanharris"):
    """SNDR in the band [0, band] of a record sampled at sample_rate.

    The signal is the largest bin in the band above DC, or the bin of signal_hz when given.
    Its main lobe is the signal; every other in-band bin past the DC lobe is noise and distortion.
    """
    if not 0 < band < sample_rate / 2:
        raise ValueError(f"the band {band} Hz must lie between 0 and half the sample rate {sample_rate} Hz")
    power = power_spectrum(record, kind)
    lobe = LOBE_BINS[kind]
    resolution = sample_rate / len(record)
    last = int(np.floor(band / resolution + 1e-9))
    if last <= 2 * lobe + 2:
        raise ValueError(f"the record is too short: its band holds only {last} bins")

    if signal_hz is None:
        peak = lobe + 1 + int(np.argmax(power[lobe + 1:last + 1]))
    else:
        peak = int(round(signal_hz / resolution))
        if not lobe < peak <= last:
            raise ValueError(f"the signal at {signal_hz} Hz is outside the band or in the DC lobe")
    low, high = max(peak - lobe, lobe + 1), min(peak + lobe, last)
    signal = power[low:high + 1].sum()
    noise = power[lobe + 1:last + 1].sum() - signal
    if noise <= 0 or signal <= 0:
        raise ValueError("the band holds no noise or no signal, so the SNDR is undefined")
    return 10 * np.log10(signal / noise)


def coherent_frequency(sample_rate, length, target_hz):
    """The frequency nearest target_hz with an odd whole number of cycles in the record."""
    cycles = max(1, int(round(target_hz * length / sample_rate)))
    if cycles % 2 == 0:
        cycles += 1
    return cycles * sample_rate / length
