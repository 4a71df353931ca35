import shutil
import subprocess

import numpy as np
import pytest

from gleam import measure, raw
from tests.cases.rawgen import level_case, powerup_case, wake_case, write_raw


# SINGLE POLE

def single_pole(pole_hz, gain=3000.0):
    freq = np.logspace(3, 10, 141)
    return freq, gain / (1 + 1j * freq / pole_hz)


@pytest.mark.parametrize("pole_hz", [120e6, 300e6, 700e6])
def test_single_pole_bandwidth(pole_hz):
    freq, response = single_pole(pole_hz)
    assert measure.bandwidth(freq, response) == pytest.approx(pole_hz, rel=0.01)
    assert measure.level_db(freq, response, 1e6) == pytest.approx(20 * np.log10(3000), abs=0.01)
    assert measure.peaking(freq, response) == 0.0


def test_single_pole_through_raw_file(tmp_path):
    freq, zt = single_pole(300e6)
    post = np.full_like(zt, 0.9)
    write_raw(tmp_path / "ac.raw", "AC Analysis", ["frequency", "v(out)", "v(xdut.tout)",
              "v(xdut.vpost)"], [freq, zt, np.ones_like(zt), post], complex_values=True)
    figures = measure.measure_ac(str(tmp_path))
    assert figures["bw_mhz"] == pytest.approx(300, rel=0.01)
    assert figures["post_gain"] == pytest.approx(0.9, rel=1e-3)


def test_response_without_a_corner_prints_no_bandwidth(tmp_path, capsys):
    freq = np.logspace(3, 10, 141)
    rising = 0.01 * (1 + 1j * freq / 1e8)
    ones = np.ones_like(rising)
    write_raw(tmp_path / "ac.raw", "AC Analysis", ["frequency", "v(out)", "v(xdut.tout)",
              "v(xdut.vpost)"], [freq, rising, ones, ones], complex_values=True)
    assert measure.main(["ac", "--dir", str(tmp_path)]) == 0
    out, err = capsys.readouterr()
    assert "bw_mhz = nan" in out
    assert "zt_dbohm = -39.99" in out
    assert "no bandwidth" in err


def test_peaking_of_a_resonance():
    freq = np.logspace(3, 10, 701)
    f0, q = 400e6, 1.0
    s = 1j * freq / f0
    response = 1 / (s ** 2 + s / q + 1)
    # |H| peaks at q / sqrt(1 - 1/(4 q^2)) for q > 0.707
    assert measure.peaking(freq, response) == pytest.approx(20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q))), abs=0.02)


def test_no_crossing_fails():
    freq = np.logspace(3, 8, 51)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, np.ones_like(freq))


# WAKE TRACES

def test_wake_known_answer(tmp_path):
    expected = wake_case(tmp_path)
    figures = measure.measure_wake(str(tmp_path), 1.5e-6, 200e-9)
    assert figures["wake_ns"] == pytest.approx(expected * 1e9, rel=0.01)
    assert figures["ipd_ua"] == pytest.approx(0.5, rel=0.01)
    assert figures["power_mw"] == pytest.approx(2.5 * 1.8, rel=0.01)
    assert figures["vout_mv"] == pytest.approx(550)


def test_wake_edges_swapped(tmp_path):
    wake_case(tmp_path, kind="swapped")
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.measure_wake(str(tmp_path), 1.5e-6, 200e-9)


def test_crossing_direction_both_ways():
    time = np.linspace(0, 1, 101)
    rising = np.clip((time - 0.5) * 10, 0, 1)
    assert measure.crossing(time, rising, 0.5, "rise") == pytest.approx(0.55)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, rising, 0.5, "fall")
    assert measure.crossing(time, 1 - rising, 0.5, "fall") == pytest.approx(0.55)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, 1 - rising, 0.5, "rise")


def test_settling_from_above_and_below():
    time = np.linspace(0, 1e-6, 10001)
    tau = 50e-9
    below = 1 - np.exp(-time / tau)
    above = 1 + np.exp(-time / tau)
    for trace in (below, above):
        assert measure.settling(time, trace, 1.0, 0.02, 0.0) == pytest.approx(tau * np.log(50), rel=1e-3)


