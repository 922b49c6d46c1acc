"""In-band quantisation noise of an ideal one-bit second-order modulator, for case 3 of the second plan review."""

import sys

import numpy as np


def modulate(samples, amplitude, signal_bin):
    time = np.arange(samples)
    drive = amplitude * np.sin(2 * np.pi * signal_bin * time / samples)
    output = np.empty(samples)
    first = second = 0.0
    for k in range(samples):
        bit = 1.0 if second >= 0 else -1.0
        output[k] = bit
        first += 0.5 * (drive[k] - bit)
        second += 0.5 * (first - bit)
    return output


def inband(output, ratio, signal_bin):
    """Signal and in-band noise power in V^2, from one Hann-windowed FFT."""
    samples = len(output)
    edge = samples // (2 * ratio) if ratio >= 1 else 0
    if not 5 <= signal_bin <= edge - 3:
        raise ValueError(f"signal bin {signal_bin} must lie inside the band of {edge} bins, clear of DC")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)
    power = np.abs(np.fft.rfft(output * window)) ** 2 / (np.sum(window) ** 2 / 2) / 1.5
    signal = power[signal_bin - 2:signal_bin + 3].sum()
    noise = power[3:edge + 1].sum() - signal
    return signal, noise


def main():
    samples = 2 ** 16
    for ratio in (64, 256):
        signal_bin = (samples // (2 * ratio)) // 5 | 1
        signal, noise = inband(modulate(samples, 0.5, signal_bin), ratio, signal_bin)
        print(f"ratio {ratio}: in-band noise {np.sqrt(noise) * 1e6:.1f} uVrms, SNR {10 * np.log10(signal / noise):.1f} dB at -6 dBFS")


if __name__ == "__main__":
    sys.exit(main())
