import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parent.parent / "studies" / "dsm_quantisation.py"
SPEC = importlib.util.spec_from_file_location("dsm_quantisation", PATH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def test_a_pure_sine_reads_its_power():
    samples, signal_bin = 4096, 11
    sine = 0.5 * np.sin(2 * np.pi * signal_bin * np.arange(samples) / samples)
    signal, noise = study.inband(sine, 64, signal_bin)
    assert signal == pytest.approx(0.125, rel=1e-3)
    assert abs(noise) < 1e-12


def test_quantisation_noise_near_the_linear_model():
    samples, ratio = 2 ** 14, 256
    signal_bin = (samples // (2 * ratio)) // 5 | 1
    _, noise = study.inband(study.modulate(samples, 0.5, signal_bin), ratio, signal_bin)
    # one-bit step of 2 V, second-order shaping: (4/12) * pi^4 / 5 / ratio^5
    linear = 4 / 12 * math.pi ** 4 / 5 / ratio ** 5
    assert 0.5 < noise / linear < 4


@pytest.mark.parametrize("ratio, signal_bin", [(64, 2), (64, 200), (0, 11)])
def test_a_signal_outside_the_band_fails(ratio, signal_bin):
    with pytest.raises(ValueError, match="signal bin"):
        study.inband(np.zeros(4096), ratio, signal_bin)
