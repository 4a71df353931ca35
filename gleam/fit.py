"""The model bench: block runs at one corner, the model's parameters from them, and its figures.

Run as `python3 -m gleam.fit` from signoff's command bench `model` (it reads $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_TEMP and $SIGNOFF_VDD) or by hand with --header,
--netlist, --dir, --temp and --vdd. Three ngspice runs, each in the run folder:

1. receiver.sp, the whole receiver as in the ac and noise benches: its .op gives every block's
   bias and port voltages, its AC and .noise are the transistors' own figures that the model is
   compared with.
2. blocks.sp, each block alone with its ports held at those voltages: the .op of its devices
   (found by the nets they touch, so schematic and extracted cells read alike) gives g_m, g_ds and
   the currents; AC runs that drive each kind of port in turn (IIN, TOUT, VPOST, OUT, NB, PB), at
   1 kHz and at 100 MHz, give each block's admittance matrix, G from the first, C from the second.
3. noise.sp, the blocks alone again, each output free and loaded as in the receiver: the output
   noise of the post-amplifier, the buffer, the replica's VLS line and the bias lines.

Printed: model_bw_mhz, bw_error_pct (|model - transistors| / transistors), the peaking and noise
beside their transistor figures, eye_opening_pct (PRBS7, 400 Mb/s, 10 uA pp), and the model's own
parameters (TIA f0 and Q, the gyrator's zero and shelf, the buffer pole, the DC level and offset).
Any failed run, missing vector or block whose free DC point leaves the receiver's exits non-zero.
"""

import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from gleam import model, netlist, raw
from gleam.measure import MeasureError, band_power, bandwidth, level_db, peaking

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_LOW = 1e3          # conductances are read here
F_CAP = 100e6        # capacitances are read here
DC_TOLERANCE = 0.02  # V: a free block's DC point must match the receiver's this closely
NOISE_STOP = 250e6   # the specification's noise band
BIAS_LIVE = 0.4      # V: NB below this is the beta multiplier's zero-current state
EYE_BITS_PER_S = 400e6
EYE_PP = 10e-6
EYE_EDGE = 200e-12


class FitError(RuntimeError):
    """A block run that failed or gave nothing the model can take."""


# RUNS

def run_ngspice(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    notes = os.path.join(folder, name.replace(".sp", ".err"))
    with open(log, "w") as out, open(notes, "w") as err:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=out, stderr=err)
    with open(log) as handle:
        output = handle.read()
    with open(notes) as handle:
        errors = handle.read()
    if result.returncode != 0 or re.search(r"^\s*error", output + errors, re.I | re.M):
        raise FitError(f"{name} failed (exit {result.returncode}); see {log} and {notes}")
    return output


def includes(header, cells, receiver=False):
    """The corner, the cells and the supplies; the top level and the bench's photodiode and
    load only for the whole receiver."""
    text = f".include {header}\n.include {cells}\n.include {ROOT}/benches/supply.spice\n"
    if receiver:
        return text + (f".include {ROOT}/cells/gl_rx.spice\n"
                       f".include {ROOT}/benches/common.spice\n")
    # the bench's controls (VTUNE's nominal value) without its photodiode and load
    with open(os.path.join(ROOT, "benches", "common.spice")) as handle:
        return text + "".join(line for line in handle if line.lower().startswith(".param"))


RECEIVER_NODES = ["iin", "out", "xdut.tout", "xdut.vpost", "xdut.nb", "xdut.pb", "xdut.vlsf",
                  "xdut.pg", "xdut.vls", "xdut.rt"]


def receiver_deck(header, cells):
    saved = " ".join(f"v({node})" for node in RECEIVER_NODES)
    return f"""gleam-link model: the whole receiver, the reference for the model
{includes(header, cells, receiver=True)}
vpd pd 0 0
ipd pda 0 dc 0 ac 1
xdut vdd 0 iin out pd vtune gl_rx
.control
set num_threads=1
op
write receiver_op.raw {saved}
ac dec 40 1k 10g
write receiver_ac.raw v(out) v(xdut.tout) v(xdut.vpost)
noise v(out) ipd dec 40 10k 300meg
setplot noise1
write receiver_noise.raw inoise_spectrum
.endc
.end
"""


