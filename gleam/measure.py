"""Figures of the gleam-link benches, read from the raw files that the decks write.

Run as `python3 -m gleam.measure BENCH [options]` from a bench's post step: it reads the raw
files in $SIGNOFF_DIR (or --dir) and prints `name = value` lines. Any missing, short or
inconsistent input ends the run with a message and a non-zero exit. A complete wake, rewake or
powerup run in which the receiver does not settle (a dead bias line, an end outside the band, a
drifting end) prints its time as inf with the figures that still stand, so that its row fails.
A link run in which OUT carries no bits prints the bits it got wrong, not an error. The link's
decision margin is OUT's noise from the sim bench's .noise runs, an estimate, since ngspice's
devices are silent in transient; a missing, short or zero noise run fails the link run.
"""

import argparse
import importlib.util
import os
import sys

import numpy as np

from gleam import netlist, raw


class MeasureError(ValueError):
    """Data that no figure can honestly be taken from."""


# FREQUENCY RESPONSE

def _log_interp(freq, values, at):
    if at < freq[0] or at > freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log10(at), np.log10(freq), values))


def level_db(freq, response, at):
    """|response| in dB at one frequency, interpolated on log f."""
    magnitude = 20 * np.log10(np.abs(response))
    return _log_interp(np.asarray(freq), magnitude, at)


def bandwidth(freq, response, reference_hz=1e6, drop_db=3.0):
    """The first frequency above reference_hz where |response| falls drop_db below its value there."""
    freq = np.asarray(freq, dtype=float)
    magnitude = 20 * np.log10(np.abs(response))
    target = _log_interp(freq, magnitude, reference_hz) - drop_db
    start = np.searchsorted(freq, reference_hz)
    for index in range(max(start, 1), len(freq)):
        if magnitude[index] <= target < magnitude[index - 1]:
            low, high = np.log10(freq[index - 1]), np.log10(freq[index])
            share = (magnitude[index - 1] - target) / (magnitude[index - 1] - magnitude[index])
            return float(10 ** (low + share * (high - low)))
    raise MeasureError(f"the response never falls {drop_db} dB below its {reference_hz:g} Hz value "
                       f"by {freq[-1]:g} Hz")


def peaking(freq, response, reference_hz=1e6):
    """How far |response| rises above its reference_hz value, in dB (0 when it never does)."""
    freq = np.asarray(freq, dtype=float)
    magnitude = 20 * np.log10(np.abs(response))
    reference = _log_interp(freq, magnitude, reference_hz)
    above = magnitude[freq >= reference_hz]
    return max(0.0, float(above.max() - reference))


# TIME RESPONSE

def crossing(time, trace, level, direction):
    """Time of the first crossing of level, direction 'fall' or 'rise'. Fails on the other edge."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    above = trace > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise MeasureError(f"the trace never crosses {level:g}")
    index = changes[0]
    found = "fall" if above[index] else "rise"
    if found != direction:
        raise MeasureError(f"the first edge through {level:g} is a {found}, expected a {direction}")
    share = (level - trace[index]) / (trace[index + 1] - trace[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def settling(time, trace, final, band, after):
    """Time after `after` of the last exit from final +- band; fails when the end is outside it."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    outside = np.abs(trace - final) > band
    if outside[-1]:
        raise MeasureError(f"the trace ends at {trace[-1]:.6g}, outside {final:.6g} +- {band:.3g}")
    window = time >= after
    candidates = np.nonzero(outside & window)[0]
    if len(candidates) == 0:
        return 0.0
    index = candidates[-1]
    edge = final + band if trace[index] > final else final - band
    share = (edge - trace[index]) / (trace[index + 1] - trace[index])
    exit_time = time[index] + share * (time[index + 1] - time[index])
    return float(exit_time - after)


def window_mean(time, trace, start, stop):
    """Time-weighted mean of a trace between start and stop."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, trace), grid) / (stop - start))


def end_slope(time, trace, span):
    """Least-squares slope of the last `span` seconds of a trace."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    grid = np.linspace(time[-1] - span, time[-1], 201)
    return float(np.polyfit(grid, np.interp(grid, time, trace), 1)[0])


# WORST CASE

