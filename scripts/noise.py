"""Decision noise of the double integrator, estimated from .noise spectra.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the clocked noise is put together from stationary spectra:

* the current noise of source outputs 1 and 2 and of their difference,
  split into a part common to both outputs (the reference and the shared
  diode) and a part of each output alone;
* each part weighted by the window through which it reaches V_C2 - V_C1:
  output 1 over the whole period on C1 = 2 C2, output 2 over the high time
  on C2, and the common part by +1/2 over the high time and -1/2 over the
  low time (on C2);
* kT/C of the two capacitor resets;
* the comparator's own input-referred noise, given as a variance.
"""

import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23


class SpectrumError(ValueError):
    pass


def read_spectrum(path):
    if not os.path.isfile(path):
        raise SpectrumError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1:
                    continue
                raise SpectrumError(f"{path}:{number}: unreadable line")
            if len(values) < 2:
                raise SpectrumError(f"{path}:{number}: too few fields")
            rows.append(values[:2])
    if len(rows) < 10:
        raise SpectrumError(f"{path}: too few points")
    data = np.array(rows)
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SpectrumError(f"{path}: frequencies not increasing")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise SpectrumError(f"{path}: negative or undefined density")
    return frequency, density


def window_power(frequency, start, stop):
    """|W(f)|^2 of a unit window from start to stop (seconds)."""
    omega = 2 * np.pi * frequency
    with np.errstate(divide="ignore", invalid="ignore"):
        real = (np.sin(omega * stop) - np.sin(omega * start)) / omega
        imag = (np.cos(omega * stop) - np.cos(omega * start)) / omega
    zero = omega == 0
    real[zero] = stop - start
    imag[zero] = 0
    return real, imag


def weighted(frequency, density, weight):
    """One-sided PSD (A^2/Hz) through a window: variance of the integrated charge."""
    return np.trapezoid(density * weight, frequency)


def decision_variance(out1, out2, difference, period, high, c2, temperature, comparator):
    """Variance (V^2) of V_C2 - V_C1 at the decision, and its parts.

    out1, out2, difference: (frequency, A^2/Hz) of output 1, output 2 and
    output 2 minus output 1.
    """
    top = min(out1[0][-1], out2[0][-1], difference[0][-1], 400 / period)
    grid = np.arange(0, top, 1 / (64 * period))

    def on_grid(spectrum):
        frequency, density = spectrum
        log = np.interp(np.log(np.maximum(grid, frequency[0])), np.log(frequency), np.log(density + 1e-60))
        return np.exp(log)

    s1, s2, sd = on_grid(out1), on_grid(out2), on_grid(difference)
    common = np.clip((s1 + s2 - sd) / 2, 0, None)
    own1 = np.clip(s1 - common, 0, None)
    own2 = np.clip(s2 - common, 0, None)

    whole = np.hypot(*window_power(grid, 0, period)) ** 2
    charged = np.hypot(*window_power(grid, 0, high)) ** 2
    high_real, high_imag = window_power(grid, 0, high)
    low_real, low_imag = window_power(grid, high, period)
    balance = 0.25 * ((high_real - low_real) ** 2 + (high_imag - low_imag) ** 2)

    parts = {
        "common": weighted(grid, common, balance) / c2 ** 2,
        "output2": weighted(grid, own2, charged) / c2 ** 2,
        "output1": weighted(grid, own1, whole) / (2 * c2) ** 2,
        "ktc": BOLTZMANN * temperature / c2 + BOLTZMANN * temperature / (2 * c2),
        "comparator": comparator,
    }
    return sum(parts.values()), parts


def read_parameters(path):
    if not os.path.isfile(path):
        raise SpectrumError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.replace("=", " ").split()
            if not fields:
                continue
            if len(fields) != 2:
                raise SpectrumError(f"{path}: unreadable line {line.strip()!r}")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise SpectrumError(f"{path}: unreadable value {line.strip()!r}")
    for name in ("period", "c2", "temperature", "comparator_v2"):
        if name not in values:
            raise SpectrumError(f"{path}: {name} missing")
    return values


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = read_parameters(os.path.join(folder, "noise_parameters.txt"))
        spectra = [read_spectrum(os.path.join(folder, f"noise_{name}.dat"))
                   for name in ("out1", "out2", "difference")]
        period = values["period"]
        total, parts = decision_variance(*spectra, period=period, high=period / 2, c2=values["c2"],
                                         temperature=values["temperature"],
                                         comparator=values["comparator_v2"])
    except SpectrumError as error:
        sys.exit(f"noise: {error}")
    for name, value in parts.items():
        print(f"noise_{name}_mv = {np.sqrt(value) * 1e3:.4f}")
    print(f"noise_mv = {np.sqrt(total) * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv)