# Devices by the nets they touch: (cell, gate net, the other two nets, model part)
ROLES = {
    "input": ("gl_tia", "iin", {"tout", "vss"}, "nfet"),
    "load": ("gl_tia", "pb", {"tout", "vdd"}, "pfet"),
    "source": ("gl_tia", "vls", {"iin", "ls"}, "pfet"),
    "sink": ("gl_tia", "nb", {"iin", "sk"}, "nfet_01v8_lvt"),
    "post": ("gl_postamp", "tout", {"vpost", "s"}, "pfet"),
    "m1": ("gl_postamp", "g1", {"y", "vss"}, "nfet"),
    "m2": ("gl_postamp", "y", {"vpost", "d2"}, "pfet"),
    "follower": ("gl_buffer", "vpost", {"vdd", "out"}, "nfet_01v8_lvt"),
}
INSTANCE = {"gl_tia": "xt", "gl_postamp": "xp", "gl_buffer": "xb"}


def find_devices(text):
    """{role: [(ngspice path of the device's model instance, model name)]}."""
    cells = netlist.subcircuits(text)
    found = {}
    for role, (cell, gate, others, kind) in ROLES.items():
        if cell not in cells:
            raise FitError(f"the netlist has no cell {cell}")
        devices = []
        for device, nodes, model_name in cells[cell][1]:
            lower = [node.lower() for node in nodes]
            name = model_name.lower()
            if len(lower) != 4 or kind not in name or not name.startswith("sky130_fd_pr__"):
                continue
            if kind == "nfet" and "lvt" in name:
                continue
            if lower[1] == gate and {lower[0], lower[2]} == others:
                devices.append((f"@m.{INSTANCE[cell]}.{device.lower()}.m{name}", name))
        if not devices:
            raise FitError(f"no {role} device ({cell}: gate {gate}, channel {sorted(others)})")
        found[role] = devices
    return found


# Each block alone, its ports held by sources: fixture letter, the block's instance line, and
# its held ports as (model node, the receiver's node that gives its DC level).
FIXTURES = {
    # gl_dcr loads IIN (its light source, off in the dark) and TOUT (its input), so it counts
    # with the TIA; its RT input is held at the replica's level
    "t": ("xt vdd 0 t_iin t_iin t_tout pd pdb t_pb t_nb t_vls gl_tia\n"
          "xtd vdd 0 pd pdb t_nb t_pb t_tout t_rt t_vls t_dvlsf t_iin t_vdc gl_dcr",
          [("iin", "iin"), ("tout", "xdut.tout"), ("nb", "xdut.nb"), ("pb", "xdut.pb")]),
    # the replica hangs on the post-amplifier's PG line, as in the receiver, and its VLS line
    # reaches the main level shift through gl_dcr's filter, whose loop rests off (TOUT = RT)
    "p": ("xp vdd 0 p_tout p_vpost pd pdb p_nb vtune ppg gl_postamp\n"
          "xr vdd 0 pd pdb p_nb p_pb ppg rvls rvls rrt gl_replica\n"
          "xd vdd 0 pd pdb p_nb p_pb rrt rrt rvls rvlsf d_iin d_vdc gl_dcr\n"
          "vd_iin d_iin 0 dc 0.8",
          [("tout", "xdut.tout"), ("vpost", "xdut.vpost"), ("nb", "xdut.nb"), ("pb", "xdut.pb")]),
    "b": ("xb vdd 0 b_vpost b_out pd pdb b_nb gl_buffer",
          [("vpost", "xdut.vpost"), ("out", "out"), ("nb", "xdut.nb")]),
    "g": ("xg vdd 0 pd pdb g_nb g_pb gl_bias",
          [("nb", "xdut.nb"), ("pb", "xdut.pb")]),
}


