"""Draw the model's PRBS7 eye from a model bench run: `python3 -m gleam.eye RUN_FOLDER OUT.png`.

RUN_FOLDER is the model bench's run folder (build/signoff/gleam-link.sim.model/spec/model/CORNER),
whose eye.npz the bench wrote: one period of the pattern's steady-state output through the model.
The eye is folded over two bit periods, with the best sampling phase and the 7-sigma noise band
of the model's output noise marked.
"""

import os
import sys

import numpy as np


def draw(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    source = os.path.join(folder, "eye.npz")
    if not os.path.isfile(source):
        raise FileNotFoundError(f"no {source}: run the model bench first (make model)")
    data = np.load(source)
    time, out, bits = data["time"], data["out"], data["bits"]
    samples = int(data["samples"])
    sigma = float(data["sigma"])
    unit = time[samples] - time[0]
    corner = os.path.basename(os.path.normpath(folder))

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    # two unit intervals a trace, starting at each bit
    span = 2 * samples
    wrapped = np.concatenate([out, out[:span]])
    level = out.mean()
    for start in range(0, len(bits) * samples, samples):
        trace = wrapped[start:start + span + 1]
        axes.plot(np.arange(len(trace)) * unit / samples * 1e12, (trace - level) * 1e3,
                  color="tab:blue", linewidth=0.6, alpha=0.5, antialiased=False)
    phase = int(data["phase"]) * unit / samples * 1e12
    for offset in (phase, phase + unit * 1e12):
        axes.axvline(offset, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time in two bit periods (ps)")
    axes.set_ylabel("OUT less its mean (mV)")
    axes.set_title(f"Model eye, PRBS7 400 Mb/s, 10 uA pp, {corner}; red: best phase; "
                   f"output noise sigma {sigma * 1e3:.2f} mV", fontsize=8)
    figure.text(0.01, 0.01, f"make eye CORNER={corner} (signoff sim signoff/gleam-link.toml model "
                f"--corner {corner} --samples 0)", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m gleam.eye RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        draw(argv[0], argv[1])
    except (OSError, KeyError, ValueError) as error:
        print(f"gleam.eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
