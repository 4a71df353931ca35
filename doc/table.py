"""Print the datasheet's results tables from a sign-off run: `python3 doc/table.py [BUILD]`.

BUILD is the folder that `signoff run` filled (default build/signoff). The tables come from
gleam-link/spec/values.csv, core/spec/values.csv, crossing/spec/values.csv and the model bench's
printed figures in gleam-link/spec/model/CORNER/command.log. Rows with mismatch samples give the worst sample at each
corner (the lowest for a lower limit, the highest for an upper one). Every figure names what it
was computed on: the transistors (every block extracted from its layout, with the wiring between
them extracted from gl_wires), the model fitted from them, the RTL in Icarus or the routed sequencer.
Fails on a missing file, row or corner.
"""

import csv
import os
import re
import sys

CORNERS = ["tt", "ss", "ss_hot", "ff", "ff_cold"]
TRANSISTORS = "transistors"
MODEL = "model"

# row, what it is, limit as the specification or the project states it, sense, computed on
ROWS = [
    ("zt", "Transimpedance at 1 MHz (dBOhm), lowest of 30 samples", ">= 66", "min", TRANSISTORS),
    ("bw", "-3 dB bandwidth (MHz), lowest of 30 samples", ">= 250", "min", TRANSISTORS),
    ("bw_stretch", "-3 dB bandwidth at typical (MHz), stretch", ">= 350", "min", TRANSISTORS),
    ("peaking", "Peaking (dB), highest of 30 samples", "<= 1.5", "max", TRANSISTORS),
    ("noise", "Input noise to 250 MHz (nA rms)", "<= 120", "max", TRANSISTORS),
    ("power", "Active power (mW)", "<= 6.5 at tt", "max", TRANSISTORS),
    ("pd_current", "Power-down current (uA)", "<= 5 at ff", "max", TRANSISTORS),
    ("wake", "Wake (ns), longest of 30 samples", "<= 400", "max", TRANSISTORS),
    ("headroom", "VPOST, dark (V), lowest of 30 samples", ">= 0.9 at ss", "min", TRANSISTORS),
    ("offset", "Output offset, sigma of 30 samples (mV)", "reported", "max", TRANSISTORS),
    ("link", "Bit errors, PRBS7 400 Mb/s", "0", "max", TRANSISTORS),
    ("link_mismatch", "Bit errors, 30 samples", "0 at tt", "max", TRANSISTORS),
    ("tia_pm", "TIA loop phase margin (deg)", ">= 45", "min", TRANSISTORS),
    ("replica_pm", "Replica loop phase margin (deg)", ">= 45", "min", TRANSISTORS),
    ("startup", "Start-up after the supply ramp (ns)", "<= 400", "max", TRANSISTORS),
    ("rewake", "Wake after PD high 5, 40 or 150 ns (ns), longest", "<= 400", "max", TRANSISTORS),
    ("m1_saturation", "Gyrator M1 saturation margin (mV)", ">= 50", "min", TRANSISTORS),
    ("post_saturation", "Post-amplifier saturation margin (mV)", ">= 50", "min", TRANSISTORS),
    ("tail_saturation", "Buffer tail saturation margin (mV)", ">= 50", "min", TRANSISTORS),
    ("noise_crossing", "Input noise at ff, 1.62 V, 85 C (nA rms)", "<= 120", "max", TRANSISTORS),
    ("model_bw", "Model bandwidth against the transistors (%)", "<= 15", "max", MODEL),
    ("eye", "Model eye opening, PRBS7 400 Mb/s, 10 uA pp (%), stretch", ">= 60", "min", MODEL),
    ("buffer_pole", "Buffer output pole with its load (MHz)", ">= 1500", "min", MODEL),
    ("zt_mean", "Transimpedance at 1 MHz on 5 uA, the pattern's mean (dBOhm)", ">= 66", "min", TRANSISTORS),
    ("bw_mean", "-3 dB bandwidth on 5 uA (MHz)", ">= 250", "min", TRANSISTORS),
    ("peaking_mean", "Peaking on 5 uA (dB)", "<= 1.5", "max", TRANSISTORS),
    ("noise_mean", "Input noise to 250 MHz on 5 uA (nA rms)", "<= 120", "max", TRANSISTORS),
    ("m2_level", "M2 at the 1 level over its dark current", ">= 0.5", "min", TRANSISTORS),
    ("light_link", "Bit errors on 0 and 20 uA of ambient light, worst", "0", "max", TRANSISTORS),
    ("light_link_50", "Bit errors on 50 uA of ambient light", "0", "max", TRANSISTORS),
    ("light_pp", "Bit errors at 100 uA pp", "0", "max", TRANSISTORS),
    ("light_mismatch", "Bit errors on 50 uA, 30 samples", "0 at tt", "max", TRANSISTORS),
    ("wake_light", "Wake with 50 uA of ambient light (ns)", "<= 400", "max", TRANSISTORS),
    ("rewake_light", "Wake after 5 ns of PD with 50 uA (ns)", "<= 400", "max", TRANSISTORS),
    ("startup_light", "Start-up with 50 uA (ns)", "<= 400", "max", TRANSISTORS),
    ("dcr_pm", "Light loop phase margin, slow mode, 20 and 50 uA (deg)", ">= 45", "min", TRANSISTORS),
    ("dcr_pm_fast", "Light loop phase margin, fast mode, 50 uA (deg)", ">= 45", "min", TRANSISTORS),
    ("m1_saturation_trim", "M1 margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV)", ">= 50", "min", TRANSISTORS),
    ("post_saturation_trim", "Post-amplifier margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV)", ">= 50", "min", TRANSISTORS),
    ("tail_saturation_trim", "Buffer tail margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV)", ">= 50", "min", TRANSISTORS),
    ("noise_crossing_trim", "Input noise at ff, 1.62 V, 85 C, VTUNE 0.6 and 1.2 V (nA rms)", "<= 120", "max", TRANSISTORS),
    ("wake_trim", "Wake at VTUNE 0.6 and 1.2 V, longest (ns)", "<= 400", "max", TRANSISTORS),
    ("wake_trim_mismatch", "Wake at ff, VTUNE 0.6 V, longest of 30 samples (ns)", "<= 400", "max", TRANSISTORS),
    ("supply_gain_1m", "Supply gain OUT/VDD at 1 MHz", "reported", "max", TRANSISTORS),
    ("supply_gain_100m", "Supply gain OUT/VDD at 100 MHz", "reported", "max", TRANSISTORS),
    ("supply_current", "Supply ripple at the input, 100 MHz (nA per mV)", "reported", "max", TRANSISTORS),
]