def worst(results, sense):
    """The worst of several results: the lowest for a 'min' limit, the highest for a 'max' one.

    results maps a corner name to its value; the answer is (corner, value).
    """
    if not results:
        raise MeasureError("no results to choose a worst from")
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', not '{sense}'")
    pick = min if sense == "min" else max
    corner = pick(results, key=lambda name: results[name])
    return corner, results[corner]


# BENCHES

def measure_ac(folder, reference_hz=1e6):
    plot = raw.plot_named(raw.read(os.path.join(folder, "ac.raw")), "AC")
    freq = plot.scale
    zt = plot.find("v(out)")
    tout = plot.find("v(xdut.tout)")
    vpost = plot.find("v(xdut.vpost)")
    post = vpost / tout
    figures = {
        "zt_dbohm": level_db(freq, zt, reference_hz),
        "peaking_db": peaking(freq, zt, reference_hz),
        "post_gain": 10 ** (level_db(freq, post, reference_hz) / 20),
        "shelf_db": peaking(freq, post, reference_hz),
    }
    # A response with no -3 dB point gets no bandwidth, and the bandwidth rows fail on it.
    try:
        figures["bw_mhz"] = bandwidth(freq, zt, reference_hz) / 1e6
    except MeasureError as error:
        print(f"gleam.measure ac: no bandwidth: {error}", file=sys.stderr)
        figures["bw_mhz"] = float("nan")
    return figures


NOISE_BAND_HZ = 250e6