def blocks_deck(header, cells, op, devices):
    prints = []
    for role, entries in devices.items():
        for path, _ in entries:
            for quantity in ("gm", "gds", "gmbs", "id"):
                prints.append(f"print {path}[{quantity}]")
    lines = []
    sources = []
    for letter, (instance, ports) in FIXTURES.items():
        for port, origin in ports:
            lines.append(f"v{letter}_{port} {letter}_{port} 0 dc {op[origin]} ac 0")
            sources.append((letter, port))
        lines.append(instance)
    saved = " ".join(f"i(v{letter}_{port})" for letter, port in sources) + " v(xp.y)"
    runs = []
    for port in model.NODES:
        driven = [f"v{letter}_{name}" for letter, name in sources if name == port]
        if not driven:
            continue
        runs += [f"alter {source} acmag=1" for source in driven]
        for label, freq in (("low", F_LOW), ("cap", F_CAP)):
            runs.append(f"ac lin 1 {freq:g} {freq:g}")
            runs.append(f"write blocks_{port}_{label}.raw {saved}")
        runs += [f"alter {source} acmag=0" for source in driven]
    body = "\n".join(lines)
    control = "\n".join(prints + ["print v(xt.ls) v(xt.sk) v(xp.s) v(xp.y) v(xp.g1) v(rvlsf)"]
                         + runs)
    return f"""gleam-link model: each block alone, its ports held at the receiver's operating point
{includes(header, cells)}
vpd pd 0 0
vpdb pdb 0 {{vdd}}
vt_vls t_vls 0 {op['xdut.vlsf']}
vt_rt t_rt 0 {op['xdut.rt']}
{body}
.control
set num_threads=1
op
{control}
.endc
.end
"""


# block noise runs: (file name, output node, the analysis's nominal input source)
NOISE_RUNS = [("post", "po", "vpi"), ("buffer", "bo", "vbi"), ("replica", "rvlsf", "vrnb"),
              ("nb", "gnb", "vgpd"), ("pb", "gpb", "vgpd")]


def noise_deck(header, cells, op, c_vpost, c_load):
    v = op
    # each noise analysis leaves a spectrum plot and a total plot: noise1 and noise2, noise3 ...
    runs = "\n".join(f"noise v({node}) {source} dec 40 10k 10g\nsetplot noise{2 * index + 1}\n"
                     f"write noise_{name}.raw onoise_spectrum"
                     for index, (name, node, source) in enumerate(NOISE_RUNS))
    return f"""gleam-link model: the output noise of each block alone, its output free and loaded
{includes(header, cells)}
vpd pd 0 0
vpdb pdb 0 {{vdd}}
* post-amplifier: TOUT held; VPOST free, loaded by the buffer's input and its wire; the replica
* on its PG line as in the receiver, the replica's NB and PB held
vpi pi 0 dc {v['xdut.tout']} ac 1
vpnb pnb 0 {v['xdut.nb']}
vrnb rnb 0 dc {v['xdut.nb']} ac 1
vrpb rpb 0 {v['xdut.pb']}
xp vdd 0 pi po pd pdb pnb vtune ppg gl_postamp
xr vdd 0 pd pdb rnb rpb ppg rvls rvls rrt gl_replica
xd vdd 0 pd pdb rnb rpb rrt rrt rvls rvlsf diin dvdc gl_dcr
vdiin diin 0 dc {v['iin']}
cpo po 0 {c_vpost:g}
* buffer: VPOST held, OUT into its load
vbi bi 0 dc {v['xdut.vpost']} ac 1
vbnb bnb 0 {v['xdut.nb']}
xb vdd 0 bi bo pd pdb bnb gl_buffer
cbo bo 0 {c_load:g}
* bias: free, unloaded; its PD is a source of its own, the noise analysis's nominal input
vgpd gpd 0 dc 0 ac 1
xbias vdd 0 gpd pdb gnb gpb gl_bias
.control
set num_threads=1
op
print v(po) v(rvlsf) v(gnb) v(gpb)
{runs}
.endc
.end
"""


# READING

def printed(output):
    """name = value lines that ngspice's print wrote, names in lower case."""
    values = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def one_point(folder, name):
    plot = raw.read(os.path.join(folder, name))[-1]
    if len(plot) != 1:
        raise FitError(f"{name} has {len(plot)} points, not 1")
    return plot


def spectrum(folder, name, freq):
    plot = raw.plot_named(raw.read(os.path.join(folder, name)), "Noise Spectral")
    if len(plot.scale) != len(freq) or not np.allclose(plot.scale, freq, rtol=1e-6):
        raise FitError(f"{name} is not on the model's frequency grid")
    return plot.find("onoise_spectrum") ** 2


