# ----------------------------------------------------------------------------
# test_inductor_model.py    inductor2 model against ngspice, PCell and Magic
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

from chukar import spice
from chukar.kit import default_kit
from chukar.sizing.inductor import Spiral, sidewall_cap_per_m, tank_spiral

MODEL = Path(__file__).resolve().parents[1] / "models" / "inductor2.lib"
OMEGA = 2 * math.pi * 5e9

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------


def model_deck(spiral: Spiral, temp_c: float, lroute: float = 0.0, rroute: float = 0.0) -> str:
    instance = spiral.spice("L", "p", "m", "0") + f" lroute={lroute:g} rroute={rroute:g}"
    return "\n".join(
        [
            "* inductor2 model, differential impedance at 5 GHz",
            f".include {MODEL}",
            "VP p 0 DC 0 AC 0.5",
            "VM m 0 DC 0 AC 0.5 180",
            instance,
            f".temp {temp_c:g}",
            ".control",
            "set num_threads=1",
            "ac lin 1 5e9 5e9",
            "let z = (v(p) - v(m)) / (-i(vp))",
            "let zr = real(z)",
            "let zi = imag(z)",
            "print zr zi",
            ".endc",
            ".end",
        ]
    )


def run_model(spiral: Spiral, folder: Path, temp_c: float, lroute: float = 0.0, rroute: float = 0.0) -> complex:
    figures = spice.run(model_deck(spiral, temp_c, lroute, rroute), folder, expect=("zr", "zi"))

    # ngspice only warns when it raises a 0 ohm resistor to 1e-12 ohm
    log = (folder / spice.LOG_NAME).read_text()
    warnings = [line for line in log.splitlines() if re.search(r"\bwarning\b", line, re.IGNORECASE)]
    assert not warnings, warnings
    return complex(figures["zr"], figures["zi"])


# width, spacing, inner diameter and turns; spirals are built in the tests,
# not at import
HAND = (10_000, 3_000, 100_000, 2)


def hand() -> Spiral:
    return Spiral(*HAND)


@pytest.mark.parametrize(
    "geometry",
    [
        HAND,
        (14_000, 3_000, 132_670, 2),
        (10_000, 3_000, 200_000, 1),
        (10_000, 3_000, 200_000, 3),
    ],
    ids=["hand", "tank", "one turn", "three turns"],
)
@pytest.mark.parametrize(
    "temp_c, lroute, rroute",
    [(27.0, 0.0, 0.0), (125.0, 0.0, 0.0), (27.0, 35e-12, 0.18), (125.0, 35e-12, 0.18)],
    ids=["27C", "125C", "27C routes", "125C routes"],
)
def test_model_matches_the_python_network(tmp_path, geometry, temp_c, lroute, rroute):
    spiral = Spiral(*geometry)
    simulated = run_model(spiral, tmp_path / "run", temp_c, lroute, rroute)
    computed = spiral.impedance(5e9, temp_c, route_h=lroute, route_ohm=rroute)
    assert simulated.real == pytest.approx(computed.real, rel=0.005, abs=0)
    assert simulated.imag == pytest.approx(computed.imag, rel=0.005, abs=0)


def test_model_against_the_hand_network(tmp_path):
    # the hand calculation of test_sizing_inductor.py, 2.741162 + j 26.30707
    simulated = run_model(hand(), tmp_path / "run", 27.0)
    assert simulated.real == pytest.approx(2.741162, rel=1e-4, abs=0)
    assert simulated.imag == pytest.approx(26.30707, rel=1e-4, abs=0)


def test_effective_inductance(tmp_path):
    # The shunt capacitance lifts Im(Z) / omega above the current-sheet L by
    # about 1 / (1 - omega^2 L C_par). For the hand spiral, L = 0.8308136 nH
    # and C_par = 9.650967 fF:
    #   omega^2 L C_par = 9.869604e20 * 0.8308136e-9 * 9.650967e-15 = 7.913557e-3
    #   1 / (1 - 7.913557e-3)                                        = 1.007977
    simulated = run_model(hand(), tmp_path / "run", 27.0)
    effective = simulated.imag / OMEGA
    assert effective == pytest.approx(hand().current_sheet_h(), rel=0.03, abs=0)
    assert effective / hand().current_sheet_h() == pytest.approx(1.007977, rel=1e-3, abs=0)


def test_tank_spiral_q_in_ngspice(tmp_path):
    spiral = tank_spiral()
    simulated = run_model(spiral, tmp_path / "run", 27.0)
    assert simulated.imag / simulated.real >= 12
    assert simulated.imag / simulated.real == pytest.approx(spiral.q(5e9, 27.0), rel=0.005, abs=0)


def test_missing_model_fails(tmp_path):
    deck = model_deck(hand(), 27.0).replace(str(MODEL), str(tmp_path / "absent.lib"))
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run", expect=("zr", "zi"))


# ----------------------------------------------------------------------------
# PCell
# ----------------------------------------------------------------------------