def band_power(freq, density, stop=NOISE_BAND_HZ):
    """Integral of a power density from the sweep's start to exactly `stop`.

    The sweep must reach past `stop`; the density at `stop` is interpolated on log f, so that
    a logarithmic grid whose last point below `stop` falls short of it loses nothing.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq[-1] < stop:
        raise MeasureError(f"the noise sweep ends at {freq[-1]:g} Hz, short of {stop:g} Hz")
    keep = freq < stop
    edge = float(np.interp(np.log10(stop), np.log10(freq), density))
    return float(np.trapezoid(np.append(density[keep], edge), np.append(freq[keep], stop)))


def measure_noise(folder, groups):
    plots = raw.read(os.path.join(folder, "noise.raw"))
    spectra = raw.plot_named(plots, "Noise Spectral")
    freq = spectra.scale
    inoise = spectra.find("inoise_spectrum")
    onoise = spectra.find("onoise_spectrum")
    in_rms = float(np.sqrt(band_power(freq, inoise ** 2)))
    out_power = band_power(freq, onoise ** 2)
    if out_power <= 0:
        raise MeasureError("the output noise is zero")
    figures = {"in_rms_na": in_rms * 1e9}
    text = None
    for label, selectors in groups.items():
        patterns = []
        for selector in selectors:
            if "/" not in selector:
                patterns.append(selector)
                continue
            # INSTANCE/NET: the devices on that net, found in the run's own netlist
            if text is None:
                text = ""
                for name in ("run.sp", "cells.spice"):
                    path = os.path.join(folder, name)
                    if not os.path.exists(path):
                        raise MeasureError(f"no {name} in {folder} for the net groups")
                    with open(path) as handle:
                        text += handle.read() + "\n"
            try:
                patterns += netlist.net_patterns(text, "gl_rx", selector)
            except netlist.NetlistError as error:
                raise MeasureError(f"group '{label}': {error}") from error
        power = 0.0
        matched = 0
        for name in spectra.names:
            lower = name.lower()
            # only whole-device vectors, not their 1/f or thermal parts
            if not lower.startswith("onoise") or lower == "onoise_spectrum":
                continue
            if lower.endswith(("_1overf", "_thermal", ".1overf", ".id", ".igb", ".igd", ".igs",
                               ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd", ".rg", ".rs")):
                continue
            if any(pattern.lower() in lower for pattern in patterns):
                power += band_power(freq, spectra.data[name] ** 2)
                matched += 1
        if matched == 0:
            raise MeasureError(f"no noise source matches group '{label}' ({', '.join(selectors)})")
        figures[f"{label}_share_pct"] = 100 * power / out_power
    return figures


class NotSettled(MeasureError):
    """A wake run that is complete and readable, in which the receiver does not wake."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def _read_wake(folder, stop):
    op = raw.plot_named(raw.read(os.path.join(folder, "op.raw")), "Operating")
    tran = raw.plot_named(raw.read(os.path.join(folder, "tran.raw")), "Transient")
    if tran.scale[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the transient stops at {tran.scale[-1]:g} s, short of {stop:g} s")
    return op, tran


def _settle_after(op, tran, fall, figures, band, span, live, slope_limit):
    """Time from PD's fall at `fall` until OUT stays within band of the .op value, in s."""
    time = tran.scale
    vdd = float(op.find("v(vdd)")[0])
    final = float(op.find("v(out)")[0])
    nb_final = float(op.find("v(xdut.nb)")[0])
    pb_final = float(op.find("v(xdut.pb)")[0])
    out = tran.find("v(out)")
    nb = tran.find("v(xdut.nb)")
    pb = tran.find("v(xdut.pb)")
    if nb_final < live or vdd - pb_final < live:
        raise NotSettled(f"a bias line is dead at the operating point (NB {nb_final:.3f} V, "
                         f"PB {pb_final:.3f} V, supply {vdd:.3f} V)", figures)
    if nb[-1] < live or vdd - pb[-1] < live:
        raise NotSettled(f"a bias line is dead at the end of the run (NB {nb[-1]:.3f} V, "
                         f"PB {pb[-1]:.3f} V)", figures)
    try:
        wake = settling(time, out, final, band * abs(final), fall)
    except MeasureError as error:
        raise NotSettled(str(error), figures) from error
    slope = end_slope(time, out, span)
    limit = slope_limit if slope_limit is not None else band * abs(final) / 10e-6
    if abs(slope) > limit:
        raise NotSettled(f"OUT still drifts at {slope * 1e-3:.3g} mV/us at the end of the run",
                         figures)
    return wake, slope


def measure_wake(folder, stop, edge, band=0.02, span=200e-9, live=0.3, slope_limit=None):
    op, tran = _read_wake(folder, stop)
    time = tran.scale
    vdd = float(op.find("v(vdd)")[0])
    pd = tran.find("v(pd)")
    nb = tran.find("v(xdut.nb)")
    supply = -tran.find("i(vdd)")
    fall = crossing(time, pd, vdd / 2, "fall")
    if abs(fall - edge) > 5e-9:
        raise MeasureError(f"PD falls at {fall:g} s, not at the bench's {edge:g} s")

    # STATIC FIGURES
    # the window stops 5 ns short of PD's edge so that the edge's own charge stays out
    figures = {
        "ipd_ua": window_mean(time, supply, edge - 100e-9, edge - 5e-9) * 1e6,
        "power_mw": window_mean(time, supply, stop - span, stop) * vdd * 1e3,
        "vpost_v": float(op.find("v(xdut.vpost)")[0]),
        "vout_mv": float(op.find("v(out)")[0]) * 1e3,
    }

    # WAKE
    wake, slope = _settle_after(op, tran, fall, figures, band, span, live, slope_limit)
    after = time >= fall
    nb_final = float(op.find("v(xdut.nb)")[0])
    try:
        start = crossing(time[after], nb[after], 0.9 * nb_final, "rise") - fall
    except MeasureError as error:
        raise NotSettled(f"the bias start is not found: {error}", figures) from error
    figures["bias_start_ns"] = start * 1e9
    figures["wake_ns"] = wake * 1e9
    figures["settle_slope"] = slope * 1e-3
    return figures


def measure_rewake(folder, stop, band=0.02, span=200e-9, live=0.3, slope_limit=None):
    """Wake after the last of several PD pulses; the first PD fall wakes the receiver."""
    op, tran = _read_wake(folder, stop)
    time = tran.scale
    vdd = float(op.find("v(vdd)")[0])
    pd = tran.find("v(pd)")
    above = pd > vdd / 2
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) < 2:
        raise MeasureError(f"PD falls {len(falls)} times; the bench needs a wake and a re-wake")
    fall = crossing(time[falls[-1]:], pd[falls[-1]:], vdd / 2, "fall")
    wake, _ = _settle_after(op, tran, fall, {}, band, span, live, slope_limit)
    return {"rewake_ns": wake * 1e9}