def device_sum(values, devices, role, quantity, absolute=False):
    total = 0.0
    for path, _ in devices[role]:
        key = f"{path}[{quantity}]"
        if key not in values:
            raise FitError(f"the block run printed no {key}")
        total += abs(values[key]) if absolute else values[key]
    return total


def divider_ratio(text):
    """k of the post-amplifier's divider: the share of its equal resistor units from G1 to VSS.

    The units are traced through nets that only resistors touch, from G1 to VPOST and from G1
    to VSS, so that the schematic and the extracted cell read alike.
    """
    cells = netlist.subcircuits(text)
    if "gl_postamp" not in cells:
        raise FitError("the netlist has no cell gl_postamp")
    resistors = [[n.lower() for n in nodes[:2]] for device, nodes, model_name in cells["gl_postamp"][1]
                 if "res_" in model_name.lower() and nodes[0].lower() != nodes[1].lower()]
    touched = {}
    for device, nodes, model_name in cells["gl_postamp"][1]:
        if "fet" in model_name.lower():
            for n in nodes:
                touched[n.lower()] = True

    def units(start, end):
        # shortest resistor path through inner nets that no transistor touches
        frontier, seen, steps = {start}, {start}, 0
        while frontier:
            steps += 1
            reached = set()
            for a, b in resistors:
                for here, there in ((a, b), (b, a)):
                    if here in frontier and there not in seen:
                        if there == end:
                            return steps
                        if there not in touched and there not in ("vpost", "vss", "g1"):
                            reached.add(there)
            seen |= reached
            frontier = reached
        raise FitError(f"no resistor path from {start} to {end} in gl_postamp")

    low, high = units("g1", "vss"), units("g1", "vpost")
    return low / (low + high)


def node(values, name):
    key = f"v({name})"
    if key not in values:
        raise FitError(f"the block run printed no {key}")
    return values[key]


# THE FIT

