# ----------------------------------------------------------------------------
# test_spice.py    ngspice runner, corners and deck header
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from chukar import spice
from chukar.kit import Kit, KitError, default_kit, pdk_root
from chukar.sizing import core
from chukar.spice import Corner, CornerError, SpiceError

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "dco.limits.toml"

DIVIDER = """* divider
V1 a 0 DC 1.2
R1 a b 1k
R2 b 0 3k
.control
op
let ratio = v(b) / v(a)
print ratio
.endc
.end
"""


@pytest.fixture(scope="module")
def kit():
    return default_kit()


def write_limits(tmp_path, corner_text: str) -> Path:
    path = tmp_path / "dco.limits.toml"
    path.write_text('kind = "analog"\n\n[[corner]]\n' + corner_text)
    return path


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def test_run_returns_printed_figures(tmp_path):
    figures = spice.run(DIVIDER, tmp_path / "divider", expect=("ratio",))
    assert figures["ratio"] == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "divider" / "deck.cir").is_file()
    assert "ratio" in (tmp_path / "divider" / "ngspice.log").read_text()


def test_run_has_one_thread_and_a_fixed_seed(tmp_path):
    deck = "* settings\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho threads = $num_threads\necho seed = $rndseed\n.endc\n.end\n"
    figures = spice.run(deck, tmp_path / "settings", expect=("threads", "seed"))
    assert figures["threads"] == 1
    assert figures["seed"] == 1


def solver_line(folder: Path) -> str:
    lines = [line for line in (folder / "ngspice.log").read_text().splitlines() if "Direct Linear Solver" in line]
    assert len(lines) == 1
    return lines[0].strip()


def test_run_uses_klu_without_the_header(tmp_path):
    spice.run(DIVIDER, tmp_path / "bare", expect=("ratio",))
    assert solver_line(tmp_path / "bare") == "Using KLU as Direct Linear Solver"


def test_run_keeps_the_sparse_solver_that_a_deck_asks_for(tmp_path):
    deck = DIVIDER.replace("* divider\n", "* divider\n.option sparse\n")
    figures = spice.run(deck, tmp_path / "sparse", expect=("ratio",))
    assert solver_line(tmp_path / "sparse").startswith("Using SPARSE")
    assert figures["ratio"] == pytest.approx(0.75, rel=1e-6)


