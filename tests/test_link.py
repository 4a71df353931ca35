import numpy as np
import pytest

from gleam import measure, raw
from tests.cases.noisegen import noise_case, shot_sigma
from tests.cases.rawgen import link_case, link_out

GENERATOR = measure._prbs7()
PERIOD = GENERATOR.PERIOD
UNIT = GENERATOR.UNIT_INTERVAL
SECOND = GENERATOR.START + PERIOD * UNIT

# A quiet default noise: 7 sigma near 1.6 mV, inside the 5 mV eye below
QUIET = {"sigma0": 0.1e-3, "sigma1": 0.2e-3, "zt": (400.0, 600.0)}


def case(folder, noise=None, **link):
    """sim.raw of link_case and the .noise runs of noise_case (QUIET unless given)."""
    link_case(folder, GENERATOR, **link)
    noise_case(folder, **(QUIET if noise is None else noise))


# KNOWN EYE

def test_open_eye_known_answer(tmp_path):
    case(tmp_path)
    figures = measure.measure_sim(str(tmp_path))
    assert figures["bit_errors"] == 0
    assert figures["eye_mv"] == pytest.approx(48.0, abs=1e-6)
    assert figures["out_pp_mv"] == pytest.approx(48.0, abs=1e-6)
    # 64 ones in 127 bits, and the edges add no area of their own
    assert figures["mid_mv"] == pytest.approx(380 - 48 * 64 / 127, abs=1e-3)
    # flat top from the delay plus the edge to the next bit's delay
    assert 1400 + 200 <= figures["phase_ps"] <= 1400 + 2500


def test_planted_errors_in_the_second_pattern_are_counted(tmp_path):
    # two in the first pattern, which the count leaves out
    planted = [PERIOD + 3, PERIOD + 40, PERIOD + 41, PERIOD + 126]
    case(tmp_path, flips=[10, 90] + planted)
    figures = measure.measure_sim(str(tmp_path))
    assert figures["bit_errors"] == len(planted)
    assert figures["eye_mv"] < 0


def test_delay_past_one_bit_is_found(tmp_path):
    case(tmp_path, delay=3.9e-9)
    figures = measure.measure_sim(str(tmp_path))
    assert figures["bit_errors"] == 0
    assert figures["eye_mv"] == pytest.approx(48.0, abs=1e-6)
    assert 3900 + 200 <= figures["phase_ps"] < 5000


def test_small_but_resolved_eye_passes(tmp_path):
    case(tmp_path, swing=0.005)
    figures = measure.measure_sim(str(tmp_path))
    assert figures["bit_errors"] == 0
    assert figures["eye_mv"] == pytest.approx(5.0, abs=1e-6)


# DEAD OR WRONG OUTPUT

def test_flat_out_gets_every_bit_wrong(tmp_path):
    case(tmp_path, kind="flat")
    figures = measure.measure_sim(str(tmp_path))
    assert figures["bit_errors"] == PERIOD
    assert figures["eye_mv"] == 0.0


def test_echo_below_the_simulator_tolerance_gets_every_bit_wrong(tmp_path):
    # 2 uV of swing, far inside 7 sigma of the mid-level
    case(tmp_path, swing=2e-6)
    assert measure.measure_sim(str(tmp_path))["bit_errors"] == PERIOD


def test_inverted_polarity_fails(tmp_path):
    # The best phase reads the neighbouring bit, and a PRBS7 agrees with its own
    # shift in 63 of 127 places, so 63 bits stay wrong.
    case(tmp_path, kind="inverted")
    figures = measure.measure_sim(str(tmp_path))
    assert figures["bit_errors"] == 63
    assert figures["eye_mv"] < -40


def test_failing_link_prints_its_count(tmp_path, capsys):
    case(tmp_path, kind="inverted")
    assert measure.main(["sim", "--dir", str(tmp_path)]) == 0
    assert "bit_errors = 63" in capsys.readouterr().out


# BEST PHASE

def two_plateaus(first, second, order):
    """OUT that holds first then second (volts from mid) in each bit, in the given order."""
    time = np.arange(0, 20 * UNIT + 1e-12, 5e-12)
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1]
    heights = (first, second) if order == "first" else (second, first)
    out = np.zeros_like(time)
    for index, bit in enumerate(bits):
        sign = -1 if bit else 1
        early = (time >= index * UNIT) & (time < (index + 0.5) * UNIT)
        late = (time >= (index + 0.5) * UNIT) & (time < (index + 1) * UNIT)
        out[early] = sign * heights[0]
        out[late] = sign * heights[1]
    return time, out + 0.5, bits