def fit(folder, header, cells_path, temp, vdd):
    with open(cells_path) as handle:
        cells_text = handle.read()
    with open(os.path.join(ROOT, "benches", "common.spice")) as handle:
        common_text = handle.read()

    # 1 the receiver
    run_ngspice(folder, "receiver.sp", receiver_deck(header, cells_path))
    op_plot = raw.read(os.path.join(folder, "receiver_op.raw"))[-1]
    op = {name: float(np.real(op_plot.find(f"v({name})")[0])) for name in RECEIVER_NODES}
    # a failed .op can leave the beta multiplier in its zero-current state (Design failures,
    # Open hazard): a dead receiver gives nothing to compare the model with
    if not op["xdut.nb"] >= BIAS_LIVE:
        raise FitError(f"the receiver's .op found NB at {op['xdut.nb']:.3f} V: its bias is dead")
    ac_plot = raw.plot_named(raw.read(os.path.join(folder, "receiver_ac.raw")), "AC")
    freq = np.real(ac_plot.scale)
    zt_transistors = ac_plot.find("v(out)")
    noise_plot = raw.plot_named(raw.read(os.path.join(folder, "receiver_noise.raw")),
                                "Noise Spectral")
    inoise = noise_plot.find("inoise_spectrum")

    # the bench's fixed capacitors, and the wiring's from the extracted gl_wires
    caps = capacitors(common_text, None)
    wires = wire_capacitance(cells_text)
    c_load = caps["cload"] + wires["out"]
    r_pd = resistor(common_text, "rpd")

    # 2 each block alone
    devices = find_devices(cells_text)
    output = run_ngspice(folder, "blocks.sp", blocks_deck(header, cells_path, op, devices))
    values = printed(output)
    w_cap = 2 * math.pi * F_CAP
    runs = {}
    for port in model.NODES:
        runs[port] = (one_point(folder, f"blocks_{port}_low.raw"),
                      one_point(folder, f"blocks_{port}_cap.raw"))

    def y(letter, into, driven, label):
        # the current into the block at held port `into` per volt at port `driven`
        plot = runs[driven][0 if label == "low" else 1]
        source = f"v{letter}_{into}"
        return -complex(plot.find(f"i({source})", f"{source}#branch")[0])

    # every block's ports as conductances (1 kHz) and capacitances (100 MHz)
    blocks = {}
    for letter, (_, ports) in FIXTURES.items():
        names = [port for port, _ in ports]
        g = [[y(letter, m, n, "low").real for n in names] for m in names]
        c = [[y(letter, m, n, "cap").imag / w_cap for n in names] for m in names]
        blocks[letter] = {"ports": names, "g": g, "c": c}

    p = {"temp": temp, "c_pd": caps["cpd"], "r_pd": r_pd, "c_wiin": wires["iin"],
         "c_wtout": wires["tout"], "c_wpost": wires["vpost"], "c_load": c_load, "blocks": blocks}

    # the gyrator, taken out of the post-amplifier's VPOST entry: Y per volt at VPOST is
    # -k g_m1 / (G_Y + s C_Y)
    p["gm1"] = device_sum(values, devices, "m1", "gm")
    p["gm2"] = device_sum(values, devices, "m2", "gm")
    p["k"] = node(values, "xp.g1") / op["xdut.vpost"]
    p["k_units"] = divider_ratio(cells_text)
    ratio_low = complex(runs["vpost"][0].find("v(xp.y)")[0])
    ratio_cap = complex(runs["vpost"][1].find("v(xp.y)")[0])
    p["r_y"] = 1.0 / (-p["k"] * p["gm1"] / ratio_low).real
    p["c_y"] = (-p["k"] * p["gm1"] / ratio_cap).imag / w_cap
    post = blocks["p"]
    at = post["ports"].index("vpost")
    post["g"][at][at] -= p["gm2"] * (1 - ratio_low.real)
    post["c"][at][at] -= (p["gm2"] * (1 - ratio_cap)).imag / w_cap

    # the TIA's named elements, for f0, Q and the noise
    tia = blocks["t"]
    i, o = tia["ports"].index("iin"), tia["ports"].index("tout")
    p["g_f"] = -tia["g"][i][o]
    p["c_f"] = -tia["c"][i][o]
    p["gm_n"] = device_sum(values, devices, "input", "gm")
    p["g_o"] = tia["g"][o][o] - p["g_f"]
    p["c_in"] = tia["c"][i][i] - p["c_f"]
    p["c_o"] = tia["c"][o][o] - p["c_f"]
    p["c_ip"] = post["c"][post["ports"].index("tout")][post["ports"].index("tout")]
    p["gm_l"] = device_sum(values, devices, "load", "gm")
    i_load = device_sum(values, devices, "load", "id", absolute=True)
    i_input = device_sum(values, devices, "input", "id", absolute=True)
    i_rf = (op["xdut.tout"] - op["iin"]) * p["g_f"]
    p["g_pd"] = (i_load - i_input - i_rf) / op["xdut.tout"]
    p["gm_ls"] = device_sum(values, devices, "source", "gm")
    i_ls = device_sum(values, devices, "source", "id", absolute=True)
    p["r_ls"] = (vdd - node(values, "xt.ls")) / i_ls
    p["gm_sk"] = device_sum(values, devices, "sink", "gm")
    i_sk = device_sum(values, devices, "sink", "id", absolute=True)
    p["r_sk"] = node(values, "xt.sk") / i_sk

    # the buffer
    buffer = blocks["b"]
    out = buffer["ports"].index("out")
    p["gm_b"] = device_sum(values, devices, "follower", "gm")
    p["g_b"] = buffer["g"][out][out]
    p["c_b"] = buffer["c"][out][out] + c_load
    p["c_ib"] = buffer["c"][0][0]
    p["vgs1"] = node(values, "xp.g1")
    p["vgs_b"] = op["xdut.vpost"] - op["out"]

    check_dc("the replica's VLS", node(values, "rvlsf"), op["xdut.vlsf"])


    # 3 block noise on the model's grid
    nfreq = np.logspace(4, 10, 6 * 40 + 1)
    output = run_ngspice(folder, "noise.sp", noise_deck(header, cells_path, op,
                                                       p["c_ib"] + wires["vpost"], c_load))
    dc = printed(output)
    check_dc("the post-amplifier's VPOST", node(dc, "po"), op["xdut.vpost"])
    check_dc("the replica's VLS", node(dc, "rvlsf"), op["xdut.vlsf"])
    check_dc("the bias line NB", node(dc, "gnb"), op["xdut.nb"])
    check_dc("the bias line PB", node(dc, "gpb"), op["xdut.pb"])
    spectra = {
        "vpost": spectrum(folder, "noise_post.raw", nfreq),
        "out": spectrum(folder, "noise_buffer.raw", nfreq),
        "vls": spectrum(folder, "noise_replica.raw", nfreq),
        "nb": spectrum(folder, "noise_nb.raw", nfreq),
        "pb": spectrum(folder, "noise_pb.raw", nfreq),
    }

    # sizes for the offset: M1's units and the follower
    p["sigma_vt1"], p["sigma_vtb"] = mismatch(cells_text, devices)
    return p, {"freq": freq, "zt": zt_transistors, "noise_freq": np.real(noise_plot.scale),
               "inoise": inoise, "out": op["out"]}, nfreq, spectra