def test_dead_start_fails(tmp_path):
    wake_case(tmp_path, kind="dead")
    with pytest.raises(measure.MeasureError, match="dead"):
        measure.measure_wake(str(tmp_path), 1.5e-6, 200e-9)


def test_cut_run_with_consistent_header_fails(tmp_path):
    wake_case(tmp_path, kind="cut")
    with pytest.raises(measure.MeasureError, match="short"):
        measure.measure_wake(str(tmp_path), 1.5e-6, 200e-9)


def test_never_settling_ramp_fails(tmp_path):
    wake_case(tmp_path, kind="ramp")
    with pytest.raises(measure.MeasureError):
        measure.measure_wake(str(tmp_path), 1.5e-6, 200e-9)


@pytest.mark.parametrize("kind", ["dead", "ramp"])
def test_receiver_that_never_wakes_prints_a_failing_figure(tmp_path, capsys, kind):
    wake_case(tmp_path, kind=kind)
    assert measure.main(["wake", "--dir", str(tmp_path)]) == 0
    out, err = capsys.readouterr()
    assert "wake_ns = inf" in out
    assert "vpost_v = " in out
    assert "does not wake" in err


def test_cut_wake_run_is_an_error_on_the_command_line(tmp_path, capsys):
    wake_case(tmp_path, kind="cut")
    assert measure.main(["wake", "--dir", str(tmp_path)]) == 1
    assert "wake_ns" not in capsys.readouterr().out


def test_rewake_known_answer(tmp_path):
    expected = wake_case(tmp_path, kind="rewake", stop=2.5e-6)
    figures = measure.measure_rewake(str(tmp_path), 2.5e-6)
    assert figures["rewake_ns"] == pytest.approx(expected * 1e9, rel=0.01)


def test_rewake_needs_two_pd_falls(tmp_path):
    wake_case(tmp_path)
    with pytest.raises(measure.MeasureError, match="re-wake"):
        measure.measure_rewake(str(tmp_path), 1.5e-6)


# POWER-UP TRACES

def test_powerup_known_answer(tmp_path):
    expected = powerup_case(tmp_path)
    figures = measure.measure_powerup(str(tmp_path), 12e-6, 10e-6)
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, rel=0.01)
    # NB reaches 90 % of its final value at 1.18 V on the supply
    assert figures["bias_start_v"] == pytest.approx(1.18, abs=0.005)
    assert figures["vout_mv"] == pytest.approx(380)


def test_powerup_settled_before_the_ramp_ends(tmp_path):
    powerup_case(tmp_path, kind="early")
    assert measure.measure_powerup(str(tmp_path), 12e-6, 10e-6)["settle_ns"] == 0.0


@pytest.mark.parametrize("kind", ["outside", "dead"])
def test_powerup_that_never_settles_prints_a_failing_figure(tmp_path, capsys, kind):
    powerup_case(tmp_path, kind=kind)
    with pytest.raises(measure.NotSettled):
        measure.measure_powerup(str(tmp_path), 12e-6, 10e-6)
    command = ["powerup", "--dir", str(tmp_path), "--stop", "12u", "--ramp", "10u"]
    assert measure.main(command) == 0
    out, err = capsys.readouterr()
    assert "settle_ns = inf" in out
    assert "does not wake" in err


def test_powerup_against_the_wrong_ramp_fails(tmp_path):
    powerup_case(tmp_path)
    with pytest.raises(measure.MeasureError, match="ramp ends"):
        measure.measure_powerup(str(tmp_path), 12e-6, 5e-6)


def test_powerup_with_pd_raised_fails(tmp_path):
    powerup_case(tmp_path, kind="pd")
    with pytest.raises(measure.MeasureError, match="PD"):
        measure.measure_powerup(str(tmp_path), 12e-6, 10e-6)


def test_cut_powerup_run_fails(tmp_path, capsys):
    powerup_case(tmp_path, kind="cut")
    with pytest.raises(measure.MeasureError, match="short"):
        measure.measure_powerup(str(tmp_path), 12e-6, 10e-6)
    assert measure.main(["powerup", "--dir", str(tmp_path), "--stop", "12u"]) == 1
    assert "settle_ns" not in capsys.readouterr().out