def measure_powerup(folder, stop, ramp, band=0.02, span=200e-9, live=0.3, slope_limit=None):
    """Settling of OUT after a supply ramp from 0 V with PD held low, from the ramp's end."""
    op, tran = _read_wake(folder, stop)
    time = tran.scale
    vdd = float(op.find("v(vdd)")[0])
    supply = tran.find("v(vdd)")
    pd = tran.find("v(pd)")
    nb = tran.find("v(xdut.nb)")
    if supply[0] > 0.01 * vdd:
        raise MeasureError(f"the supply starts at {supply[0]:.3f} V, not from 0 V")
    if abs(supply[-1] - vdd) > 1e-3 * vdd:
        raise MeasureError(f"the supply ends at {supply[-1]:.4f} V, not at the .op's {vdd:.4f} V")
    top = crossing(time, supply, (1 - 1e-3) * vdd, "rise") / (1 - 1e-3)
    if abs(top - ramp) > 0.01 * ramp:
        raise MeasureError(f"the supply ramp ends near {top:g} s, not at the bench's {ramp:g} s")
    if np.max(np.abs(pd)) > 0.05 * vdd:
        raise MeasureError(f"PD reaches {np.max(np.abs(pd)):.3f} V; the bench holds it low")

    figures = {"vout_mv": float(op.find("v(out)")[0]) * 1e3}
    nb_final = float(op.find("v(xdut.nb)")[0])
    try:
        start = crossing(time, nb, 0.9 * nb_final, "rise")
    except MeasureError as error:
        raise NotSettled(f"the bias start is not found: {error}", figures) from error
    figures["bias_start_v"] = float(np.interp(start, time, supply))
    settle, slope = _settle_after(op, tran, ramp, figures, band, span, live, slope_limit)
    figures["settle_ns"] = settle * 1e9
    figures["settle_slope"] = slope * 1e-3
    return figures


# SIGNAL LEVEL

LEVEL_POINTS = (("dark", 0.0), ("mean", 5.0), ("one", 10.0))


def measure_level(folder, live=0.3, hold_mv=1.0, idc_ua=0.05):
    """M2's current dark, at the pattern's mean and at its 1 level, and its ratio 1 level to dark.

    Each point is one .op written to its own raw file. Every point must carry its photocurrent
    (within idc_ua), live NB and PB lines, and at the 1 level VLSF at the mean's value within
    hold_mv with TOUT above the mean's (light pulls current out of IIN, so TOUT rises).
    """
    points = {}
    for name, expected in LEVEL_POINTS:
        op = raw.plot_named(raw.read(os.path.join(folder, f"{name}.raw")), "Operating")
        values = {key: float(op.find(key)[0]) for key in
                  ("idc_ua", "m2_ua", "v(vdd)", "v(xdut.nb)", "v(xdut.pb)", "v(xdut.tout)",
                   "v(xdut.vlsf)")}
        if abs(values["idc_ua"] - expected) > idc_ua:
            raise MeasureError(f"the {name} point carries {values['idc_ua']:.3f} uA, "
                               f"not {expected:g} uA")
        nb, pb, vdd = values["v(xdut.nb)"], values["v(xdut.pb)"], values["v(vdd)"]
        if nb < live or vdd - pb < live:
            raise MeasureError(f"a bias line is dead at the {name} point (NB {nb:.3f} V, "
                               f"PB {pb:.3f} V, supply {vdd:.3f} V)")
        points[name] = values
    mean, one = points["mean"], points["one"]
    drift = abs(one["v(xdut.vlsf)"] - mean["v(xdut.vlsf)"]) * 1e3
    if drift > hold_mv:
        raise MeasureError(f"VLSF moves {drift:.3f} mV from the mean to the 1 level; "
                           f"the bench holds it")
    if one["v(xdut.tout)"] <= mean["v(xdut.tout)"]:
        raise MeasureError(f"TOUT falls from the mean ({mean['v(xdut.tout)']:.4f} V) to the 1 "
                           f"level ({one['v(xdut.tout)']:.4f} V): the photocurrent has the "
                           f"wrong sign")
    dark = points["dark"]["m2_ua"]
    if dark <= 0:
        raise MeasureError(f"M2 carries {dark:.3g} uA in the dark")
    return {
        "m2_dark_ua": dark,
        "m2_mean_ua": mean["m2_ua"],
        "m2_one_ua": one["m2_ua"],
        "m2_ratio": one["m2_ua"] / dark,
    }


# LINK

