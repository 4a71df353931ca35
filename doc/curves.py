"""The datasheet's curves, from bench runs at the typical corner.

Run from anywhere as `python3 doc/curves.py` (make curves, after make draw). It runs each bench
once with `signoff sim` from the project's root, one run at a time, copies the raw files that it
plots to build/curves/ right after that run (signoff empties a run folder at its next run), and
draws doc/img/*.png and build/curves/figures.txt from those copies. A failed run, a missing or
short raw file, an absent trace or an absent printed figure ends it with a message and exit 1.
"""

import os
import re
import shlex
import shutil
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from gleam import measure, raw  # noqa: E402

CONFIG = "signoff/gleam-link.toml"
CORNER = "tt"
CORNER_WORDS = "typical corner tt, 1.8 V, 27 C"
OUT = "build/curves"
IMG = "doc/img"
PNGS = ["transimpedance.png", "noise.png", "wake.png", "eye.png"]
VTUNES = ["0.6", "0.9", "1.2"]      # low, nominal and high end of the post-amplifier's trim
SIZE = (6.4, 3.6)
DPI = 100


class CurveError(RuntimeError):
    """A run or a file that no curve can honestly be drawn from."""


# RUNS

def run_bench(bench, at=None):
    """Runs one bench with signoff sim; returns its command and its printed figures."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0"]
    where = CORNER
    if at:
        name, value = at
        command += ["--at", f"{name}={value}"]
        where = f"{CORNER} {name}={value}"
    text = shlex.join(command)
    print(f"curves: {text}", flush=True)
    started = time.time()
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    print(f"curves: {bench} took {time.time() - started:.1f} s", flush=True)
    # exit 1 is a row missed somewhere in the bench's other points (the wake bench also runs its
    # rows on 50 uA of ambient light, which are open); this run's own line is checked below
    if done.returncode not in (0, 1):
        raise CurveError(f"'{text}' exited {done.returncode}")
    # the line that signoff prints for the run, e.g. "ac tt vtune_nom=0.6: zt_dbohm=73.814, ..."
    lines = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} {where}: ")]
    if len(lines) != 1:
        raise CurveError(f"'{text}' printed {len(lines)} figure lines for '{bench} {where}'")
    printed = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        name, _, value = item.partition("=")
        if not re.fullmatch(r"[a-z0-9_]+", name) or not value:
            raise CurveError(f"unparsed figure '{item}' in '{lines[0]}'")
        printed[name] = value
    return text, lines[0], printed, started


def keep(bench, at, names, started, label):
    """Copies a run's raw files to build/curves/LABEL/, refusing any older than the run."""
    folder = os.path.join("build/signoff", f"gleam-link.sim.{bench}", "spec", bench,
                          CORNER + (f"_{at[0]}_{at[1]}" if at else ""))
    target = os.path.join(OUT, label)
    os.makedirs(target)
    for name in names:
        source = os.path.join(folder, name)
        if not os.path.isfile(source):
            raise CurveError(f"the run wrote no {source}")
        if os.path.getmtime(source) < started:
            raise CurveError(f"{source} is older than its run")
        shutil.copy2(source, target)
    return target


def figure(printed, name):
    try:
        value = float(printed[name])
    except (KeyError, ValueError) as error:
        raise CurveError(f"no figure {name} among {', '.join(printed)}") from error
    if not np.isfinite(value):
        raise CurveError(f"the figure {name} is {printed[name]}")
    return value


def covers(scale, low, high, what):
    if scale[0] > low * (1 + 1e-9) or scale[-1] < high * (1 - 1e-9):
        raise CurveError(f"{what} covers {scale[0]:g} to {scale[-1]:g}, not {low:g} to {high:g}")


def save(fig, name, caption):
    fig.text(0.01, 0.01, caption, fontsize=6.5, color="0.3", va="bottom")
    fig.savefig(os.path.join(IMG, name), dpi=DPI, metadata={"Software": None})
    plt.close(fig)


# 1. TRANSIMPEDANCE AGAINST VTUNE