def test_truncated_powerup_file_fails(tmp_path, capsys):
    powerup_case(tmp_path)
    path = tmp_path / "tran.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    assert measure.main(["powerup", "--dir", str(tmp_path), "--stop", "12u"]) == 1
    out, err = capsys.readouterr()
    assert "settle_ns" not in out
    assert "cut short" in err


# WORST OF CORNERS

@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_worst_in_both_orders(order):
    values = {"ss": 262.0, "ff": 410.0}
    results = {name: values[name] for name in order}
    assert measure.worst(results, "min") == ("ss", 262.0)
    assert measure.worst(results, "max") == ("ff", 410.0)


def test_worst_needs_results():
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "min")


# RAW FILES

@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_file_fails(tmp_path, binary):
    freq, zt = single_pole(300e6)
    path = tmp_path / "ac.raw"
    write_raw(path, "AC Analysis", ["frequency", "v(out)"], [freq, zt], complex_values=True, binary=binary)
    whole = raw.read(path)[0]
    assert np.allclose(whole.find("v(out)"), zt)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 200])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_empty_and_missing_raw_files_fail(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "empty.raw")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nVariables:\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_ngspice_raw_file(tmp_path, filetype):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc low-pass\n"
        "v1 in 0 dc 0 ac 1\n"
        "r1 in out 1k\n"
        "c1 out 0 1p\n"
        ".control\n"
        f"set filetype={filetype}\n"
        "ac dec 20 1e6 1e11\n"
        "write rc.raw v(out)\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    plot = raw.plot_named(raw.read(tmp_path / "rc.raw"), "AC")
    pole = 1 / (2 * np.pi * 1e3 * 1e-12)
    assert measure.bandwidth(plot.scale, plot.find("v(out)")) == pytest.approx(pole, rel=0.01)
    blob = (tmp_path / "rc.raw").read_bytes()
    (tmp_path / "rc.raw").write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "rc.raw")


def test_command_line_fails_on_missing_input(tmp_path, capsys):
    assert measure.main(["ac", "--dir", str(tmp_path)]) == 1
    assert "cannot read raw file" in capsys.readouterr().err


def test_noise_band_ends_at_250_mhz_exactly():
    """A flat density integrates to its level times the band, however the grid falls."""
    freq = np.logspace(4, np.log10(300e6), 449)
    assert measure.band_power(freq, np.full(len(freq), 2.0)) == pytest.approx(2.0 * (250e6 - 1e4))


def test_noise_sweep_short_of_the_band_fails():
    freq = np.logspace(4, np.log10(245.5e6), 441)
    with pytest.raises(measure.MeasureError, match="short of"):
        measure.band_power(freq, np.ones(len(freq)))


# SIGNAL LEVEL

@pytest.mark.parametrize("m2, ratio", [((72.0, 54.0, 36.0), 0.5), ((100.0, 60.0, 25.0), 0.25)])
def test_level_known_answer(tmp_path, m2, ratio):
    level_case(tmp_path, m2=m2)
    figures = measure.measure_level(str(tmp_path))
    assert figures["m2_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert figures["m2_dark_ua"] == pytest.approx(m2[0])
    assert figures["m2_mean_ua"] == pytest.approx(m2[1])
    assert figures["m2_one_ua"] == pytest.approx(m2[2])


@pytest.mark.parametrize("kind, message", [
    ("swapped", "carries 10.000 uA, not 5 uA"),
    ("dead", "bias line is dead at the one point"),
    ("unheld", "VLSF moves 20.000 mV"),
    ("inverted", "wrong sign"),
    ("missing", "one.raw"),
])
def test_level_bad_runs_fail(tmp_path, kind, message):
    level_case(tmp_path, kind=kind)
    with pytest.raises((measure.MeasureError, raw.RawError), match=message):
        measure.measure_level(str(tmp_path))


def test_level_without_dark_current_fails(tmp_path):
    level_case(tmp_path, m2=(0.0, 0.0, 0.0))
    with pytest.raises(measure.MeasureError, match="in the dark"):
        measure.measure_level(str(tmp_path))


def test_level_garbled_file_fails_on_the_command_line(tmp_path, capsys):
    level_case(tmp_path)
    (tmp_path / "mean.raw").write_bytes(b"Title: gleam-link\nPlotname: Operating Point\n")
    assert measure.main(["level", "--dir", str(tmp_path)]) == 1
    assert "gleam.measure level" in capsys.readouterr().err