def link_eye(time, out, bits, start, unit_interval, latency=2.0, steps=100, margin=0.0):
    """Bit errors and inner eye of OUT at its best sampling phase; a 1 pulls OUT low.

    Bit k is sent from start + k * unit_interval. OUT is sampled once a bit, at one phase from 0
    up to `latency` unit intervals after the bit's start (`steps` phases a unit interval), and
    sliced at its own mean over the bits' span. A bit is right only when its sample lies on its
    own side of that mid-level by more than `margin` (volts); a sample on the mid-level, or
    within the margin of it, is an error. The best phase has the fewest errors and, of those,
    the widest inner eye (lowest 0 less highest 1; negative when closed).
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if len(bits) == 0 or not (np.any(bits == 0) and np.any(bits == 1)):
        raise MeasureError("the pattern needs both 0 and 1 bits")
    if latency <= 0 or steps < 1:
        raise MeasureError("the phase search needs a positive latency and step count")
    if not margin >= 0:
        raise MeasureError(f"the decision margin must be zero or more, not {margin}")
    span = len(bits) * unit_interval
    last = start + (len(bits) - 1 + latency) * unit_interval
    if time[0] > start or time[-1] < last * (1 - 1e-9):
        raise MeasureError(f"the transient covers {time[0]:g} to {time[-1]:g} s; the bits need "
                           f"{start:g} to {last:g} s")

    stop = start + span
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    window = np.interp(grid, time, out)
    mid = float(np.trapezoid(window, grid) / span)
    starts = start + np.arange(len(bits)) * unit_interval
    ones = bits == 1
    best = None
    for step in range(int(round(latency * steps))):
        phase = step * unit_interval / steps
        samples = np.interp(starts + phase, time, out)
        right = np.where(ones, samples < mid - margin, samples > mid + margin)
        errors = int(np.count_nonzero(~right))
        eye = float(samples[~ones].min() - samples[ones].max())
        if best is None or (errors, -eye) < (best["errors"], -best["eye"]):
            best = {"errors": errors, "eye": eye, "phase": phase}

    best["mid"] = mid
    best["swing"] = float(window.max() - window.min())
    return best


def _prbs7():
    # benches/ is no package, so the bench's own generator is loaded by its path
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                        "benches", "prbs7.py")
    if not os.path.isfile(path):
        raise MeasureError(f"the pattern generator {path} is missing")
    spec = importlib.util.spec_from_file_location("prbs7", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# DECISION MARGIN
# OUT's noise at the pattern's two levels, from the sim bench's .noise runs: an estimate, since
# ngspice's devices are silent in transient.
LINK_NOISE_START_HZ = 10e3
LINK_NOISE_STOP_HZ = 10e9     # the receiver passes well past 250 MHz
ELECTRON = 1.602176634e-19    # C
MARGIN_SIGMAS = 7
HOLD_TOLERANCE = 1e-3         # V, a held node at a level against its value at the mean


def span_power(freq, density, start=LINK_NOISE_START_HZ, stop=LINK_NOISE_STOP_HZ):
    """Integral of a power density from exactly `start` to exactly `stop`.

    The sweep must cover both ends; the density there is interpolated on log f.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the noise sweep needs rising frequencies")
    if freq[0] > start * (1 + 1e-9):
        raise MeasureError(f"the noise sweep starts at {freq[0]:g} Hz, above {start:g} Hz")
    if freq[-1] < stop:
        raise MeasureError(f"the noise sweep ends at {freq[-1]:g} Hz, short of {stop:g} Hz")
    inside = (freq > start) & (freq < stop)
    edges = np.interp(np.log10([start, stop]), np.log10(freq), density)
    grid = np.concatenate(([start], freq[inside], [stop]))
    values = np.concatenate(([edges[0]], density[inside], [edges[1]]))
    return float(np.trapezoid(values, grid))


def shot_noise(freq, zt, current, start=LINK_NOISE_START_HZ, stop=LINK_NOISE_STOP_HZ):
    """rms output voltage of the shot noise 2 q I at the input, through |Zt(f)|."""
    if not current >= 0:
        raise MeasureError(f"the photocurrent must be zero or more, not {current:g} A")
    return float(np.sqrt(2 * ELECTRON * current * span_power(freq, np.abs(zt) ** 2, start, stop)))