def check_dc(what, found, expected):
    if not abs(found - expected) <= DC_TOLERANCE:
        raise FitError(f"{what} sits at {found:.4f} V alone and at {expected:.4f} V in the "
                       f"receiver: the block run is not the receiver's operating point")


def capacitors(text, cell):
    """{name: farads} of the C elements at the top of a file, or inside one subcircuit."""
    found = {}
    inside = cell is None
    for line in netlist._lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = cell is not None and words[1].lower() == cell
        elif head == ".ends":
            inside = cell is None
        elif inside and head.startswith("c") and len(words) >= 4:
            found[head] = spice_number(words[3])
    return found


def wire_capacitance(text, nets=("iin", "tout", "vpost", "out")):
    """{net: farads} of the extracted gl_wires on each signal net: every capacitor at the net, to
    the substrate or to another net (held still by the model), counts in full."""
    cells = netlist.subcircuits(text)
    if "gl_wires" not in cells:
        raise FitError("the netlist has no cell gl_wires: list it in the model bench's cells")
    ports = [port.lower() for port in cells["gl_wires"][0]]
    found = {net: 0.0 for net in nets}
    for net in nets:
        if net not in ports:
            raise FitError(f"gl_wires has no port {net}")
    for name, nodes, value in capacitor_elements(text, "gl_wires"):
        for node_name in {node_name.lower() for node_name in nodes}:
            if node_name in found:
                found[node_name] += value
    return found


def capacitor_elements(text, cell):
    """(name, [node, node], farads) of the C elements inside one subcircuit."""
    found, inside = [], False
    for line in netlist._lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c") and len(words) >= 4:
            found.append((head, words[1:3], spice_number(words[3])))
    return found


def resistor(text, name):
    for line in netlist._lines(text):
        words = line.split()
        if words[0].lower() == name:
            return spice_number(words[3])
    raise FitError(f"no resistor {name}")


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise FitError(f"unreadable value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def mismatch(text, devices):
    """Threshold sigmas of M1 (its units drawn apart) and the follower, from the kit's terms."""
    slopes = kit_mismatch()
    sizes = {}
    cell = None
    for line in netlist._lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            cell = INSTANCE.get(words[1].lower())
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if cell and "w" in params and "l" in params:
            sizes[(cell, words[0].lower())] = (spice_number(params["w"]), spice_number(params["l"]))

    def sigma(role, slope):
        parts = []
        for path, _ in devices[role]:
            _, instance, device = path.split(".")[:3]
            w, l = sizes[(instance, device)]
            parts.append(model.pelgrom(slope, w, l))
        # units in parallel, each its own draw: the mean of their thresholds
        return math.sqrt(sum(s * s for s in parts)) / len(parts)

    return (sigma("m1", slopes["sky130_fd_pr__nfet_01v8"]),
            sigma("follower", slopes["sky130_fd_pr__nfet_01v8_lvt"]))


def kit_mismatch():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                        "combined", "continuous", "models_global.spice")
    slopes = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\+\s*sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)", line)
            if match:
                slopes[match.group(1)] = float(match.group(2))
    for name in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"):
        if name not in slopes:
            raise FitError(f"the kit's {path} has no threshold mismatch term for {name}")
    return slopes