@pytest.mark.parametrize("order", ["first", "second"])
def test_widest_eye_wins_in_both_orders(order):
    time, out, bits = two_plateaus(0.010, 0.030, order)
    best = measure.link_eye(time, out, bits, 0.0, UNIT, latency=1.0, steps=100)
    assert best["errors"] == 0
    assert best["eye"] == pytest.approx(0.060)
    wide_half = 0.5 if order == "first" else 0.0
    assert wide_half * UNIT <= best["phase"] < (wide_half + 0.5) * UNIT


def test_fewer_errors_beat_a_wider_eye():
    # The last bit's late half sits just above the mid-level: one error, and still an
    # eye of 25 mV against the early half's 20 mV.
    time, out, bits = two_plateaus(0.010, 0.030, "first")
    late = time >= (len(bits) - 0.5) * UNIT
    out[late] = 0.5 + 0.005
    mid = out[time < len(bits) * UNIT].mean()
    samples = np.interp((np.arange(len(bits)) + 0.75) * UNIT, time, out)
    ones = np.array(bits) == 1
    assert np.count_nonzero(samples[ones] > mid) == 1
    assert samples[~ones].min() - samples[ones].max() == pytest.approx(0.025)
    best = measure.link_eye(time, out, bits, 0.0, UNIT, latency=1.0, steps=100)
    assert best["errors"] == 0
    assert best["eye"] == pytest.approx(0.020)
    assert best["phase"] < 0.5 * UNIT


# MISSING OR CUT INPUT