def level_noise(folder, level):
    """Frequency, output and input noise densities of one level's .noise run (noiseLEVEL.raw)."""
    spectra = raw.plot_named(raw.read(os.path.join(folder, f"noise{level}.raw")), "Noise Spectral")
    return (spectra.scale, np.abs(spectra.find("onoise_spectrum")),
            np.abs(spectra.find("inoise_spectrum")))


def link_sigma(noise0, noise1, current1, start=LINK_NOISE_START_HZ, stop=LINK_NOISE_STOP_HZ):
    """Sigma of the count: sqrt(max(sigma0^2, sigma1^2) + shot^2), in V, with its parts.

    noise0 and noise1 are (freq, onoise, inoise) of the two levels; the shot noise is the 1
    level's own, its DC photocurrent current1 through that level's Zt, onoise / inoise.
    """
    powers = []
    for level, (freq, onoise, _) in enumerate((noise0, noise1)):
        power = span_power(freq, onoise ** 2, start, stop)
        if not power > 0:
            raise MeasureError(f"OUT's noise at the {level} level is zero")
        powers.append(power)
    freq, onoise, inoise = noise1
    if np.any(inoise <= 0):
        raise MeasureError("the 1 level's input noise is zero somewhere: no transimpedance")
    shot = shot_noise(freq, onoise / inoise, current1, start, stop)
    sigma = float(np.sqrt(max(powers) + shot ** 2))
    return {"sigma": sigma, "sigma0": float(np.sqrt(powers[0])),
            "sigma1": float(np.sqrt(powers[1])), "shot": shot}


def _levels(folder):
    """The operating points at the mean and the two levels; held nodes must keep the mean's value."""
    points = {}
    for label in ("mean", "0", "1"):
        plot = raw.plot_named(raw.read(os.path.join(folder, f"op{label}.raw")), "Operating")
        points[label] = {name.lower(): float(plot.data[name][0]) for name in plot.names}
        for name in ("v(out)", "iphoto"):
            if name not in points[label]:
                raise MeasureError(f"op{label}.raw has no {name}")
    held = [name for name in points["mean"]
            if name not in ("v(out)", "iphoto", "v(vdd)") and name in points["0"]]
    if not held:
        raise MeasureError("the operating points carry no held node")
    for name in held:
        for label in ("0", "1"):
            if name not in points[label]:
                raise MeasureError(f"op{label}.raw has no {name}")
            drift = points[label][name] - points["mean"][name]
            if abs(drift) > HOLD_TOLERANCE:
                raise MeasureError(f"{name} moves {drift * 1e3:.3g} mV from the mean at the "
                                   f"{label} level: the hold did not hold")
    i0, i1, mean = (points[label]["iphoto"] for label in ("0", "1", "mean"))
    # the dark 0 level may read a rounding error below zero (-7e-21 A seen at ss)
    if not (i1 > i0 >= -1e-3 * (i1 - i0) and abs(mean - (i0 + i1) / 2) <= 1e-3 * (i1 - i0)):
        raise MeasureError(f"the photocurrents 0 level {i0:g} A, 1 level {i1:g} A and mean "
                           f"{mean:g} A are not a pattern's levels")
    return points


def measure_sim(folder, latency=2.0, steps=100, sigmas=MARGIN_SIGMAS):
    """The link over the second pattern, with a decision margin of `sigmas` times sigma.

    Sigma is OUT's rms noise from the .noise runs at the pattern's 0 and 1 levels, 10 kHz to
    exactly 10 GHz, the larger taken, with the 1 level's shot noise added in power. It is an
    estimate: ngspice's devices are silent in transient, so the transient itself is noiseless.
    """
    generator = _prbs7()
    bits = generator.pattern()
    period = generator.PERIOD
    if len(bits) < 2 * period or bits[:period] != bits[period:2 * period]:
        raise MeasureError("the generator does not send the pattern twice")
    points = _levels(folder)
    noise = link_sigma(level_noise(folder, 0), level_noise(folder, 1), points["1"]["iphoto"])
    plot = raw.plot_named(raw.read(os.path.join(folder, "sim.raw")), "Transient")
    start = generator.START + period * generator.UNIT_INTERVAL
    eye = link_eye(plot.scale, plot.find("v(out)"), bits[period:2 * period], start,
                   generator.UNIT_INTERVAL, latency, steps, sigmas * noise["sigma"])
    return {
        "bit_errors": eye["errors"],
        "eye_mv": eye["eye"] * 1e3,
        "noise_sigma_mv": noise["sigma"] * 1e3,
        "eye_margin_mv": (eye["eye"] - 2 * sigmas * noise["sigma"]) * 1e3,
        "sigma0_mv": noise["sigma0"] * 1e3,
        "sigma1_mv": noise["sigma1"] * 1e3,
        "shot_mv": noise["shot"] * 1e3,
        "phase_ps": eye["phase"] * 1e12,
        "mid_mv": eye["mid"] * 1e3,
        "out_pp_mv": eye["swing"] * 1e3,
    }


