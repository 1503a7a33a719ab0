"""In-band figures of a bitstream's spectrum: SNDR, noise and the largest tone."""

import math

import numpy as np

# the four-term Blackman-Harris window's main lobe spans 4 bins each side
LOBE = 5
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def analyse(samples, rate, tone_hz, band):
    """Figures of a record whose full scale is +-1 (a bitstream as +-1) with a sine at tone_hz.

    The windowed mean is taken out, so the DC lobe leaves the band. Power is one-sided,
    in full-scale units squared. The signal is the tone's main lobe, each harmonic below
    the band edge is its own lobe, and the noise is the rest of the band, spread over the
    lobes it shares with them. The largest tone is the largest harmonic or the largest
    lobe-wide sum elsewhere in the band, relative to the signal.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    low, high = band
    if samples.ndim != 1 or count < 16 or not np.all(np.isfinite(samples)):
        raise ValueError("the record must be a finite 1-D sequence of 16 or more samples")
    if not 0 < low < tone_hz < high <= rate / 2:
        raise ValueError(f"the tone {tone_hz} Hz must lie inside the band {low} to {high} Hz, below {rate / 2} Hz")

    window = blackman_harris(count)
    centred = samples - np.sum(window * samples) / np.sum(window)
    power = 2 * np.abs(np.fft.rfft(window * centred)) ** 2 / (count * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(count, 1.0 / rate)
    bins = np.arange(frequency.size)
    inside = (frequency >= low) & (frequency <= high)
    width = rate / count
    if np.count_nonzero(inside) < 4 * LOBE:
        raise ValueError(f"the band holds {np.count_nonzero(inside)} bins, too few for the window")

    def lobe(hz):
        return inside & (np.abs(bins - hz / width) <= LOBE)

    signal = lobe(tone_hz)
    harmonics = [lobe(order * tone_hz) for order in range(2, int(high // tone_hz) + 1)]
    noise = inside & ~signal
    for part in harmonics:
        noise &= ~part
    if np.count_nonzero(noise) < 2 * LOBE:
        raise ValueError(f"the tone {tone_hz} Hz and its harmonics leave too few bins of the band for its noise")
    per_bin = np.sum(power[noise]) / np.count_nonzero(noise)
    signal_power = np.sum(power[signal])
    distortion = np.sum(power[inside & ~signal]) + per_bin * np.count_nonzero(signal)

    tones = [np.sum(power[part]) for part in harmonics if np.any(part)]
    sums = np.convolve(np.where(noise, power, 0.0), np.ones(2 * LOBE + 1), mode="same")
    whole = np.convolve(noise.astype(float), np.ones(2 * LOBE + 1), mode="same") == 2 * LOBE + 1
    if np.any(whole):
        tones.append(np.max(sums[whole]))
    largest = max(tones)
    return {
        "sndr_db": 10 * math.log10(signal_power / distortion),
        "signal_dbfs": 10 * math.log10(signal_power / 0.5),
        "noise_rms": math.sqrt(per_bin * np.count_nonzero(inside)),
        "largest_tone_dbc": 10 * math.log10(largest / signal_power),
        "largest_harmonic_dbc": 10 * math.log10(max(tones[:len(harmonics)]) / signal_power) if harmonics else None,
    }
