"""The model's own tests: a textbook single pole, a PRBS7 eye with known levels, and block runs
that are missing or disagree with the receiver, which must fail."""

import math

import numpy as np
import pytest

from gleam import fit, model
from gleam.measure import bandwidth


def single_pole(r, c, gm=1e-3, g_load=1e-3):
    """A model whose only pole is R || C at IIN: the photodiode's capacitance C with no series
    resistance, a resistor R to ground at IIN, a transconductance from IIN to OUT, no gyrator."""
    quiet = 1e-3   # VPOST, NB and PB tied down, so that the matrix is regular
    return {
        "c_pd": c, "r_pd": 0.0, "c_wiin": 0.0, "c_wtout": 0.0, "c_wpost": 0.0, "c_load": 0.0,
        "gm1": 0.0, "gm2": 0.0, "k": 0.6, "r_y": 1.0, "c_y": 1e-12,
        "blocks": {
            "t": {"ports": ["iin"], "g": [[1 / r]], "c": [[0.0]]},
            "b": {"ports": ["iin", "out"], "g": [[0.0, 0.0], [-gm, g_load]],
                  "c": [[0.0, 0.0], [0.0, 0.0]]},
            "g": {"ports": ["vpost", "tout", "nb", "pb"], "g": (np.eye(4) * quiet).tolist(),
                  "c": np.zeros((4, 4)).tolist()},
        },
    }


def test_single_pole_bandwidth_is_textbook():
    r, c = 5e3, 0.5e-12
    p = single_pole(r, c)
    freq = np.logspace(3, 10, 7001)
    zt = model.transimpedance(freq, p)
    # the measurement code's -3.000 dB point of a single pole at 1 / (2 pi R C)
    expected = math.sqrt(10 ** 0.3 - 1) / (2 * math.pi * r * c)
    assert bandwidth(freq, zt) == pytest.approx(expected, rel=1e-3)
    # and its level: R times gm / G_load, photocurrent pulling IIN down, OUT up through -gm
    assert abs(zt[0]) == pytest.approx(r, rel=1e-3)


def test_gyrator_zero_and_shelf_follow_their_equations():
    p = {"gm1": 1e-3, "gm2": 1e-3, "k": 0.5, "r_y": 2e3, "c_y": 1e-13}
    zero, shelf = model.gyrator_zero(p)
    assert zero == pytest.approx(1 / (2 * math.pi * 2e3 * 1e-13))
    assert shelf == pytest.approx(2.0)
    s = 2j * math.pi * np.array([1.0, 1e13])
    y = model.gyrator_y(s, p)
    assert abs(y[0]) == pytest.approx(2e-3, rel=1e-6)
    assert abs(y[1]) == pytest.approx(1e-3, rel=1e-3)


def prbs7_bits():
    return np.asarray(fit.prbs7_bits())


def test_flat_channel_gives_a_full_eye_and_noise_takes_off_fourteen_sigma():
    bits = prbs7_bits()
    assert len(bits) == 127
    time, current, out = model.periodic_response(bits, 2.5e-9, 0.0, 10e-6,
                                                 lambda f: np.full(len(f), 1e3), 32)
    opening, noisy, _ = model.eye_opening(out, bits, 32, noise_sigma=0.1e-3)
    assert opening == pytest.approx(1.0, abs=1e-9)
    assert noisy == pytest.approx(1.0 - 14 * 0.1e-3 / 10e-3, abs=1e-9)


def test_two_tap_channel_gives_its_known_opening():
    """out_k = R (b_k + a b_(k-1)): ones sit at R and R (1 + a), zeros at 0 and R a."""
    bits = prbs7_bits()
    unit, a, r = 2.5e-9, 0.25, 1e3
    response = lambda f: r * (1 + a * np.exp(-2j * np.pi * f * unit))
    _, _, out = model.periodic_response(bits, unit, 0.0, 1.0, response, 32)
    previous = np.roll(bits, 1)
    ones = bits + a * previous
    inner = ones[bits == 1].min() - ones[bits == 0].max()
    distance = ones[bits == 1].mean() - ones[bits == 0].mean()
    opening, _, _ = model.eye_opening(out, bits, 32)
    assert opening == pytest.approx(inner / distance, rel=1e-6)
    assert opening == pytest.approx(0.75 / distance, rel=1e-6)


def test_inverted_channel_is_read_with_its_own_sense():
    bits = prbs7_bits()
    _, _, out = model.periodic_response(bits, 2.5e-9, 0.0, 10e-6,
                                        lambda f: np.full(len(f), -1e3), 16)
    opening, _, _ = model.eye_opening(out, bits, 16)
    assert opening == pytest.approx(1.0, abs=1e-9)


def test_missing_block_run_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gl_tia a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    # a simulator that runs and writes nothing: every raw file the model needs is missing
    monkeypatch.setattr(fit, "run_ngspice", lambda folder, name, text: "")
    code = fit.main(["--dir", str(tmp_path), "--header", str(header), "--netlist", str(netlist),
                     "--temp", "27", "--vdd", "1.8"])
    assert code == 1
    assert not (tmp_path / "params.json").exists()


def test_block_run_missing_one_point_fails(tmp_path):
    with pytest.raises(Exception):
        fit.one_point(str(tmp_path), "blocks_vpost_cap.raw")


def test_block_run_far_from_the_receiver_fails():
    with pytest.raises(fit.FitError):
        fit.check_dc("the bias line NB", 0.0, 0.83)
    fit.check_dc("the bias line NB", 0.835, 0.83)


# THE WIRING'S CAPACITANCE, from the extracted gl_wires

WIRES = """
.subckt gl_tia VDD VSS IIN TOUT
C0 TOUT VSS 9f
.ends gl_tia
.subckt gl_wires VDD VSS IIN OUT TOUT VPOST
Cw0 TOUT untied_substrate 4.0e-15
Cw1 IIN untied_substrate 1.5f
Cw2 TOUT VPOST 0.5f
Cw3 OUT untied_substrate 7e-15
Rsubstrate untied_substrate 0 1m
.ends gl_wires
"""


def test_wire_capacitance_sums_each_net_and_counts_a_coupling_on_both():
    wires = fit.wire_capacitance(WIRES)
    assert wires["tout"] == pytest.approx(4.5e-15)
    assert wires["vpost"] == pytest.approx(0.5e-15)
    assert wires["iin"] == pytest.approx(1.5e-15)
    assert wires["out"] == pytest.approx(7e-15)


def test_wire_capacitance_without_gl_wires_fails():
    with pytest.raises(fit.FitError, match="no cell gl_wires"):
        fit.wire_capacitance(WIRES.split(".subckt gl_wires")[0])


def test_wire_capacitance_without_a_signal_port_fails():
    with pytest.raises(fit.FitError, match="no port vpost"):
        fit.wire_capacitance(WIRES.replace(" TOUT VPOST\n", " TOUT\n", 1).replace("Cw2 TOUT VPOST", "Cw2 TOUT OUT"))
