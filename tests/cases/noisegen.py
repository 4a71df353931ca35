"""Writes the sim bench's operating points and .noise runs for the link tests."""

import numpy as np

from tests.cases.rawgen import write_raw

BAND = 10e9 - 10e3            # the count's noise band, Hz
ELECTRON = 1.602176634e-19


def flat_density(sigma):
    """The flat output noise density (V/rtHz) whose power over the band is sigma^2."""
    return sigma / np.sqrt(BAND)


def shot_sigma(zt, current):
    """rms output of 2 q I through a flat Zt over the band."""
    return float(np.sqrt(2 * ELECTRON * current * BAND) * zt)


def noise_case(folder, sigma0=0.5e-3, sigma1=0.8e-3, zt=(4000.0, 6000.0), currents=(0.0, 10e-6),
               stop=12e9, start=10e3, points=609, held=(0.6, 0.6, 0.6), drop=None):
    """opmean.raw, op0.raw, op1.raw, noise0.raw and noise1.raw of a sim run.

    Each level's OUT noise is flat with power sigma^2 over 10 kHz to 10 GHz, through a flat
    transimpedance zt[level]; currents are the levels' DC photocurrents and held the held
    node's voltage at the mean and the two levels. drop = (file, vector) leaves one vector out.
    """
    means = {"mean": (currents[0] + currents[1]) / 2, "0": currents[0], "1": currents[1]}
    for label, vlsf in zip(("mean", "0", "1"), held):
        names = ["v(vdd)", "v(out)", "v(xdut.vlsf)", "iphoto"]
        values = [[1.8], [0.38], [vlsf], [means[label]]]
        if drop and drop[0] == f"op{label}":
            keep = [index for index, name in enumerate(names) if name != drop[1]]
            names, values = [names[i] for i in keep], [values[i] for i in keep]
        write_raw(f"{folder}/op{label}.raw", "Operating Point", names, values)
    freq = np.logspace(np.log10(start), np.log10(stop), points)
    for level, sigma in enumerate((sigma0, sigma1)):
        onoise = np.full_like(freq, flat_density(sigma))
        names = ["frequency", "onoise_spectrum", "inoise_spectrum"]
        columns = [freq, onoise, onoise / zt[level]]
        if drop and drop[0] == f"noise{level}":
            keep = [index for index, name in enumerate(names) if name != drop[1]]
            names, columns = [names[i] for i in keep], [columns[i] for i in keep]
        write_raw(f"{folder}/noise{level}.raw", "Noise Spectral Density Curves", names, columns)
