"""Writes small ngspice-format raw files for the measurement tests."""

import numpy as np


def write_raw(path, plotname, names, columns, complex_values=False, binary=True, points=None):
    """One plot; names[0] is the scale. points overrides the header's count (to cut a file)."""
    columns = [np.asarray(column) for column in columns]
    count = len(columns[0]) if points is None else points
    kinds = ["frequency" if plotname.startswith("AC") else "time"] + ["voltage"] * (len(names) - 1)
    lines = [
        "Title: gleam-link test case",
        "Date: test",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {count}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    table = np.column_stack(columns)
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            if complex_values:
                pairs = np.empty(table.shape + (2,))
                pairs[..., 0] = table.real
                pairs[..., 1] = table.imag
                handle.write(pairs.astype("<f8").tobytes())
            else:
                handle.write(table.real.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                for column, value in enumerate(row):
                    text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value.real:.15e}"
                    prefix = f" {index}" if column == 0 else ""
                    handle.write(f"{prefix}\t{text}\n".encode())


def wake_case(folder, kind="good", vdd=1.8, final=0.55, tau=40e-9, edge=200e-9, stop=1.5e-6):
    """op.raw and tran.raw of a wake run.

    kind: good (settles), swapped (PD rises at the edge), dead (bias never starts and the
    operating point sits in the zero-current state), cut (the run ends at 1.2 us with a
    consistent header), ramp (OUT never settles), rewake (settles, then PD is high again from
    1.0 us for 40 ns and OUT restarts from zero; stop should be 2.5 us).
    """
    nb_final, pb_final = 0.75, 1.0
    op_nb, op_pb, op_out = nb_final, pb_final, final
    time = np.linspace(0, 1.2e-6 if kind == "cut" else stop, 3001)
    after = np.clip(time - edge, 0, None)
    pd = np.where(time < edge, vdd, 0.0) if kind != "swapped" else np.where(time < edge, 0.0, vdd)
    nb = np.where(time < edge, 0.0, nb_final * (1 - np.exp(-after / 20e-9)))
    pb = np.where(time < edge, vdd, vdd - (vdd - pb_final) * (1 - np.exp(-after / 20e-9)))
    out = np.where(time < edge, 0.0, final * (1 - np.exp(-after / tau)))
    if kind == "dead":
        nb = np.zeros_like(time)
        pb = np.full_like(time, vdd)
        out = np.full_like(time, 0.02)
        op_nb, op_pb, op_out = 0.0, vdd, 0.02
    if kind == "rewake":
        second, width = 1.0e-6, 40e-9
        pulse = (time >= second) & (time < second + width)
        pd = np.where(pulse, vdd, pd)
        again = np.clip(time - second - width, 0, None)
        out = np.where(time < second, out, np.where(pulse, 0.0, final * (1 - np.exp(-again / tau))))
    if kind == "ramp":
        out = np.where(time < edge, 0.0, final * after / (stop - edge) * 1.5)
    supply = -np.where(time <= edge, 0.5e-6, 2.5e-3)
    write_raw(f"{folder}/op.raw", "Operating Point", ["v(vdd)", "v(out)", "v(xdut.nb)", "v(xdut.pb)",
              "v(xdut.vpost)"], [[vdd], [op_out], [op_nb], [op_pb], [1.2]])
    write_raw(f"{folder}/tran.raw", "Transient Analysis",
              ["time", "v(pd)", "v(out)", "v(xdut.nb)", "v(xdut.pb)", "i(vdd)"],
              [time, pd, out, nb, pb, supply])
    return tau * np.log(1 / 0.02)


def powerup_case(folder, kind="good", vdd=1.8, final=0.38, tau=60e-9, ramp=10e-6, stop=12e-6):
    """op.raw and tran.raw of a power-up run: the supply ramps from 0 V to vdd until ramp.

    kind: good (OUT starts at the ramp's end and settles), early (OUT is within the band before
    the ramp ends), outside (OUT ends 5 % off its .op value), dead (the bias never starts), cut
    (the run ends at 11 us with a consistent header), pd (PD rises during the run).
    """
    nb_final, pb_final = 0.82, 0.58
    time = np.linspace(0, 11e-6 if kind == "cut" else stop, 12001)
    supply = vdd * np.clip(time / ramp, 0, 1)
    alive = np.clip((supply - 1.0) / 0.2, 0, 1)
    nb = nb_final * alive
    pb = supply - (supply - pb_final) * alive
    after = np.clip(time - ramp, 0, None)
    out = np.where(time < ramp, 0.0, final * (1 - np.exp(-after / tau)))
    if kind == "early":
        out = final * np.clip((time - 8e-6) / 1e-6, 0, 1)
    if kind == "outside":
        out = out * 1.05
    if kind == "dead":
        nb = np.zeros_like(time)
        pb = supply.copy()
        out = np.full_like(time, 0.01)
    pd = np.zeros_like(time)
    if kind == "pd":
        pd = np.where((time > 10.5e-6) & (time < 10.6e-6), vdd, 0.0)
    write_raw(f"{folder}/op.raw", "Operating Point", ["v(vdd)", "v(out)", "v(xdut.nb)", "v(xdut.pb)"],
              [[vdd], [final], [nb_final], [pb_final]])
    write_raw(f"{folder}/tran.raw", "Transient Analysis",
              ["time", "v(vdd)", "v(pd)", "v(out)", "v(xdut.nb)", "v(xdut.pb)"],
              [time, supply, pd, out, nb, pb])
    return tau * np.log(1 / 0.02)


def link_out(time, bits, start, unit_interval, delay, edge, dark=0.38, swing=0.048):
    """OUT for bits sent from start, delayed, with linear edges; a 1 pulls it down by swing."""
    level = np.zeros_like(time)
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            begin = start + index * unit_interval + delay
            ramp = np.clip((time - begin) / edge, 0, 1)
            level += ramp if bit else -ramp
            previous = bit
    return dark - swing * level


def link_case(folder, generator, kind="good", flips=(), delay=1.4e-9, swing=0.048,
              stop=740e-9, points=None):
    """sim.raw of a link run on the generator's pattern.

    kind: good, inverted (a 1 pushes OUT up), flat (OUT constant). flips lists bit indices,
    counted from the first bit of the first pattern, that OUT gets wrong. points overrides the
    header's point count, to cut the file.
    """
    bits = list(generator.pattern())
    for index in flips:
        bits[index] = 1 - bits[index]
    time = np.arange(0, stop + 1e-12, 5e-12)
    out = link_out(time, bits, generator.START, generator.UNIT_INTERVAL, delay, generator.EDGE,
                   swing=swing)
    if kind == "inverted":
        out = 2 * 0.38 - out
    if kind == "flat":
        out = np.full_like(time, 0.38)
    write_raw(f"{folder}/sim.raw", "Transient Analysis", ["time", "v(out)"], [time, out],
              points=points)

def tian_case(folder, loop, nodes, freq, gain, z_amp, z_return, volts=1.0, injected=1.0,
              points=None):
    """LOOP_voltage.raw and LOOP_current.raw of Tian's probe on a unilateral loop.

    The amplifier side is z_amp to ground, and its voltage comes back as -gain times itself
    through z_return to the probe's return side, so the return ratio is
    gain * z_amp / (z_amp + z_return). nodes names the amplifier side, the return side and
    the probe source. volts and injected are the two sources' amplitudes (1 V and 1 A in the
    deck); points cuts the voltage run's header as write_raw does.
    """
    amp, ret, probe = nodes
    freq = np.asarray(freq, dtype=float)
    gain, z_amp, z_return = (np.broadcast_to(np.asarray(value, dtype=complex), freq.shape)
                             for value in (gain, z_amp, z_return))
    names = ["frequency", f"v({amp})", f"v({ret})", f"i({probe})"]

    # VOLTAGE RUN
    v_amp = volts / (1 + gain + z_return / z_amp)
    through = -v_amp / z_amp
    write_raw(f"{folder}/{loop}_voltage.raw", "AC Analysis", names,
              [freq, v_amp, v_amp - volts, through], complex_values=True, points=points)

    # CURRENT RUN
    node = injected / (1 / z_amp + (1 + gain) / z_return)
    through = (1 + gain) * node / z_return
    write_raw(f"{folder}/{loop}_current.raw", "AC Analysis", names,
              [freq, node, node, through], complex_values=True)
    return gain * z_amp / (z_amp + z_return)


def level_case(folder, kind="good", m2=(72.0, 54.0, 36.0), vdd=1.62):
    """dark.raw, mean.raw and one.raw of a level run: M2's current m2 (uA) at 0, 5 and 10 uA.

    kind: good; swapped (the mean's and the 1 level's files exchanged); dead (NB at VSS at the
    1 level); unheld (VLSF 20 mV lower at the 1 level); inverted (TOUT falls with the light);
    missing (no one.raw).
    """
    idc = [0.0, 5.0, 10.0]
    tout = [0.30, 0.30, 0.325]
    vlsf = [0.12, 0.13, 0.13]
    nb = [0.83, 0.83, 0.83]
    if kind == "dead":
        nb[2] = 0.0
    if kind == "unheld":
        vlsf[2] = 0.11
    if kind == "inverted":
        tout[2] = 0.275
    names = ["v(xdut.nb)", "idc_ua", "m2_ua", "v(vdd)", "v(xdut.pb)", "v(xdut.tout)",
             "v(xdut.vpost)", "v(xdut.vlsf)"]
    files = ["dark", "mean", "one"]
    if kind == "swapped":
        files = ["dark", "one", "mean"]
    for index, name in enumerate(files):
        if kind == "missing" and name == "one":
            continue
        write_raw(f"{folder}/{name}.raw", "Operating Point", names,
                  [[nb[index]], [idc[index]], [m2[index]], [vdd], [0.34], [tout[index]], [1.2],
                   [vlsf[index]]])
