"""The cells' devices: the specification's four kit devices only, and every res_high_po at a
width that the kit's Magic generator draws (Design review, DR25).

A block places only sky130_fd_pr__nfet_01v8, nfet_01v8_lvt, pfet_01v8 and res_high_po, each MOS
with ad, as, pd and ps, and nothing with m=. A cell that places only blocks (the top) may carry
capacitors: they are its estimated wire loads, not devices; in a block a capacitor is a device.
"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"

RESISTOR = "sky130_fd_pr__res_high_po"
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)  # sky130_fd_pr__res_high_po_0p35 to _5p73
JUNCTIONS = ("ad", "as", "pd", "ps")


class Garbled(Exception):
    pass


def logical_lines(text):
    """Lines without comments, '+' continuations joined, 'k = v' written 'k=v'."""
    lines = []
    for raw_line in text.splitlines():
        line = raw_line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not lines:
                raise Garbled(f"continuation with nothing before it: {raw_line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{cell: [(device, model or None, params)]}, names in lower case."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise Garbled(f"subcircuit inside another or unnamed: {line}")
            current = cells.setdefault(words[1].lower(), [])
        elif head == ".ends":
            if current is None:
                raise Garbled(".ends with no subcircuit open")
            current = None
        elif head.startswith("."):
            raise Garbled(f"card {words[0]} in a cell file")
        elif current is None:
            raise Garbled(f"device outside a subcircuit: {line}")
        else:
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(plain) < 2:
                raise Garbled(f"device with no nodes or no model: {line}")
            model = plain[-1].lower() if head.startswith("x") else None
            current.append((head, model, params))
    if current is not None:
        raise Garbled("a subcircuit is never ended")
    if not cells:
        raise Garbled("no subcircuit")
    return cells


def device_faults(cells, blocks):
    """(cell, device, fault) for each device off the list; blocks are the project's cells."""
    faults = []
    for cell, devices in cells.items():
        places_blocks_only = all(model in blocks for _, model, _ in devices if model)
        for device, model, params in devices:
            if "m" in params:
                faults.append((cell, device, "m= (repeat the instance)"))
            if model is None:
                if not (device.startswith("c") and places_blocks_only):
                    faults.append((cell, device, "not a kit device"))
            elif model in MOS:
                missing = [key for key in JUNCTIONS if key not in params]
                if missing:
                    faults.append((cell, device, "no " + ", ".join(missing)))
            elif model == RESISTOR:
                try:
                    width = float(params["w"])
                except (KeyError, ValueError):
                    faults.append((cell, device, f"width {params.get('w')} is not a number"))
                    continue
                if not any(abs(width - drawn) < 1e-9 for drawn in WIDTHS_UM):
                    faults.append((cell, device, f"w={params['w']} is not drawn by the kit"))
            elif model not in blocks:
                faults.append((cell, device, f"{model} is not on the device list"))
    return faults


def cell_files():
    return sorted(path for path in CELLS.iterdir() if path.is_file())


def project_blocks():
    blocks = set()
    for path in cell_files():
        blocks |= set(subcircuits(path.read_text()))
    return blocks


# THE CELLS

def test_every_listed_cell_has_its_file():
    library = tomllib.loads((ROOT / "signoff" / "receiver.toml").read_text())["library"]
    expected = {f"{cell}.spice" for cell in library["cells"]} | {"gl_rx.spice"}
    assert expected <= {path.name for path in cell_files()}


@pytest.mark.parametrize("path", cell_files(), ids=lambda path: path.name)
def test_cell_devices_are_on_the_list(path):
    assert device_faults(subcircuits(path.read_text()), project_blocks()) == []


# THE CHECK ITSELF

def test_check_catches_the_mim_the_undrawn_width_and_a_capacitor_in_a_block():
    cells = subcircuits((CASES / "devices_off_list.spice").read_text())
    faults = device_faults(cells, set(cells))
    assert sorted((cell, device) for cell, device, _ in faults) == [
        ("gl_offlist", "cideal"), ("gl_offlist", "xcmim"), ("gl_offlist", "xrwide")]
    assert "w=1 is not drawn" in dict(((d, f) for _, d, f in faults))["xrwide"]
    assert "cap_mim_m3_1" in dict(((d, f) for _, d, f in faults))["xcmim"]


def test_check_takes_every_drawable_width_and_no_other():
    for width, drawn in [("0.35", True), ("5.73", True), ("1.4", False), ("20", False),
                         ("1.41u", False)]:
        text = f".subckt gl_r A B\nXR A B B {RESISTOR} w={width} l=2\n.ends gl_r\n"
        assert (device_faults(subcircuits(text), set()) == []) is drawn, width


def test_check_asks_for_junction_areas_and_no_m():
    text = (".subckt gl_m A B\nXM A B A A sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29\n"
            f"XR A B B {RESISTOR} w=1.41 l=2 m=2\n.ends gl_m\n")
    faults = device_faults(subcircuits(text), set())
    assert faults == [("gl_m", "xm", "no pd, ps"), ("gl_m", "xr", "m= (repeat the instance)")]


@pytest.mark.parametrize("path", sorted(CASES.glob("devices_garbled_*.spice")),
                         ids=lambda path: path.name)
def test_garbled_netlist_fails(path):
    with pytest.raises(Garbled):
        subcircuits(path.read_text())


def test_garbled_cases_are_there():
    assert len(list(CASES.glob("devices_garbled_*.spice"))) == 3