def transimpedance():
    fig, ax = plt.subplots(figsize=SIZE)
    rows = []
    for vtune in VTUNES:
        at = ("vtune_nom", vtune)
        command, line, printed, started = run_bench("ac", at)
        folder = keep("ac", at, ["ac.raw"], started, f"ac_vtune_{vtune}")
        plot = raw.plot_named(raw.read(os.path.join(folder, "ac.raw")), "AC")
        covers(plot.scale, 1e6, 1e10, "the ac sweep")
        band = (plot.scale >= 1e6) & (plot.scale <= 1e10)
        zt_db = 20 * np.log10(np.abs(plot.find("v(out)")[band]))  # 1 A AC in: Zt = v(out)
        zt, bw, peak = (figure(printed, name) for name in ("zt_dbohm", "bw_mhz", "peaking_db"))
        label = f"VTUNE {vtune} V: {zt:.1f} dBOhm, {bw:.0f} MHz, peaking {peak:.2f} dB"
        line2d, = ax.semilogx(plot.scale[band], zt_db, label=label)
        ax.plot(bw * 1e6, zt - 3, "o", color=line2d.get_color(), markersize=4)
        rows.append((vtune, printed, command))
    ax.set_xlim(1e6, 1e10)
    ax.set_ylim(0, 80)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("transimpedance (dBOhm)")
    ax.set_title(f"Transimpedance, photodiode model's current to OUT, {CORNER_WORDS}", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="lower left", title="zt at 1 MHz, -3 dB point (dot), peaking",
              title_fontsize=7)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.91, bottom=0.2)
    save(fig, "transimpedance.png",
         f"Runs: signoff sim {CONFIG} ac --corner {CORNER} --samples 0 --at vtune_nom=V, "
         f"V = {', '.join(VTUNES)}")
    return rows


# 2. INPUT NOISE

def input_noise():
    command, line, printed, started = run_bench("noise")
    folder = keep("noise", None, ["noise.raw"], started, "noise")
    plot = raw.plot_named(raw.read(os.path.join(folder, "noise.raw")), "Noise Spectral")
    covers(plot.scale, 10e3, 250e6, "the noise sweep")
    density = plot.find("inoise_spectrum") * 1e12
    total = figure(printed, "in_rms_na")
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(plot.scale, density,
              label=f"{total:.1f} nA rms integrated, 10 kHz to 250 MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (pA/sqrt(Hz))")
    ax.set_title(f"Input-referred noise current density, {CORNER_WORDS}", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.91, bottom=0.2)
    save(fig, "noise.png", f"Run: {command}")
    return command, line


# 3. WAKE

def wake():
    command, line, printed, started = run_bench("wake")
    folder = keep("wake", None, ["op.raw", "tran.raw"], started, "wake")
    op = raw.plot_named(raw.read(os.path.join(folder, "op.raw")), "Operating")
    tran = raw.plot_named(raw.read(os.path.join(folder, "tran.raw")), "Transient")
    covers(tran.scale, 0.0, 1.5e-6, "the wake transient")
    ns = tran.scale * 1e9
    final = float(op.find("v(out)")[0])
    band = 0.02 * abs(final)
    settled = 200 + figure(printed, "wake_ns")   # PD falls at 200 ns
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                      gridspec_kw={"height_ratios": [3, 2]})
    for name, label in (("v(pd)", "PD"), ("v(xdut.nb)", "NB"), ("v(xdut.pb)", "PB"),
                        ("v(out)", "OUT")):
        top.plot(ns, tran.find(name), label=label, linewidth=1)
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=4, loc="center right")
    bottom.plot(ns, tran.find("v(out)") * 1e3, color="C3", linewidth=1, label="OUT")
    bottom.axhspan((final - band) * 1e3, (final + band) * 1e3, color="C2", alpha=0.3,
                   label=f"{final * 1e3:.1f} mV (.op) +- 2 %")
    bottom.set_ylim((final - 5 * band) * 1e3, (final + 5 * band) * 1e3)
    bottom.set_ylabel("OUT (mV)")
    bottom.set_xlabel("time (ns)")
    for ax in (top, bottom):
        ax.axvline(settled, color="0.4", linestyle=":", linewidth=1,
                   label=f"in the band {settled - 200:.1f} ns after PD falls")
        ax.grid(True, alpha=0.3)
    bottom.legend(fontsize=7, loc="upper right")
    bottom.set_xlim(0, 800)
    top.set_title(f"Wake from power-down (PD falls at 200 ns), {CORNER_WORDS}", fontsize=10)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.18, hspace=0.1)
    save(fig, "wake.png", f"Run: {command} (first 800 ns of the 1.5 us transient)")
    return command, line


