import numpy as np
import pytest

from gleam import measure, raw
from tests.cases.psrrgen import psrr_case


# OUT/VDD 0.4 at 1 MHz rising to 2.0 at 100 MHz (straight on log f in dB), with a phase;
# Zt 4 kOhm at 1 MHz falling as f^-0.1
def gain(freq):
    return 0.4 * (freq / 1e6) ** (np.log10(5) / 2) * np.exp(1j * freq / 1e9)


def zt(freq):
    return -4000.0 * (freq / 1e6) ** -0.1 * np.exp(-1j * freq / 2e9)


ZT_100M = 4000.0 * 100 ** -0.1


@pytest.mark.parametrize("drive", [1.0, 0.25])
def test_known_supply_ratio(tmp_path, drive):
    psrr_case(tmp_path, gain, zt, drive=drive)
    figures = measure.measure_psrr(str(tmp_path))
    assert figures["supply_gain_1m"] == pytest.approx(0.4, rel=1e-9)
    assert figures["supply_gain_100m"] == pytest.approx(2.0, rel=1e-9)
    # 2.0 V/V over 2.52 kOhm: 0.79 mA/V, 793 nA per mV
    assert figures["supply_na_per_mv"] == pytest.approx(2.0 / ZT_100M * 1e6, rel=1e-9)


def test_figures_are_printed(tmp_path, capsys):
    psrr_case(tmp_path, gain, zt)
    assert measure.main(["psrr", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for name in ("supply_gain_1m", "supply_gain_100m", "supply_na_per_mv"):
        assert f"{name} = " in out


@pytest.mark.parametrize("drop", [("supply", "v(out)"), ("supply", "v(vdd)"), ("zt", "v(out)"),
                                  ("zt", "v(vdd)")])
def test_missing_vector_fails(tmp_path, capsys, drop):
    psrr_case(tmp_path, gain, zt, drop=drop)
    with pytest.raises(raw.RawError, match="no vector"):
        measure.measure_psrr(str(tmp_path))
    assert measure.main(["psrr", "--dir", str(tmp_path)]) == 1
    assert "supply_gain" not in capsys.readouterr().out


def test_missing_run_fails(tmp_path, capsys):
    psrr_case(tmp_path, gain, zt)
    (tmp_path / "zt.raw").unlink()
    assert measure.main(["psrr", "--dir", str(tmp_path)]) == 1
    assert "cannot read raw file" in capsys.readouterr().err


def test_supply_ac_left_on_in_the_transimpedance_run_fails(tmp_path):
    psrr_case(tmp_path, gain, zt, leak=1.0)
    with pytest.raises(measure.MeasureError, match="transimpedance run"):
        measure.measure_psrr(str(tmp_path))


def test_supply_run_without_ac_fails(tmp_path):
    psrr_case(tmp_path, gain, zt, drive=0.0)
    with pytest.raises(measure.MeasureError, match="no AC"):
        measure.measure_psrr(str(tmp_path))


def test_sweep_short_of_100_mhz_fails(tmp_path):
    psrr_case(tmp_path, gain, zt, stop=50e6)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.measure_psrr(str(tmp_path))