# SUPPLY

def measure_psrr(folder, low_hz=1e6, high_hz=100e6):
    """|OUT/VDD| at low_hz and high_hz, and the input current that gives OUT as much at high_hz.

    supply.raw is the AC run from VDD (the photodiode's AC off), zt.raw the one from the
    photodiode (VDD's AC off); the input-referred figure is |OUT/VDD| / |Zt|, in nA per mV.
    """
    supply = raw.plot_named(raw.read(os.path.join(folder, "supply.raw")), "AC")
    light = raw.plot_named(raw.read(os.path.join(folder, "zt.raw")), "AC")
    if len(supply) != len(light) or np.any(supply.scale != light.scale):
        raise MeasureError("the supply and transimpedance runs have different sweeps")
    freq = supply.scale
    drive = supply.find("v(vdd)")
    if np.any(np.abs(drive) <= 0):
        raise MeasureError("VDD carries no AC in the supply run")
    if np.any(np.abs(light.find("v(vdd)")) > 0):
        raise MeasureError("VDD carries AC in the transimpedance run")
    gain = supply.find("v(out)") / drive
    zt = light.find("v(out)")
    if np.any(np.abs(zt) <= 0):
        raise MeasureError("the transimpedance run gives no output")
    at_high = 10 ** (level_db(freq, gain, high_hz) / 20)
    return {
        "supply_gain_1m": 10 ** (level_db(freq, gain, low_hz) / 20),
        "supply_gain_100m": at_high,
        "supply_na_per_mv": at_high / 10 ** (level_db(freq, zt, high_hz) / 20) * 1e6,
    }


def _time(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


SETTLE_FIGURES = {"wake": "wake_ns", "rewake": "rewake_ns", "powerup": "settle_ns"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gleam.measure")
    parser.add_argument("bench", choices=["ac", "noise", "wake", "rewake", "powerup", "sim",
                                          "level", "psrr"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--stop", default="1500n",
                        help="wake, rewake, powerup: the transient's stop time")
    parser.add_argument("--edge", default="200n", help="wake: when PD falls")
    parser.add_argument("--ramp", default="10u", help="powerup: when the supply ramp ends")
    parser.add_argument("--group", action="append", default=[],
                        help="noise: LABEL=SELECTOR[,SELECTOR] for a share figure; a selector is a part of a "
                             "device's name, or INSTANCE/NET: the devices of gl_rx's INSTANCE on NET")
    args = parser.parse_args(argv)
    try:
        if args.bench == "ac":
            figures = measure_ac(args.dir)
        elif args.bench == "noise":
            groups = {}
            for item in args.group:
                label, _, patterns = item.partition("=")
                if not label or not patterns:
                    raise MeasureError(f"bad --group '{item}'")
                groups[label] = patterns.split(",")
            figures = measure_noise(args.dir, groups)
        elif args.bench == "wake":
            figures = measure_wake(args.dir, _time(args.stop), _time(args.edge))
        elif args.bench == "rewake":
            figures = measure_rewake(args.dir, _time(args.stop))
        elif args.bench == "powerup":
            figures = measure_powerup(args.dir, _time(args.stop), _time(args.ramp))
        elif args.bench == "level":
            figures = measure_level(args.dir)
        elif args.bench == "psrr":
            figures = measure_psrr(args.dir)
        else:
            figures = measure_sim(args.dir)
    except NotSettled as error:
        # a receiver that never wakes is a failing figure, not a failed measurement
        print(f"gleam.measure {args.bench}: the receiver does not wake: {error}", file=sys.stderr)
        figures = dict(error.figures, **{SETTLE_FIGURES[args.bench]: float("inf")})
    except (raw.RawError, MeasureError) as error:
        print(f"gleam.measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
