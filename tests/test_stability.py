import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from gleam import stability
from tests.cases.rawgen import tian_case, write_raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQ = np.logspace(1, 11, 401)
TIA = ("iin", "rfi", "vtia_probe")


# KNOWN LOOPS

def two_pole(freq, dc_gain, first, second):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def two_pole_margin(dc_gain, first, second):
    """Unity-gain frequency and phase margin of a two-pole loop, in closed form."""
    a, b = first ** 2, second ** 2
    linear = 1 / a + 1 / b
    square = (-linear + np.sqrt(linear ** 2 - 4 * (1 - dc_gain ** 2) / (a * b))) * a * b / 2
    unity = np.sqrt(square)
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


PLACEMENTS = [(11.0, 30e6, 3e9), (100.0, 1e6, 50e6)]


def run(argv, capsys):
    code = stability.main(argv)
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, err


def tia_two_pole(folder, dc_gain, first, second, **options):
    """Probe runs of a TIA-like loop: the input pole from Rf and the input capacitance,
    the second pole in the amplifier."""
    r_amp, r_return = 100e3, 5e3
    c_amp = (r_amp + r_return) / (2 * np.pi * first * r_amp * r_return)
    gain = dc_gain * (r_amp + r_return) / r_amp / (1 + 1j * FREQ / second)
    z_amp = r_amp / (1 + 2j * np.pi * FREQ * r_amp * c_amp)
    return tian_case(folder, "tia", TIA, FREQ, gain, z_amp, r_return, **options)


# PHASE MARGIN

@pytest.mark.parametrize("dc_gain, first, second", PLACEMENTS)
def test_two_pole_phase_margin(dc_gain, first, second):
    unity, margin = two_pole_margin(dc_gain, first, second)
    found, at = stability.phase_margin(FREQ, two_pole(FREQ, dc_gain, first, second))
    assert found == pytest.approx(margin, abs=1.0)
    assert at == pytest.approx(unity, rel=0.01)


def test_placements_differ():
    margins = [two_pole_margin(*placement)[1] for placement in PLACEMENTS]
    assert margins[0] > 75 and margins[1] < 40


def test_three_poles_past_180_degrees():
    dc_gain, pole = 30.0, 1e6
    unity = pole * np.sqrt(dc_gain ** (2 / 3) - 1)
    margin = 180 - 3 * np.degrees(np.arctan(unity / pole))
    loop = dc_gain / (1 + 1j * FREQ / pole) ** 3
    found, at = stability.phase_margin(FREQ, loop)
    assert margin < -30
    assert found == pytest.approx(margin, abs=1.0)
    assert at == pytest.approx(unity, rel=0.01)


def test_sign_error_is_caught():
    loop = two_pole(FREQ, *PLACEMENTS[0])
    good, _ = stability.phase_margin(FREQ, loop)
    flipped, _ = stability.phase_margin(FREQ, -loop)
    assert good > 75
    assert flipped < 0
    assert good - flipped == pytest.approx(180, abs=1.0)


def test_loop_below_unity_fails():
    with pytest.raises(stability.StabilityError, match="never reaches unity"):
        stability.phase_margin(FREQ, two_pole(FREQ, 0.8, 30e6, 3e9))


def test_loop_above_unity_at_the_sweep_end_fails():
    short = FREQ[FREQ <= 1e7]
    with pytest.raises(stability.StabilityError, match="sweep's end"):
        stability.phase_margin(short, two_pole(short, *PLACEMENTS[0]))


def piecewise_loop(phase_knots):
    """Three crossings of |T| = 1, at 10^5.8, 10^7.25 and 10^7.7 Hz, with the phase set
    piecewise linear in log f through phase_knots."""
    log_freq = np.linspace(1, 11, 401)
    magnitude = np.interp(log_freq, [1, 7, 7.5, 8.5, 11], [20, -5, 5, -20, -60])
    knots = [1, 5.8, 7.7, 11]
    phase = np.interp(log_freq, knots, phase_knots)
    return 10 ** log_freq, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phase_knots, margin, unity", [
    ([0, -150, -60, -90], 30.0, 10 ** 5.8),
    ([0, -60, -150, -170], 30.0, 10 ** 7.7),
])
def test_worst_crossing_in_both_orders(phase_knots, margin, unity):
    freq, loop = piecewise_loop(phase_knots)
    found, at = stability.phase_margin(freq, loop)
    assert found == pytest.approx(margin, abs=0.01)
    assert at == pytest.approx(unity, rel=1e-3)


# PROBE RUNS