# rows on the pending list whose runs give no figure where a wake does not settle: signoff writes
# no value for them, and the table prints "none" at those corners
NO_FIGURE = {"wake_light", "rewake_light", "startup_light"}

LOGIC = [
    ("seq_failures", "Sequencer bench: failed checks", "0", "RTL, Icarus"),
    ("seq_reset", "Sequencer reset test: unknown READY samples", "0", "RTL, Icarus"),
    ("flow_violations", "Routed DRC and antenna violations", "0", "routed, OpenROAD"),
    ("flow_setup", "Worst setup slack, slow and fast, 5 % derate (ns)", ">= 0", "routed, OpenSTA"),
    ("flow_hold", "Worst hold slack, slow and fast, 5 % derate (ns)", ">= 0", "routed, OpenSTA"),
]

# the crossings' configuration, each at its own corner and at three VTUNE points
CROSSING_VTUNE = ["0.67", "0.9", "1.13"]
CROSSINGS = [
    ("ss_lowrc_hot", "slow transistors, low passives, 1.62 V, 85 C", [
        ("crossing_zt", "Transimpedance at 1 MHz (dBOhm)", ">= 66"),
        ("crossing_bw", "-3 dB bandwidth (MHz)", ">= 250"),
        ("crossing_peaking", "Peaking (dB)", "<= 1.5"),
        ("crossing_noise", "Input noise to 250 MHz (nA rms)", "<= 120"),
    ]),
    ("ff_highrc_cold", "fast transistors, high passives, 1.98 V, -40 C", [
        ("crossing_wake", "Wake-up, PD low to 2 % of the dark final value (ns)", "<= 400"),
    ]),
]

MODEL_FIGURES = [
    ("model_bw_mhz", "Model bandwidth (MHz)"),
    ("transistor_bw_mhz", "Transistors' bandwidth, same run (MHz)"),
    ("model_peaking_db", "Model peaking (dB)"),
    ("transistor_peaking_db", "Transistors' peaking, same run (dB)"),
    ("model_noise_na", "Model input noise to 250 MHz (nA rms)"),
    ("transistor_noise_na", "Transistors' input noise, same run (nA rms)"),
    ("eye_noise_pct", "Model eye opening less 7 sigma of noise a side (%)"),
    ("tia_f0_mhz", "TIA f0 (MHz)"),
    ("tia_q", "TIA Q"),
    ("gyrator_zero_mhz", "Gyrator zero (MHz)"),
    ("gyrator_shelf", "Gyrator shelf"),
    ("dc_out_v", "Dark OUT level (V)"),
    ("offset_mv", "Offset estimate, M1 and follower thresholds (mV, 1 sigma)"),
]


def fail(message):
    print(f"doc/table.py: {message}", file=sys.stderr)
    sys.exit(1)