def test_missing_raw_file_fails(tmp_path, capsys):
    assert measure.main(["sim", "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "bit_errors" not in out
    assert "cannot read raw file" in err


def test_truncated_raw_file_fails(tmp_path, capsys):
    case(tmp_path)
    path = tmp_path / "sim.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) * 3 // 4])
    with pytest.raises(raw.RawError):
        measure.measure_sim(str(tmp_path))
    assert measure.main(["sim", "--dir", str(tmp_path)]) == 1
    assert "bit_errors" not in capsys.readouterr().out


def test_run_stopped_before_the_last_sampling_phase_fails(tmp_path):
    case(tmp_path, stop=SECOND + PERIOD * UNIT)
    with pytest.raises(measure.MeasureError, match="transient covers"):
        measure.measure_sim(str(tmp_path))


def test_raw_file_without_out_fails(tmp_path):
    case(tmp_path)
    path = tmp_path / "sim.raw"
    path.write_bytes(path.read_bytes().replace(b"v(out)", b"v(xyz)", 1))
    with pytest.raises(raw.RawError, match="no vector"):
        measure.measure_sim(str(tmp_path))


def test_pattern_needs_both_bits():
    time = np.linspace(0, 10 * UNIT, 1001)
    out = link_out(time, [1] * 8, 0.0, UNIT, 0.0, 200e-12)
    with pytest.raises(measure.MeasureError, match="both"):
        measure.link_eye(time, out, [1] * 8, 0.0, UNIT)


# DECISION MARGIN
# The default eye: zeros at 380 mV, ones 48 mV lower, 64 ones in 127 bits, so the mid-level
# sits 24.19 mV below the zeros and 23.81 mV above the ones, the nearer.
ONES_DISTANCE = 0.048 * (1 - 64 / 127)


def noise_for(sigma, larger):
    """Noise runs whose count sigma is `sigma`, the larger level's noise at level `larger`."""
    zt, current = 600.0, 10e-6
    shot = shot_sigma(zt, current)
    big = np.sqrt(sigma ** 2 - shot ** 2)
    levels = (big, 0.5 * big) if larger == 0 else (0.5 * big, big)
    return {"sigma0": levels[0], "sigma1": levels[1], "zt": (400.0, zt),
            "currents": (0.0, current)}


@pytest.mark.parametrize("larger", [0, 1])
@pytest.mark.parametrize("side,errors", [("outside", 0), ("inside", 64)])
def test_count_at_the_seven_sigma_line(tmp_path, larger, side, errors):
    # 7 sigma just short of the ones' distance from the mid-level, then just past it: every 1
    # is then an error, and every 0 (a little farther off) still right
    scale = 1 - 1e-3 if side == "outside" else 1 + 1e-3
    sigma = ONES_DISTANCE * scale / 7
    case(tmp_path, noise=noise_for(sigma, larger))
    figures = measure.measure_sim(str(tmp_path))
    assert figures["bit_errors"] == errors
    assert figures["noise_sigma_mv"] == pytest.approx(sigma * 1e3, rel=1e-9)
    assert figures["eye_mv"] == pytest.approx(48.0, abs=1e-6)
    assert figures["eye_margin_mv"] == pytest.approx(48.0 - 14 * sigma * 1e3, abs=1e-6)
    big = max(figures["sigma0_mv"], figures["sigma1_mv"])
    small = min(figures["sigma0_mv"], figures["sigma1_mv"])
    assert small == pytest.approx(0.5 * big, rel=1e-9)
    assert (figures["sigma0_mv"] > figures["sigma1_mv"]) == (larger == 0)


def test_shot_noise_of_a_flat_transimpedance():
    freq = np.logspace(4, np.log10(12e9), 400)
    zt = np.full_like(freq, 5000.0)
    expected = np.sqrt(2 * 1.602176634e-19 * 20e-6 * (10e9 - 10e3)) * 5000.0
    assert measure.shot_noise(freq, zt, 20e-6) == pytest.approx(expected, rel=1e-9)
    assert measure.shot_noise(freq, zt, 0.0) == 0.0


def test_shot_noise_is_the_one_levels(tmp_path):
    # unequal Zt and currents at the two levels: the 1 level's pair is the one taken
    noise = dict(QUIET, zt=(4000.0, 6000.0), currents=(4e-6, 14e-6))
    case(tmp_path, noise=noise)
    figures = measure.measure_sim(str(tmp_path))
    assert figures["shot_mv"] == pytest.approx(shot_sigma(6000.0, 14e-6) * 1e3, rel=1e-9)
    total = np.hypot(0.2e-3, shot_sigma(6000.0, 14e-6))
    assert figures["noise_sigma_mv"] == pytest.approx(total * 1e3, rel=1e-9)


def test_sigma_figures_are_printed(tmp_path, capsys):
    case(tmp_path)
    assert measure.main(["sim", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for name in ("bit_errors", "eye_mv", "noise_sigma_mv", "eye_margin_mv", "sigma0_mv",
                 "sigma1_mv", "shot_mv"):
        assert f"{name} = " in out


# NOISE THAT CANNOT BE USED

@pytest.mark.parametrize("level", [0, 1])
def test_zero_sigma_fails(tmp_path, capsys, level):
    noise = dict(QUIET, **{f"sigma{level}": 0.0})
    case(tmp_path, noise=noise)
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.measure_sim(str(tmp_path))
    assert measure.main(["sim", "--dir", str(tmp_path)]) == 1
    assert "bit_errors" not in capsys.readouterr().out


@pytest.mark.parametrize("drop", [("noise0", "onoise_spectrum"), ("noise1", "onoise_spectrum"),
                                  ("noise1", "inoise_spectrum"), ("op1", "iphoto")])
def test_missing_noise_vector_fails(tmp_path, capsys, drop):
    case(tmp_path, noise=dict(QUIET, drop=drop))
    with pytest.raises((raw.RawError, measure.MeasureError), match="no vector|has no"):
        measure.measure_sim(str(tmp_path))
    assert measure.main(["sim", "--dir", str(tmp_path)]) == 1
    assert "bit_errors" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["noise0.raw", "noise1.raw", "op0.raw", "opmean.raw"])
def test_missing_noise_file_fails(tmp_path, capsys, name):
    case(tmp_path)
    (tmp_path / name).unlink()
    assert measure.main(["sim", "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "bit_errors" not in out
    assert "cannot read raw file" in err


def test_noise_sweep_short_of_10_ghz_fails(tmp_path):
    case(tmp_path, noise=dict(QUIET, stop=9.9e9))
    with pytest.raises(measure.MeasureError, match="short of 1e\\+10 Hz"):
        measure.measure_sim(str(tmp_path))


def test_noise_sweep_from_above_10_khz_fails(tmp_path):
    case(tmp_path, noise=dict(QUIET, start=100e3))
    with pytest.raises(measure.MeasureError, match="starts at"):
        measure.measure_sim(str(tmp_path))


def test_held_node_that_moves_fails(tmp_path):
    case(tmp_path, noise=dict(QUIET, held=(0.6, 0.6, 0.605)))
    with pytest.raises(measure.MeasureError, match="did not hold"):
        measure.measure_sim(str(tmp_path))


def test_swapped_levels_fail(tmp_path):
    case(tmp_path, noise=dict(QUIET, currents=(10e-6, 0.0)))
    with pytest.raises(measure.MeasureError, match="levels"):
        measure.measure_sim(str(tmp_path))


def test_dark_level_a_rounding_error_below_zero_is_a_level(tmp_path):
    # ngspice gave -6.8e-21 A for the 0 level of a dark pattern at ss
    case(tmp_path, noise=dict(QUIET, currents=(-6.8e-21, 10e-6)))
    assert measure.measure_sim(str(tmp_path))["bit_errors"] == 0


def test_a_0_level_below_zero_by_more_than_rounding_fails(tmp_path):
    case(tmp_path, noise=dict(QUIET, currents=(-1e-6, 10e-6)))
    with pytest.raises(measure.MeasureError, match="levels"):
        measure.measure_sim(str(tmp_path))