@pytest.mark.parametrize("dc_gain, first, second", PLACEMENTS)
def test_two_pole_through_probe_runs(tmp_path, capsys, dc_gain, first, second):
    expected = tia_two_pole(tmp_path, dc_gain, first, second)
    assert np.allclose(expected, two_pole(FREQ, dc_gain, first, second), rtol=1e-9)
    unity, margin = two_pole_margin(dc_gain, first, second)
    code, figures, _ = run(["--dir", str(tmp_path), "--loop", "tia=iin,rfi,vtia_probe"], capsys)
    assert code == 0
    assert figures["tia_pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["tia_ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["tia_dc_gain_db"] == pytest.approx(20 * np.log10(dc_gain), abs=0.01)


def test_loop_below_unity_prints_no_margin(tmp_path, capsys):
    tia_two_pole(tmp_path, 0.8, 30e6, 3e9)
    code, figures, err = run(["--dir", str(tmp_path), "--loop", "tia=iin,rfi,vtia_probe"], capsys)
    assert code == 1
    assert "tia_pm_deg" not in figures
    assert "never reaches unity" in err


def test_swapped_probe_nodes_fail(tmp_path, capsys):
    tia_two_pole(tmp_path, *PLACEMENTS[0])
    code, figures, err = run(["--dir", str(tmp_path), "--loop", "tia=rfi,iin,vtia_probe"], capsys)
    assert code == 1
    assert not figures
    assert "voltage run" in err


def test_wrong_injection_fails(tmp_path, capsys):
    tia_two_pole(tmp_path, *PLACEMENTS[0], volts=0.5)
    code, figures, _ = run(["--dir", str(tmp_path), "--loop", "tia=iin,rfi,vtia_probe"], capsys)
    assert code == 1
    assert not figures


def test_voltage_source_left_on_in_the_current_run_fails(tmp_path, capsys):
    tia_two_pole(tmp_path, *PLACEMENTS[0])
    node = np.full(FREQ.shape, 2.0 + 0j)
    write_raw(tmp_path / "tia_current.raw", "AC Analysis",
              ["frequency", "v(iin)", "v(rfi)", "i(vtia_probe)"],
              [FREQ, node, node - 1, np.full(FREQ.shape, 0.1 + 0j)], complex_values=True)
    code, figures, err = run(["--dir", str(tmp_path), "--loop", "tia=iin,rfi,vtia_probe"], capsys)
    assert code == 1
    assert "current run" in err


def test_cut_raw_file_fails(tmp_path, capsys):
    tia_two_pole(tmp_path, *PLACEMENTS[0], points=len(FREQ) + 40)
    code, figures, err = run(["--dir", str(tmp_path), "--loop", "tia=iin,rfi,vtia_probe"], capsys)
    assert code == 1
    assert not figures
    assert "cut short" in err


def test_truncated_bytes_fail(tmp_path, capsys):
    tia_two_pole(tmp_path, *PLACEMENTS[0])
    path = tmp_path / "tia_current.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    code, figures, _ = run(["--dir", str(tmp_path), "--loop", "tia=iin,rfi,vtia_probe"], capsys)
    assert code == 1
    assert not figures


def test_missing_run_fails(tmp_path, capsys):
    tia_two_pole(tmp_path, *PLACEMENTS[0])
    (tmp_path / "tia_current.raw").unlink()
    code, figures, err = run(["--dir", str(tmp_path), "--loop", "tia=iin,rfi,vtia_probe"], capsys)
    assert code == 1
    assert not figures
    assert "cannot read" in err


def test_runs_with_different_sweeps_fail(tmp_path, capsys):
    tia_two_pole(tmp_path, *PLACEMENTS[0])
    voltage = (tmp_path / "tia_voltage.raw").read_bytes()
    tian_case(tmp_path, "coarse", TIA, FREQ[::2], 10.0, 1e5, 5e3)
    (tmp_path / "tia_current.raw").write_bytes((tmp_path / "coarse_current.raw").read_bytes())
    assert (tmp_path / "tia_voltage.raw").read_bytes() == voltage
    code, _, err = run(["--dir", str(tmp_path), "--loop", "tia=iin,rfi,vtia_probe"], capsys)
    assert code == 1
    assert "different sweeps" in err


def test_garbled_loop_argument_fails(tmp_path):
    with pytest.raises(SystemExit):
        stability.main(["--dir", str(tmp_path), "--loop", "tia=iin,rfi"])
    with pytest.raises(SystemExit):
        stability.main(["--dir", str(tmp_path)])


# SECOND LOOP

def test_second_loop_is_one_more_argument(tmp_path, capsys):
    tia_two_pole(tmp_path, *PLACEMENTS[0])
    dc_gain, first, second = 1000.0, 10e3, 30e6
    tian_case(tmp_path, "replica", ("cmp", "cmpr", "vreplica_probe"), FREQ,
              dc_gain * 2 / (1 + 1j * FREQ / second), 1e6 / (1 + 2j * FREQ / first), 1e6)
    unity, margin = two_pole_margin(dc_gain, first, second)
    loops = ["--loop", "tia=iin,rfi,vtia_probe", "--loop", "replica=cmp,cmpr,vreplica_probe"]
    code, figures, _ = run(["--dir", str(tmp_path)] + loops, capsys)
    assert code == 0
    assert figures["tia_pm_deg"] == pytest.approx(two_pole_margin(*PLACEMENTS[0])[1], abs=1.0)
    assert figures["replica_pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["replica_ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["replica_dc_gain_db"] == pytest.approx(60, abs=0.01)

    # one loop's missing runs fail the step but leave the other's figures
    (tmp_path / "replica_voltage.raw").unlink()
    code, figures, err = run(["--dir", str(tmp_path)] + loops, capsys)
    assert code == 1
    assert "tia_pm_deg" in figures and "replica_pm_deg" not in figures
    assert "gleam.stability replica" in err


# NGSPICE

def test_ngspice_probe_on_a_known_loop(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    shutil.copy(CASES / "tian_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    freq = np.logspace(6, 11, 201)
    s = 2j * np.pi * freq
    load = 1 / (1 / 1e3 + s * 1e-12 + 1 / (5e3 + 1 / (s * 1e-12)))
    expected = 10e-3 * load / (1 + s * 5e3 * 1e-12)
    found, at = stability.phase_margin(freq, expected)
    code, figures, _ = run(["--dir", str(tmp_path), "--loop", "loop=amp,ret,vloop_probe"], capsys)
    assert code == 0
    assert figures["loop_pm_deg"] == pytest.approx(found, abs=0.1)
    assert figures["loop_ugf_mhz"] == pytest.approx(at / 1e6, rel=1e-3)
    assert figures["loop_dc_gain_db"] == pytest.approx(20 * np.log10(abs(expected[0])), abs=0.01)
    assert 50 < found < 60


# THE BENCH

def _elements(lines):
    """Element lines as lower-case tokens, without comments and control blocks."""
    elements, control = [], False
    for line in lines:
        text = line.split(";")[0].strip().lower()
        if text.startswith(".control"):
            control = True
        elif text.startswith(".endc"):
            control = False
        elif text and not control and text[0] not in "*.":
            elements.append(text.split())
    return elements


def test_stb_deck_mirrors_gl_rx():
    rx = (ROOT / "cells" / "gl_rx.spice").read_text().lower().splitlines()
    ports = rx[0].split()[2:]
    deck_nodes = {"vdd": "vdd", "vss": "0", "iin": "iin", "out": "out", "pd": "pd",
                  "vtune": "vtune"}
    assert sorted(ports) == sorted(deck_nodes)
    tia_ports = (ROOT / "cells" / "gl_tia.spice").read_text().lower().split("\n")[0].split()[2:]
    rfi = tia_ports.index("rfi")
    replica_ports = (ROOT / "cells" / "gl_replica.spice").read_text().lower().split("\n")[0].split()[2:]
    replica_gate = replica_ports.index("vls")
    dcr_ports = (ROOT / "cells" / "gl_dcr.spice").read_text().lower().split("\n")[0].split()[2:]
    dcr_input = dcr_ports.index("tout")

    expected = set()
    body = rx[1:next(index for index, line in enumerate(rx) if line.startswith(".ends"))]
    for tokens in _elements(body):
        mapped = [tokens[0]] + [deck_nodes.get(token, token) for token in tokens[1:]]
        if mapped[-1] == "gl_tia":
            assert mapped[1 + rfi] == "iin"
            mapped[1 + rfi] = "rfi"
        if mapped[-1] == "gl_replica":
            assert mapped[1 + replica_gate] == "vls"
            mapped[1 + replica_gate] = "vlsr"
        if mapped[-1] == "gl_dcr":
            assert mapped[1 + dcr_input] == "tout"
            mapped[1 + dcr_input] = "toutd"
        expected.add(tuple(mapped))
    deck = _elements((ROOT / "benches" / "stb.sp").read_text().splitlines()[1:])
    blocks = {tuple(tokens) for tokens in deck if tokens[0][0] in "xc"}
    assert blocks == expected
    assert ["vtia_probe", "iin", "rfi", "dc", "0", "ac", "0"] in deck
    assert ["itia_probe", "0", "iin", "dc", "0", "ac", "0"] in deck
    assert ["vrep_probe", "vlsr", "vls", "dc", "0", "ac", "0"] in deck
    assert ["irep_probe", "0", "vlsr", "dc", "0", "ac", "0"] in deck
    assert ["vdcr_probe", "toutd", "tout", "dc", "0", "ac", "0"] in deck
    assert ["idcr_probe", "0", "toutd", "dc", "0", "ac", "0"] in deck


def test_core_deck_mirrors_gl_rx_without_breaks():
    rx = (ROOT / "cells" / "gl_rx.spice").read_text().lower().splitlines()
    deck_nodes = {"vss": "0"}
    body = rx[1:next(index for index, line in enumerate(rx) if line.startswith(".ends"))]
    expected = {tuple([tokens[0]] + [deck_nodes.get(token, token) for token in tokens[1:]])
                for tokens in _elements(body)}
    deck = _elements((ROOT / "benches" / "core_ac.sp").read_text().splitlines()[1:])
    assert {tuple(tokens) for tokens in deck if tokens[0][0] in "xc"} == expected
