# ----------------------------------------------------------------------------
# test_sizing_summary.py    the sizing table and its own limits
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from chukar.sizing import summary
from chukar.sizing.unit import SizingError


@pytest.fixture(scope="module")
def table(sized):
    return {label: (value, unit) for label, value, unit in summary.rows(sized)}


def test_window_rows(table):
    assert table["C_top"][0] == pytest.approx(747.59, rel=1e-3)
    assert table["C_top"][1] == "fF"
    assert table["coarse step"][0] == pytest.approx(5.0965, rel=1e-3)


def test_rows_of_the_acceptance(table):
    # chosen L, core sizes, VBN, fixed capacitance, DC margins, start-up
    # margin and the Leeson figure
    for label in (
        "L, current sheet",
        "PMOS pair W / L, fingers",
        "NMOS pair W / L, fingers",
        "ss_m40_1v08 VBN, replica",
        "ff_125_1v32 VBN, replica",
        "fixed MIM",
        "ss_m40_1v08 tail vds - vdss",
        "ff_125_1v32 NMOS pair vds - vdss",
        "ss_m40_1v08 start-up margin, highest code",
        "Leeson at 1 MHz, F = 2",
    ):
        assert label in table


def test_inductance_in_range(table):
    assert 1.0 <= table["L, current sheet"][0] <= 1.3
    assert table["inductor Q at 5 GHz, 27 C"][0] >= 12


def test_leeson_row_near_the_thesis_example(table):
    # Q about 12 and 1.7 mW at 5 GHz: about -123.5 dBc/Hz, a few dB below
    # the -120 dBc/Hz of Q = 10 and 1 mW
    assert -126 < table["Leeson at 1 MHz, F = 2"][0] < -120


def test_prints(sized, monkeypatch, capsys):
    monkeypatch.setattr(summary, "sized_design", lambda folder: sized)
    summary.main()
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(summary.rows(sized))
    assert any(line.startswith("fixed MIM ") for line in lines)


def test_check_refuses_a_low_margin(sized):
    summary.check(sized)
    weak = dict(sized.corners)
    figures = weak["ss_125_1v08"]
    bottom = dataclasses.replace(figures.core_bottom, conductance_s=-1e-3)
    weak["ss_125_1v08"] = dataclasses.replace(figures, core_bottom=bottom)
    with pytest.raises(SizingError, match="ss_125_1v08: start-up margin"):
        summary.check(dataclasses.replace(sized, corners=weak))


def test_check_refuses_a_triode_tail(sized):
    weak = dict(sized.corners)
    figures = weak["ff_125_1v32"]
    tail = dataclasses.replace(figures.point.tail, vds_v=figures.point.tail.vdss_v - 1e-3)
    weak["ff_125_1v32"] = dataclasses.replace(figures, point=dataclasses.replace(figures.point, tail=tail))
    with pytest.raises(SizingError, match="tail out of saturation"):
        summary.check(dataclasses.replace(sized, corners=weak))
