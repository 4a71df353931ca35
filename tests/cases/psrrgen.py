"""Writes the psrr bench's two AC runs for the supply tests."""

import numpy as np

from tests.cases.rawgen import write_raw


def psrr_case(folder, gain, zt, drive=1.0, start=100e3, stop=1e9, leak=0.0, drop=None):
    """supply.raw (VDD driven with `drive` V of AC) and zt.raw (1 A from the photodiode).

    gain and zt are functions of frequency: OUT/VDD and OUT/Ipd. leak puts that much AC on VDD
    in the transimpedance run; drop = (file, vector) leaves one vector out.
    """
    freq = np.logspace(np.log10(start), np.log10(stop), int(round(40 * np.log10(stop / start))) + 1)
    runs = {"supply": (gain(freq) * drive, np.full(freq.shape, drive, dtype=complex)),
            "zt": (zt(freq), np.full(freq.shape, leak, dtype=complex))}
    for name, (out, vdd) in runs.items():
        names, columns = ["frequency", "v(out)", "v(vdd)"], [freq, out, vdd]
        if drop and drop[0] == name:
            keep = [index for index, vector in enumerate(names) if vector != drop[1]]
            names, columns = [names[i] for i in keep], [columns[i] for i in keep]
        write_raw(f"{folder}/{name}.raw", "AC Analysis", names, columns, complex_values=True)
