"""Devices of a subcircuit picked by the nets they touch, for the noise bench's share figures.

Extraction renumbers a drawn cell's devices (X0, X1, ...) but keeps the schematic's net names,
so a group of noise sources is named by its nets, not by its devices: `xtia/LS` is every device
of instance xtia with a terminal on net LS, together with the resistors in series behind it (a
chain continues through an inner net that only resistors touch, and stops at a port or at any
other device).
"""

import re

# Element letters that carry no noise of their own; extraction adds capacitors to every net.
QUIET = ("c", "l", "v", "e", "g", "f", "h", "k")


class NetlistError(Exception):
    pass


def _lines(text):
    """Logical lines: comments dropped, '+' continuations joined."""
    lines = []
    for raw_line in text.splitlines():
        line = raw_line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, [(device, nodes, model)])}, names in lower case."""
    cells = {}
    current = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = (words[2:], [])
            cells[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            if head.startswith("x"):
                nodes, model = plain[:-1], plain[-1]
            else:
                nodes, model = plain[:2], ""
            current[1].append((words[0], nodes, model))
    return cells


def _is_resistor(device, model):
    return device.lower().startswith("r") or "res_" in model.lower()


def _ends(device, nodes, model):
    """A resistor's two ends (not its body's bulk), or every terminal of another device."""
    return nodes[:2] if _is_resistor(device, model) else nodes


def devices_on(cells, cell, seeds):
    """Names of the devices of `cell` on any of the `seeds` nets, with their resistor chains."""
    if cell.lower() not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    ports, devices = cells[cell.lower()]
    ports = {port.lower() for port in ports}
    noisy = [(d, [n.lower() for n in nodes], m) for d, nodes, m in devices
             if not d.lower().startswith(QUIET)]
    touching = {}
    for entry in noisy:
        for node in set(_ends(*entry)):
            touching.setdefault(node, []).append(entry)

    chosen = {}
    frontier = []
    for seed in seeds:
        found = touching.get(seed.lower(), [])
        if not found:
            raise NetlistError(f"no device of {cell} touches net {seed}")
        for entry in found:
            if entry[0] not in chosen:
                chosen[entry[0]] = entry
                frontier.append(entry)
    while frontier:
        device, nodes, model = frontier.pop()
        if not _is_resistor(device, model):
            continue
        for node in nodes[:2]:
            if node in ports:
                continue
            neighbours = touching.get(node, [])
            if all(_is_resistor(d, m) for d, _, m in neighbours):
                for entry in neighbours:
                    if entry[0] not in chosen:
                        chosen[entry[0]] = entry
                        frontier.append(entry)
    return sorted(chosen)


def instance_cell(cells, parent, instance):
    """The subcircuit that `instance` of `parent` instantiates."""
    if parent.lower() not in cells:
        raise NetlistError(f"no subcircuit {parent} in the netlist")
    for device, _, model in cells[parent.lower()][1]:
        if device.lower() == instance.lower():
            return model
    raise NetlistError(f"{parent} has no instance {instance}")


def net_patterns(text, top, selector):
    """Noise-vector name parts ('xdut.xtia.x12.') for a selector INSTANCE/NET of subcircuit top,
    whose instance in the bench is xdut."""
    instance, _, net = selector.partition("/")
    if not instance or not net or not re.fullmatch(r"[\w.]+", instance):
        raise NetlistError(f"bad net selector '{selector}'")
    cells = subcircuits(text)
    cell = instance_cell(cells, top, instance)
    return [f"xdut.{instance}.{device}.".lower()
            for device in devices_on(cells, cell, [net])]