FLOATING = """* floating node
I1 0 a 1m
C1 a 0 1p
V1 b 0 1
R1 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_singular_matrix_with_both_solvers_raises(tmp_path):
    with pytest.raises(SpiceError, match="singular matrix:  check node a"):
        spice.run(FLOATING, tmp_path / "floating", expect=("v(b)",))
    assert solver_line(tmp_path / "floating").startswith("Using SPARSE")
    assert "Using KLU" in (tmp_path / "floating" / spice.KLU_LOG_NAME).read_text()


def test_singular_matrix_of_a_sparse_deck_is_not_run_again(tmp_path):
    with pytest.raises(SpiceError, match="singular matrix"):
        spice.run(FLOATING.replace("* floating node\n", "* floating node\n.option sparse\n"), tmp_path / "sparse")
    assert not (tmp_path / "sparse" / spice.KLU_LOG_NAME).exists()


def test_core_sweep_at_ss_m40_warns_with_klu_alone(tmp_path, kit):
    # a miss of KLU, kept: the default solver gives the same sweep clean
    corner = {corner.name: corner for corner in spice.corners_from_limits(LIMITS)}["ss_m40_1v08"]
    spice.run(core.sweep_deck(core.design(), corner, kit), tmp_path)
    assert "singular matrix" in (tmp_path / spice.KLU_LOG_NAME).read_text()
    assert solver_line(tmp_path).startswith("Using SPARSE")


def test_klu_warning_runs_again_with_the_default_solver(monkeypatch, tmp_path):
    decks = []

    def run_once(deck, folder, expect, timeout_s):
        decks.append(deck)
        (folder / spice.LOG_NAME).write_text(f"run {len(decks)}")
        if len(decks) == 1:
            raise spice.SingularMatrix("ngspice reported 'Warning: singular matrix'")
        return {"ratio": 0.75}

    tmp_path.joinpath("run").mkdir()
    monkeypatch.setattr(spice, "run_once", run_once)
    deck = "* title\n.option klu\nV1 a 0 1\n.end\n"
    assert spice.run(deck, tmp_path / "run", expect=("ratio",)) == {"ratio": 0.75}
    assert decks == [deck, "* title\n.option sparse\nV1 a 0 1\n.end\n"]
    assert (tmp_path / "run" / spice.KLU_LOG_NAME).read_text() == "run 1"


def test_sparse_deck_without_the_header():
    assert spice.sparse_deck(DIVIDER).splitlines()[:2] == ["* divider", ".option sparse"]


@pytest.mark.parametrize(
    "line, message",
    [
        ("R2 b 0 3k foo=3", r"unknown parameter \(foo\)"),
        ("R2 b 0 3k\nR3 b", "not a valid resistor instance line"),
    ],
)
def test_syntax_error_raises(tmp_path, line, message):
    deck = DIVIDER.replace("R2 b 0 3k", line)
    with pytest.raises(SpiceError, match=message):
        spice.run(deck, tmp_path / "syntax", expect=("ratio",))


def test_missing_library_raises(tmp_path):
    deck = DIVIDER.replace("V1 a 0 DC 1.2", ".lib /nonexistent/cornerMOSlv.lib mos_tt\nV1 a 0 DC 1.2")
    with pytest.raises(SpiceError, match="exited with 1 .*cornerMOSlv.lib"):
        spice.run(deck, tmp_path / "library", expect=("ratio",))


def test_missing_figure_raises(tmp_path):
    with pytest.raises(SpiceError, match="gain was not printed"):
        spice.run(DIVIDER, tmp_path / "missing", expect=("ratio", "gain"))


def test_unparsable_figure_raises(tmp_path):
    deck = DIVIDER.replace("print ratio", "print ratio\necho gain = high")
    with pytest.raises(SpiceError, match="gain = high is not a number"):
        spice.run(deck, tmp_path / "garbled", expect=("ratio", "gain"))


def test_figure_printed_twice_with_different_values_raises(tmp_path):
    deck = DIVIDER.replace("print ratio", "print ratio\necho ratio = 0.5")
    with pytest.raises(SpiceError, match="printed twice"):
        spice.run(deck, tmp_path / "twice", expect=("ratio",))


@pytest.mark.parametrize("second", ["0.76", "0.749", "-0.75"])
def test_figures_printed_twice(second):
    figures, garbled = spice.figures_from_output(f"ratio = 0.75\nratio = {second}\n")
    assert "ratio" not in figures and "printed twice" in garbled["ratio"]
    figures, garbled = spice.figures_from_output(f"ratio = {second}\nratio = 0.75\n")
    assert "ratio" not in figures and "printed twice" in garbled["ratio"]


def test_figure_printed_twice_alike_is_kept():
    figures, garbled = spice.figures_from_output("ratio = 0.75\nratio = 7.5e-1\n")
    assert figures == {"ratio": 0.75} and garbled == {}


def test_failed_measure_raises(tmp_path):
    deck = """* measure that never triggers