def records(path):
    if not os.path.isfile(path):
        fail(f"no {path}: run signoff first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def read_values(path):
    values = {}
    for record in records(path):
        corner = record["where"].split()[0].rstrip(",")
        # a run that gave no figure (a wake that never settles) is kept as nan, printed "none"
        try:
            value = float(record["value"])
        except ValueError:
            value = float("nan")
        values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def read_points(path):
    """{row: {where: value}}, each point of a row as signoff names it."""
    points = {}
    for record in records(path):
        points.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return points


def number(value):
    if value != value:
        return "none"
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1000:
        return f"{value:.0f}"
    if magnitude >= 100:
        return f"{value:.5g}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def model_figures(folder):
    figures = {}
    for corner in CORNERS:
        log = os.path.join(folder, corner, "command.log")
        if not os.path.isfile(log):
            fail(f"no {log}")
        with open(log) as handle:
            text = handle.read()
        found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M))
        figures[corner] = {name: float(value) for name, value in found.items()}
    return figures


def main(argv):
    build = argv[1] if len(argv) > 1 else os.path.join("build", "signoff")
    values = read_values(os.path.join(build, "gleam-link", "spec", "values.csv"))
    core = read_values(os.path.join(build, "core", "spec", "values.csv"))

    print("| row | limit | on | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row, label, limit, sense, source in ROWS:
        if row not in values and row not in NO_FIGURE:
            fail(f"no row {row} in the gleam-link values")
        found = values.get(row, {})
        if row in NO_FIGURE:
            found = {c: found.get(c, [float("nan")]) for c in CORNERS}
        pick = min if sense == "min" else max
        # a nan, a run with no figure, is the worst of its corner
        worst = lambda found: float("nan") if any(v != v for v in found) else pick(found)
        cells = [number(worst(found[c])) if c in found else "" for c in CORNERS]
        print(f"| {label} | {limit} | {source} | " + " | ".join(cells) + " |")

    print()
    print("| row | limit | on | figure |")
    print("|---|---|---|---|")
    for row, label, limit, source in LOGIC:
        if row not in values or "tt" not in values[row]:
            fail(f"no row {row} in the gleam-link values")
        print(f"| {label} | {limit} | {source} | {number(values[row]['tt'][0])} |")

    print()
    crossing = read_points(os.path.join(build, "crossing", "spec", "values.csv"))
    for corner, title, rows in CROSSINGS:
        print(f"| {title} | limit | on | " + " | ".join(f"VTUNE {v} V" for v in CROSSING_VTUNE) + " |")
        print("|---|---|---|" + "---|" * len(CROSSING_VTUNE))
        for row, label, limit in rows:
            found = crossing.get(row, {})
            wheres = [f"{corner} vtune_nom={v}" for v in CROSSING_VTUNE]
            missing = [w for w in wheres if w not in found]
            if missing:
                fail(f"no {row} at {', '.join(missing)} in the crossing values")
            print(f"| {label} | {limit} | {TRANSISTORS} | " + " | ".join(number(found[w]) for w in wheres) + " |")
        print()

    figures = model_figures(os.path.join(build, "gleam-link", "spec", "model"))
    print("| model figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, label in MODEL_FIGURES:
        missing = [c for c in CORNERS if name not in figures[c]]
        if missing:
            fail(f"the model bench printed no {name} at {', '.join(missing)}")
        print(f"| {label} | " + " | ".join(number(figures[c][name]) for c in CORNERS) + " |")

    print()
    print("| drawn cell | area (um2) | its own row, extracted, at the five corners |")
    print("|---|---|---|")
    for cell, area, row, label in (
            ("gl_tia", "tia_area", "tia_zt", "Zt into the post-amplifier, dBOhm"),
            ("gl_postamp", "postamp_area", "post_gain", "gain at 1 MHz"),
            ("gl_replica", "replica_area", "replica_m2", "M2's current in NB units"),
            ("gl_dcr", "dcr_area", "dcr_source", "light-source current on 20 uA of light, uA"),
            ("gl_bias", "bias_area", "bias_nb_unit", "NB unit current, uA"),
            ("gl_buffer", "buffer_area", "buffer_gain", "gain at 1 MHz into 200 fF"),
            ("gl_rx", "rx_area", "rx_zt", "Zt at 1 MHz of the extracted macro, dBOhm")):
        if area not in core or row not in core:
            fail(f"no {area} or {row} in the core values")
        spread = [v for c in core[row].values() for v in c]
        size = [v for c in core[area].values() for v in c][0]
        print(f"| {cell} | {number(size)} | {label} {number(min(spread))} to {number(max(spread))} |")

if __name__ == "__main__":
    main(sys.argv)
