import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise  # noqa: E402

PERIOD = 1 / 6e6
C2 = 1e-12
WHITE = 5.9e-24
FREQUENCY = np.logspace(3, 10, 141)


def flat(level):
    return FREQUENCY, np.full_like(FREQUENCY, level)


def variance(out1, out2, difference, period=PERIOD, temperature=0.0, comparator=0.0):
    total, parts = noise.decision_variance(out1, out2, difference, period=period, high=period / 2,
                                           c2=C2, temperature=temperature, comparator=comparator)
    return total, parts


def test_common_white_noise_gives_s_t_over_8_c2_squared():
    total, parts = variance(flat(WHITE), flat(WHITE), flat(0.0))
    assert total == pytest.approx(WHITE * PERIOD / (8 * C2 ** 2), rel=0.01)
    assert np.sqrt(total) * 1e3 == pytest.approx(0.35, abs=0.01)
    assert parts["output1"] == pytest.approx(0, abs=1e-12 * total)


def test_each_output_alone_has_its_own_window():
    alone1, _ = variance(flat(WHITE), flat(0.0), flat(WHITE))
    alone2, _ = variance(flat(0.0), flat(WHITE), flat(WHITE))
    assert alone1 == pytest.approx(WHITE * PERIOD / (8 * C2 ** 2), rel=0.01)
    assert alone2 == pytest.approx(WHITE * PERIOD / (4 * C2 ** 2), rel=0.01)


def test_variance_scales_with_the_period():
    short, _ = variance(flat(WHITE), flat(0.0), flat(WHITE))
    long, _ = variance(flat(WHITE), flat(0.0), flat(WHITE), period=2 * PERIOD)
    assert long / short == pytest.approx(2, rel=0.02)


def test_slow_common_noise_cancels():
    frequency, _ = flat(0.0)
    slow = WHITE * (1e4 / frequency) ** 2
    total, _ = variance((frequency, slow), (frequency, slow), flat(0.0))
    assert total < 1e-3 * WHITE * PERIOD / (8 * C2 ** 2)


def test_ktc_and_comparator_add():
    total, parts = variance(flat(0.0), flat(0.0), flat(0.0), temperature=300.0, comparator=1e-7)
    assert parts["ktc"] == pytest.approx(1.5 * noise.BOLTZMANN * 300 / C2)
    assert total == pytest.approx(parts["ktc"] + 1e-7)


def test_unreadable_or_missing_spectra_fail(tmp_path):
    with pytest.raises(noise.SpectrumError):
        noise.read_spectrum(str(tmp_path / "none.dat"))
    path = tmp_path / "bad.dat"
    path.write_text("frequency onoise\n" + "".join(f"{f} 1e-24\n" for f in FREQUENCY[:20]) + "1e9 nan-ish\n")
    with pytest.raises(noise.SpectrumError):
        noise.read_spectrum(str(path))
    path.write_text("".join(f"{f} -1e-24\n" for f in FREQUENCY[:20]))
    with pytest.raises(noise.SpectrumError):
        noise.read_spectrum(str(path))
    parameters = tmp_path / "noise_parameters.txt"
    parameters.write_text("period 1.6e-7\nc2 1e-12\n")
    with pytest.raises(noise.SpectrumError):
        noise.read_parameters(str(parameters))


def test_spectrum_file_is_read(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" frequency onoise_spectrum\n" + "".join(f"{f:e} {WHITE:e}\n" for f in FREQUENCY))
    frequency, density = noise.read_spectrum(str(path))
    assert len(frequency) == len(FREQUENCY)
    assert density[5] == pytest.approx(WHITE)