V1 a 0 DC 0 AC 1
R1 a b 1k
C1 b 0 1p
.control
ac lin 5 1e6 1e9
meas ac corner_hz when vm(b)=5
print vm(b)
.endc
.end
"""
    with pytest.raises(SpiceError, match="corner_hz"):
        spice.run(deck, tmp_path / "measure", expect=("corner_hz",))


def test_missing_vector_raises(tmp_path):
    deck = DIVIDER.replace("print ratio", "print ratio nothing")
    with pytest.raises(SpiceError, match="nothing"):
        spice.run(deck, tmp_path / "vector", expect=("ratio",))


def test_deck_without_title_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="title"):
        spice.run(".op\n.end\n", tmp_path / "title")


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------


def library_sections(path: Path) -> set[str]:
    return {match.lower() for match in re.findall(r"^\.LIB\s+(\w+)", path.read_text(), re.MULTILINE | re.IGNORECASE)}


def test_header_names_existing_sections(kit):
    for corner in spice.corners_from_limits(LIMITS):
        lines = spice.header(corner, kit)
        libraries = [line.split() for line in lines if line.startswith(".lib")]
        assert [Path(words[1]).name for words in libraries] == ["cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib"]
        for _, path, section in libraries:
            assert section in library_sections(Path(path)), f"{section} is not in {path}"
        assert f".temp {corner.temp_c:g}" in lines


def test_header_loads_psp_before_parsing(kit):
    lines = spice.header(spice.TYPICAL, kit)
    control = lines[lines.index(".control") : lines.index(".endc")]
    assert f"pre_osdi {kit.osdi / 'psp103.osdi'}" in control
    assert "set num_threads=1" in control


def test_header_runs_a_kit_device(tmp_path, kit):
    deck = "\n".join(
        [
            "* nmos at full gate drive",
            *spice.header(spice.TYPICAL, kit),
            "VG g 0 1.2",
            "VD d 0 1m",
            "XM d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
            ".control",
            "op",
            "let drain_a = -i(vd)",
            "print drain_a",
            ".endc",
            ".end",
        ]
    )
    figures = spice.run(deck, tmp_path / "device", expect=("drain_a",))
    assert solver_line(tmp_path / "device") == "Using KLU as Direct Linear Solver"

    # about 1/(k' W/L (VDD - Vt)) = 630 ohm at 1 mV, k' 300 uA/V2 and Vt 0.51 V
    assert figures["drain_a"] == pytest.approx(1e-3 / 630, rel=0.25)


def test_header_chooses_the_solver(kit):
    assert ".option klu" in spice.header(spice.TYPICAL, kit)
    lines = spice.header(spice.TYPICAL, kit, solver="sparse")
    assert ".option sparse" in lines and ".option klu" not in lines
    # a netlist line, outside .control
    assert lines.index(".option sparse") < lines.index(".control")


@pytest.mark.parametrize("solver", ["KLU", "umfpack", "", None])
def test_header_refuses_an_unknown_solver(kit, solver):
    with pytest.raises(SpiceError, match="solver"):
        spice.header(spice.TYPICAL, kit, solver=solver)


def test_header_of_wrong_kit_fails():
    with pytest.raises(KitError):
        spice.header(spice.TYPICAL, Kit(pdk_root(), name="nokit"))


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------


def test_corners_of_the_limits_file():
    corners = {corner.name: corner for corner in spice.corners_from_limits(LIMITS)}
    assert list(corners)[:3] == ["tt", "ss_m40_1v08", "ff_125_1v32"]
    assert corners["tt"] == Corner("tt", "tt", 1.2, 27, "typ", "typ")
    assert corners["ss_m40_1v08"] == Corner("ss_m40_1v08", "ss", 1.08, -40, "wcs", "wcs")
    assert corners["ff_125_1v32"].cap == "bcs"


def test_missing_limits_file(tmp_path):
    with pytest.raises(CornerError, match="limits file missing"):
        spice.corners_from_limits(tmp_path / "absent.toml")


@pytest.mark.parametrize(
    "text, message",
    [
        ('name = "tt"\nprocess = "tt"\ntemp = 27\n', r"missing keys \['vdd'\]"),
        ('name = "tt"\nprocess = "xx"\nvdd = 1.2\ntemp = 27\n', "process 'xx'"),
        ('name = "tt"\nprocess = "tt"\nvdd = "1.2"\ntemp = 27\n', "vdd_v = '1.2' is not a number"),
        ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\ncap = "huge"\n', "cap = 'huge'"),
        ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\ntmp = 3\n', r"unknown keys \['tmp'\]"),
        ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = \n', "not valid TOML"),
        ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\ncap = ["typ"]\n', r"cap = \['typ'\]"),
        ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = 3\n', "res = 3"),
        ('name = "tt"\nprocess = ["tt"]\nvdd = 1.2\ntemp = 27\n', "process"),
        ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 175.5\n', "outside -60 to 175"),
        ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = -60.5\n', "outside -60 to 175"),
    ],
)
def test_garbled_corner(tmp_path, text, message):
    with pytest.raises(CornerError, match=message):
        spice.corners_from_limits(write_limits(tmp_path, text))


def test_limits_without_corners(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(CornerError, match="no \\[\\[corner\\]\\]"):
        spice.corners_from_limits(path)


@pytest.mark.parametrize("temp_c", [-60.5, 175.5, 1000.0])
def test_temperature_just_past_the_range(temp_c):
    with pytest.raises(CornerError, match="outside -60 to 175"):
        spice.Corner("hot", "tt", 1.2, temp_c)


@pytest.mark.parametrize("temp_c", [-60.0, 175.0])
def test_temperature_at_the_range_ends(temp_c):
    assert spice.Corner("edge", "tt", 1.2, temp_c).temp_c == temp_c


@pytest.mark.parametrize("key", ["cap", "res"])
def test_passive_corner_as_a_list(key):
    with pytest.raises(CornerError, match="is not typ, bcs or wcs"):
        spice.Corner("tt", "tt", 1.2, 27.0, **{key: ["typ"]})


# ----------------------------------------------------------------------------
# MOS instance parameters
# ----------------------------------------------------------------------------

NETLIST = """.subckt cell A B VSS
X0 A B VSS VSS sg13_lv_nmos ad=0.1p w=0.15u l=1u pre_layout=0
XM1 B A VSS VSS sg13_lv_pmos w=1u l=0.13u ng=1
X2 A B cap_cmim w=2u l=2u
.ends cell
"""


def test_mos_parameter_added_and_replaced():
    text = spice.set_mos_parameter(NETLIST, "pre_layout", 1)
    lines = text.splitlines()
    assert lines[1] == "X0 A B VSS VSS sg13_lv_nmos ad=0.1p w=0.15u l=1u pre_layout=1"
    assert lines[2] == "XM1 B A VSS VSS sg13_lv_pmos w=1u l=0.13u ng=1 pre_layout=1"
    # the capacitor and the block lines stay as they were
    assert lines[0] == ".subckt cell A B VSS" and lines[3] == "X2 A B cap_cmim w=2u l=2u"
    assert text.endswith("\n")


def test_mos_parameter_refusals():
    with pytest.raises(spice.SpiceError, match="no MOS"):
        spice.set_mos_parameter("X2 A B cap_cmim w=2u l=2u\n", "rfmode", 1)
    with pytest.raises(spice.SpiceError, match="continues"):
        spice.set_mos_parameter("XM1 B A VSS VSS sg13_lv_pmos w=1u\n+ l=0.13u\n", "rfmode", 1)
    with pytest.raises(spice.SpiceError, match="no instance parameter"):
        spice.set_mos_parameter(NETLIST, "pre layout", 0)


# ----------------------------------------------------------------------------
# Sweep tables and workers
# ----------------------------------------------------------------------------


def write_table(tmp_path, rows: str) -> Path:
    path = tmp_path / "sweep.dat"
    path.write_text(rows)
    return path


def test_read_table_hand_figures(tmp_path):
    table = spice.read_table(write_table(tmp_path, "0 1\n1 2\n2 3\n"), 2)
    assert table.shape == (3, 2) and table[2, 1] == 3.0


@pytest.mark.parametrize("width", [True, 1.0, 0, -2, "2"])
def test_read_table_refuses_a_garbled_width(tmp_path, width):
    # True used to stand for one column
    with pytest.raises(SpiceError, match="width"):
        spice.read_table(write_table(tmp_path, "0\n1\n2\n"), width)


@pytest.mark.parametrize("rows", [False, 0, 2.5])
def test_read_table_refuses_a_garbled_row_count(tmp_path, rows):
    with pytest.raises(SpiceError, match="least_rows"):
        spice.read_table(write_table(tmp_path, "0 1\n1 2\n2 3\n"), 2, rows)


@pytest.mark.parametrize(
    "rows", ["0 1\n1 2\n", "0 1\n1 2\n2\n", "0 1\n1 inf\n2 3\n", "0 1\n1 x\n2 3\n"], ids=["short", "ragged", "infinite", "text"]
)
def test_read_table_refuses_a_garbled_file(tmp_path, rows):
    with pytest.raises(SpiceError):
        spice.read_table(write_table(tmp_path, rows), 2)


def test_workers():
    assert spice.workers(3) == 3
    assert spice.workers() >= 1
    for count in (0, -1, True, 2.0, "2"):
        with pytest.raises(SpiceError, match="workers"):
            spice.workers(count)