# 4. EYE

def eye():
    command, line, printed, started = run_bench("sim")
    folder = keep("sim", None, ["sim.raw"], started, "sim")
    plot = raw.plot_named(raw.read(os.path.join(folder, "sim.raw")), "Transient")
    prbs7 = measure._prbs7()
    unit = prbs7.UNIT_INTERVAL
    start = prbs7.START + prbs7.PERIOD * unit        # the second pattern, as measure.py counts it
    stop = start + prbs7.PERIOD * unit
    covers(plot.scale, 0.0, stop, "the sim transient")
    steps = 200                                       # points in two bit periods
    rows = int(np.ceil((stop - start) / (2 * unit)))
    grid = start + np.arange(rows * steps) * (2 * unit / steps)
    out = np.interp(grid, plot.scale, plot.find("v(out)")) * 1e3
    out[grid >= stop] = np.nan
    folded = np.arange(steps) * (2 * unit / steps) * 1e9
    mid, phase = figure(printed, "mid_mv"), figure(printed, "phase_ps") * 1e-3
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(folded, out.reshape(rows, steps).T, color="C0", linewidth=0.5,
            antialiased=False)                    # fewer colours keep the PNG small
    ax.plot([], [], color="C0", label=f"{figure(printed, 'bit_errors'):.0f} bit errors, "
                                      f"inner eye {figure(printed, 'eye_mv'):.1f} mV")
    ax.axhline(mid, color="0.3", linestyle="--", linewidth=0.8, label=f"mid-level {mid:.1f} mV")
    for instant in (phase % (unit * 1e9), phase % (unit * 1e9) + unit * 1e9):
        ax.axvline(instant, color="C3", linestyle=":", linewidth=1)
    ax.plot([], [], color="C3", linestyle=":", label=f"sampling phase {phase:.3f} ns")
    ax.set_xlim(0, 2 * unit * 1e9)
    ax.set_xlabel(f"time from a bit's start, modulo two bits (ns); second pattern, "
                  f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    ax.set_ylabel("OUT (mV)")
    ax.set_title(f"Eye at OUT, PRBS7 at 400 Mb/s, 10 uA pp, {CORNER_WORDS}", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="center", bbox_to_anchor=(0.82, 0.5))
    fig.subplots_adjust(left=0.1, right=0.97, top=0.91, bottom=0.2)
    save(fig, "eye.png", f"Run: {command}")
    return command, line


# FIGURES

def write_figures(rows, others):
    lines = [f"Figures printed by signoff sim at the {CORNER_WORDS}, one run each, by doc/curves.py.",
             "",
             "Transimpedance (ac bench) against VTUNE",
             "vtune_v  zt_dbohm  bw_mhz  peaking_db  run"]
    for vtune, printed, command in rows:
        lines.append(f"{vtune}  {printed['zt_dbohm']}  {printed['bw_mhz']}  "
                     f"{printed['peaking_db']}  {command}")
    lines += ["", "The other curves' runs, each with the line that it printed"]
    for command, line in others:
        lines += [command, "  " + line]
    with open(os.path.join(OUT, "figures.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    os.chdir(ROOT)
    try:
        # nothing is drawn from an earlier run's files, and a failed run leaves no old curve
        if os.path.exists(OUT):
            shutil.rmtree(OUT)
        os.makedirs(OUT)
        os.makedirs(IMG, exist_ok=True)
        for name in PNGS:
            if os.path.exists(os.path.join(IMG, name)):
                os.remove(os.path.join(IMG, name))
        rows = transimpedance()
        others = [input_noise(), wake(), eye()]
        write_figures(rows, others)
    except (CurveError, raw.RawError, measure.MeasureError, OSError) as error:
        print(f"doc/curves.py: {error}", file=sys.stderr)
        return 1
    print(f"curves: wrote {', '.join(PNGS)} in {IMG}/ and {OUT}/figures.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