# FIGURES

def prbs7_bits():
    path = os.path.join(ROOT, "benches", "prbs7.py")
    spec = importlib.util.spec_from_file_location("prbs7", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    bits = module.pattern()
    return bits[:module.PERIOD]


def figures(p, reference, nfreq, spectra):
    freq = reference["freq"]
    zt = model.transimpedance(freq, p)
    bw_model = bandwidth(freq, zt) / 1e6
    bw_transistors = bandwidth(freq, reference["zt"]) / 1e6
    peak_model = peaking(freq, zt)
    peak_transistors = peaking(freq, reference["zt"])

    parts = model.noise_density(nfreq, p, spectra)
    total = sum(parts.values())
    noise_model = model.integrate(nfreq, total, NOISE_STOP) * 1e9
    noise_transistors = math.sqrt(band_power(reference["noise_freq"], reference["inoise"] ** 2,
                                             NOISE_STOP)) * 1e9
    out_sigma = math.sqrt(float(np.trapezoid(total * np.abs(model.transimpedance(nfreq, p)) ** 2,
                                             nfreq)))

    bits = prbs7_bits()
    samples = 64
    time, current, out = model.periodic_response(
        bits, 1 / EYE_BITS_PER_S, EYE_EDGE, EYE_PP, lambda f: model.transimpedance(f, p), samples)
    opening, noisy, phase = model.eye_opening(out, bits, samples, out_sigma)

    f0, q = model.tia_poles(p)
    zero, shelf = model.gyrator_zero(p)
    dc_model = model.dc_output(p)
    result = {
        "model_bw_mhz": bw_model,
        "transistor_bw_mhz": bw_transistors,
        "bw_error_pct": 100 * abs(bw_model - bw_transistors) / bw_transistors,
        "model_zt_dbohm": level_db(freq, zt, 1e6),
        "transistor_zt_dbohm": level_db(freq, reference["zt"], 1e6),
        "model_peaking_db": peak_model,
        "transistor_peaking_db": peak_transistors,
        "model_noise_na": noise_model,
        "transistor_noise_na": noise_transistors,
        "noise_error_pct": 100 * abs(noise_model - noise_transistors) / noise_transistors,
        "eye_opening_pct": 100 * opening,
        "eye_noise_pct": 100 * noisy,
        "out_noise_mv": out_sigma * 1e3,
        "tia_f0_mhz": f0 / 1e6,
        "tia_q": q,
        "gyrator_zero_mhz": zero / 1e6,
        "gyrator_shelf": shelf,
        "zero_ratio": zero / f0,
        "buffer_pole_mhz": model.buffer_pole(p) / 1e6,
        "dc_out_v": dc_model,
        "dc_error_mv": 1e3 * abs(dc_model - reference["out"]),
        "offset_mv": 1e3 * model.offset_sigma(p),
    }
    for name, density in parts.items():
        result[f"noise_{name}_na"] = model.integrate(nfreq, density, NOISE_STOP) * 1e9
    eye = {"time": time, "current": current, "out": out, "bits": np.asarray(bits),
           "samples": samples, "phase": phase, "sigma": out_sigma}
    return result, eye


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temp", type=float,
                        default=float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None)
    parser.add_argument("--vdd", type=float,
                        default=float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None)
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist", "temp", "vdd"):
        if getattr(args, name) in (None, ""):
            print(f"gleam.fit: no --{name} (nor its SIGNOFF_ variable)", file=sys.stderr)
            return 2
    try:
        params, reference, nfreq, spectra = fit(os.path.abspath(args.dir), args.header,
                                                args.netlist, args.temp, args.vdd)
        result, eye = figures(params, reference, nfreq, spectra)
    except (FitError, MeasureError, raw.RawError, KeyError, ValueError, OSError) as error:
        print(f"gleam.fit: {error}", file=sys.stderr)
        return 1
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        print(f"gleam.fit: no finite value for {', '.join(bad)}", file=sys.stderr)
        return 1
    with open(os.path.join(args.dir, "params.json"), "w") as handle:
        json.dump(params, handle, indent=1, sort_keys=True)
    np.savez(os.path.join(args.dir, "eye.npz"), **eye)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
