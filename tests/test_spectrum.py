import numpy as np
import pytest

from scribetune import spectrum

RATE = 80e6
BAND = 2.5e6
LENGTH = 4096


def tone(hz, amplitude, length=LENGTH):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * hz / RATE * n)


def test_two_tones_give_their_ratio():
    signal = spectrum.coherent_frequency(RATE, LENGTH, 300e3)
    spur = spectrum.coherent_frequency(RATE, LENGTH, 1.7e6)
    record = tone(signal, 1.0) + tone(spur, 0.01)
    assert spectrum.sndr_db(record, RATE, BAND) == pytest.approx(40.0, abs=0.05)


def test_halving_the_spur_adds_six_db():
    signal = spectrum.coherent_frequency(RATE, LENGTH, 300e3)
    spur = spectrum.coherent_frequency(RATE, LENGTH, 1.7e6)
    full = spectrum.sndr_db(tone(signal, 1.0) + tone(spur, 0.02), RATE, BAND)
    half = spectrum.sndr_db(tone(signal, 1.0) + tone(spur, 0.01), RATE, BAND)
    assert half - full == pytest.approx(6.02, abs=0.05)


def test_out_of_band_spur_is_not_counted():
    signal = spectrum.coherent_frequency(RATE, LENGTH, 300e3)
    inside = spectrum.coherent_frequency(RATE, LENGTH, 1.7e6)
    outside = spectrum.coherent_frequency(RATE, LENGTH, 10e6)
    record = tone(signal, 1.0) + tone(inside, 0.01) + tone(outside, 0.5)
    assert spectrum.sndr_db(record, RATE, BAND) == pytest.approx(40.0, abs=0.05)


def test_larger_tone_is_the_signal_in_either_order():
    low = spectrum.coherent_frequency(RATE, LENGTH, 300e3)
    high = spectrum.coherent_frequency(RATE, LENGTH, 1.7e6)
    first = spectrum.sndr_db(tone(low, 1.0) + tone(high, 0.1), RATE, BAND)
    second = spectrum.sndr_db(tone(low, 0.1) + tone(high, 1.0), RATE, BAND)
    assert first == pytest.approx(20.0, abs=0.05)
    assert second == pytest.approx(20.0, abs=0.05)


def test_white_noise_floor():
    rng = np.random.default_rng(7)
    signal = spectrum.coherent_frequency(RATE, LENGTH, 300e3)
    noise = rng.normal(0.0, 1e-3, LENGTH)
    # sine power 0.5 against a noise of 1e-6 spread over fs/2, of which the band holds 1/16
    expected = 10 * np.log10(0.5 / (1e-6 * BAND / (RATE / 2)))
    assert spectrum.sndr_db(tone(signal, 1.0) + noise, RATE, BAND) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("record", [[], [1.0] * 10, np.full(256, np.nan), np.zeros((16, 16))])
def test_bad_record_fails(record):
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, RATE, BAND)


def test_band_above_nyquist_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(1e6, 1.0), RATE, 50e6)


def test_coherent_frequency_has_odd_cycles():
    hz = spectrum.coherent_frequency(RATE, 512, 600e3)
    cycles = hz * 512 / RATE
    assert cycles == pytest.approx(round(cycles))
    assert round(cycles) % 2 == 1


def test_coherent_record_without_window():
    length = 512
    signal = spectrum.coherent_frequency(RATE, length, 800e3)
    spur = 3 * signal
    record = tone(signal, 0.5, length) + tone(spur, 0.005, length)
    assert spectrum.sndr_db(record, RATE, BAND, signal, kind="rect") == pytest.approx(40.0, abs=0.01)


def test_unknown_window_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(1e6, 1.0), RATE, BAND, kind="hamming")


def test_hann_white_noise_floor():
    rng = np.random.default_rng(11)
    signal = spectrum.coherent_frequency(RATE, LENGTH, 300e3)
    noise = rng.normal(0.0, 1e-3, LENGTH)
    expected = 10 * np.log10(0.5 / (1e-6 * BAND / (RATE / 2)))
    value = spectrum.sndr_db(tone(signal, 1.0) + noise, RATE, BAND, signal, kind="hann")
    assert value == pytest.approx(expected, abs=0.5)


def test_shaped_noise_needs_a_window():
    # second-order shaped noise in 512-code records, as the sine bench takes them. The band holds
    # rms^2 (2/pi)(3 wb - 4 sin wb + sin 2wb / 2); sixteen records are averaged.
    length, rms = 512, 0.01
    signal = spectrum.coherent_frequency(RATE, length, 800e3)
    edge = 2 * np.pi * BAND / RATE
    expected = 10 * np.log10(0.5 / (rms ** 2 * 2 / np.pi * (3 * edge - 4 * np.sin(edge) + np.sin(2 * edge) / 2)))
    hann, rect = [], []
    for seed in range(16):
        noise = np.diff(np.random.default_rng(seed).normal(0.0, rms, length + 2), 2)
        record = tone(signal, 1.0, length) + noise
        hann.append(10 ** (-spectrum.sndr_db(record, RATE, BAND, signal, kind="hann") / 10))
        rect.append(10 ** (-spectrum.sndr_db(record, RATE, BAND, signal, kind="rect") / 10))
    assert -10 * np.log10(np.mean(hann)) == pytest.approx(expected, abs=1.0)
    # without a window the jump of the noise across the record ends fills the band
    assert -10 * np.log10(np.mean(rect)) < expected - 6
