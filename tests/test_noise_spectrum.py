"""Reading .noise output and fitting white plus flicker"""

import math

import numpy as np
import pytest

from pllbench import noise


def write_spectrum(path, frequency, *densities):
    """Columns as wrdata writes them after .noise: frequency before every spectrum"""
    np.savetxt(path, np.column_stack([part for density in densities for part in (frequency, density)]))


def sweep():
    return np.logspace(4, 9, 51)


def test_fit_known_spectrum(tmp_path):
    print("white 4e-18 V^2/Hz with a 2 MHz flicker corner, written and read back")
    frequency = sweep()
    write_spectrum(tmp_path / "bias.dat", frequency, np.sqrt(4e-18 * (1 + 2e6 / frequency)))
    read_frequency, density = noise.read_spectrum(tmp_path / "bias.dat")
    white, corner = noise.fit_flicker(read_frequency, density ** 2)
    assert white == pytest.approx(4e-18, rel=1e-3)
    assert corner == pytest.approx(2e6, rel=1e-3)


def test_fit_tells_corner_from_white(tmp_path):
    print("the same white level with a ten times lower corner")
    frequency = sweep()
    white, corner = noise.fit_flicker(frequency, 4e-18 * (1 + 2e5 / frequency))
    assert corner == pytest.approx(2e5, rel=1e-3)
    white, corner = noise.fit_flicker(frequency, np.full_like(frequency, 9e-24))
    assert (white, corner) == pytest.approx((9e-24, 0.0))


def test_several_columns(tmp_path):
    print("a total and two devices in one file")
    frequency = sweep()
    write_spectrum(tmp_path / "stage.dat", frequency, np.full(51, 3e-12), np.full(51, 2e-12), np.full(51, 1e-12))
    _, spectra = noise.read_spectrum(tmp_path / "stage.dat", 3)
    assert spectra.shape == (51, 3)
    assert spectra[0] == pytest.approx([3e-12, 2e-12, 1e-12])


def test_missing_file_raises(tmp_path):
    print("no file after .noise must raise")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.dat")


def test_garbled_file_raises(tmp_path):
    print("text, a short table, a wrong column count and a NaN must each raise")
    (tmp_path / "text.dat").write_text("Error: no such vector inoise_spectrum\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "text.dat")
    write_spectrum(tmp_path / "short.dat", np.array([1e6, 1e7]), np.array([1e-9, 1e-9]))
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "short.dat")
    write_spectrum(tmp_path / "wide.dat", sweep(), np.ones(51), np.ones(51))
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "wide.dat")
    density = np.ones(51)
    density[7] = math.nan
    write_spectrum(tmp_path / "nan.dat", sweep(), density)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "nan.dat")


def test_spectrum_that_is_not_white_plus_flicker_raises():
    print("a spectrum rising with frequency and one with a bump must raise")
    frequency = sweep()
    with pytest.raises(noise.NoiseError):
        noise.fit_flicker(frequency, 1e-18 * (1 + frequency / 1e6))
    bump = 1e-18 * (1 + 10 * np.exp(-np.log(frequency / 1e7) ** 2))
    with pytest.raises(noise.NoiseError):
        noise.fit_flicker(frequency, bump)


def test_pump_average_over_the_reference_period():
    print("white scales with the duty, the flicker corner with the duty too")
    white, corner = noise.pump_average(1e-21, 1e6, 50e-12, 4e-9)
    assert white == pytest.approx(1e-21 * 0.0125)
    assert corner == pytest.approx(1e6 * 0.0125)
    with pytest.raises(noise.NoiseError):
        noise.pump_average(1e-21, 1e6, 5e-9, 4e-9)