def drawn_lengths(spiral: Spiral) -> tuple[float, float]:
    """TopMetal2 and TopMetal1 area of the kit's PCell over w, in m."""
    import klayout.db as db

    kit = default_kit()
    kit.device_library()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("inductor2", "SG13_dev", spiral.pcell_params())
    lengths = []
    for name in ("TopMetal2", "TopMetal1"):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))
        region.merge()
        lengths.append(region.area() * layout.dbu**2 * 1e-12 / (spiral.width_nm * 1e-9))
    return lengths[0], lengths[1]


@pytest.mark.parametrize(
    "geometry",
    [
        HAND,
        (14_000, 3_000, 132_670, 2),
        (6_000, 3_000, 190_000, 1),
        (10_000, 3_000, 200_000, 1),
        (10_000, 3_000, 170_000, 3),
        (20_000, 3_000, 300_000, 3),
        (14_000, 3_000, 230_000, 4),
        (6_000, 2_100, 110_000, 3),
    ],
    ids=lambda geometry: "w{}_s{}_d{}_n{}".format(*geometry),
)
def test_lengths_against_the_pcell(geometry):
    # The drawn metal over w exceeds the current-carrying length by the via
    # landings beyond the via centres and the stubs below the pin centres,
    # which the model does not count:
    #   TopMetal2   one turn: 2 * 1 um; more turns: w for each crossover and
    #               w for the two lead vias, n w in all
    #   TopMetal1   2 * (1 um + w / 2) for the leads and w for each underpass
    # What remains was below 1.2 um, from the PCell's grid snapping, which is
    # under 0.1 % of the wire length.
    spiral = Spiral(*geometry)
    spiral.check_pcell()
    topmetal2, topmetal1 = drawn_lengths(spiral)
    width = spiral.width_nm * 1e-9
    turns = spiral.turns

    landings = 2e-6 if turns == 1 else turns * width
    assert topmetal2 == pytest.approx(spiral.wire_length_m() + landings, rel=1e-3, abs=0)
    assert 1.0 <= topmetal2 / spiral.wire_length_m() <= 1.03

    if turns == 1:
        assert topmetal1 == 0
    else:
        series = spiral.underpass_length_m() + spiral.lead_length_m()
        landings = 2 * (1e-6 + width / 2) + (turns - 1) * width
        assert topmetal1 == pytest.approx(series + landings, rel=1e-3, abs=0)


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

MAGIC_SCRIPT = """\
foreach gap {{{gaps}}} {{
  load pair_[string map {{. _}} $gap]
  box 0um 0um 200um 10um
  paint metal7
  label A c metal7
  box 0um [expr {{10 + $gap}}]um 200um [expr {{20 + $gap}}]um
  paint metal7
  label B c metal7
  port makeall
  extract all
  ext2spice cthresh 0
  ext2spice
}}
quit -noprompt
"""


def test_sidewall_law_against_magic(tmp_path):
    # Two TopMetal2 wires 10 um wide and 200 um long, 3.01 um and 5 um apart.
    # Magic rounds the offset 1.893 um to 1.89 um, which moves the coupling by
    # 0.06 % at 3.01 um, so the extracted C must lie within 0.2 % of
    # B L / (s + c):
    #   3.01 um   227.323 / 4.903 * 200 = 9.272813 fF
    #   5 um      227.323 / 6.893 * 200 = 6.595764 fF
    rcfile = default_kit().base / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    script = tmp_path / "pairs.tcl"
    gaps = (3.01, 5.0)
    script.write_text(MAGIC_SCRIPT.format(gaps=" ".join(f"{gap:g}" for gap in gaps)))
    subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        check=True,
    )

    for gap, hand_f in zip(gaps, (9.272813e-15, 6.595764e-15)):
        netlist = (tmp_path / f"pair_{gap:g}".replace(".", "_")).with_suffix(".spice").read_text()
        match = re.search(r"^C\d+ (?:A B|B A) ([0-9.]+)f\s*$", netlist, re.MULTILINE)
        assert match, netlist
        extracted = float(match.group(1)) * 1e-15
        assert sidewall_cap_per_m(gap * 1e-6) * 200e-6 == pytest.approx(hand_f, rel=1e-6, abs=0)
        assert extracted == pytest.approx(hand_f, rel=2e-3, abs=0)

    # The oxide capacitance of the model counts area and fringe of a wire in
    # full: 2000 um2 * 3.233 + 420 um * 31.175 aF = 19.56 fF. Magic gives each
    # wire of the 3.01 um pair 14.09 fF, because the facing edge is shielded,
    # so the model stands about 39 % above it. This pins that known excess.
    netlist = (tmp_path / "pair_3_01.spice").read_text()
    match = re.search(r"^C\d+ A sub ([0-9.]+)f\s*$", netlist, re.MULTILINE)
    assert match, netlist
    full_f = (2000 * 3.233 + 420 * 31.175) * 1e-18
    assert full_f == pytest.approx(19.559e-15, rel=1e-4, abs=0)
    assert full_f / (float(match.group(1)) * 1e-15) == pytest.approx(1.39, abs=0.02)
