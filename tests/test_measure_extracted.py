# ----------------------------------------------------------------------------
# test_measure_extracted.py    node capacitance of extracted netlists
# ----------------------------------------------------------------------------

import pytest

from chukar.measure import extracted
from chukar.measure.extracted import ExtractedError, balance, node_capacitance_f, unbalanced

NETLIST = """\
* pair, written in the form of an extracted netlist
.subckt pair OUTP OUTN VSS
X0 OUTP gn VSS VSS sg13_lv_nmos w=6.25u l=0.13u
Cw0 OUTN OUTP 4e-15
Cw1 OUTP VSS 3.5e-15
Cw2 outn VSS 3.5f
Cw3 OUTP gn 1e-15
Cw4 OUTN OUTN 9e-15
Rfloat0 net_1 0 1e15
.ends pair
"""


def test_sums_every_capacitor_on_a_node():
    figures = node_capacitance_f(NETLIST, "pair", ["OUTP", "OUTN", "GN", "VSS"])
    assert figures["OUTP"] == pytest.approx(8.5e-15, rel=1e-12, abs=0)
    assert figures["OUTN"] == pytest.approx(7.5e-15, rel=1e-12, abs=0)
    assert figures["GN"] == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert figures["VSS"] == pytest.approx(7e-15, rel=1e-12, abs=0)


def test_a_port_without_capacitance_reads_zero():
    text = NETLIST.replace(".subckt pair OUTP OUTN VSS", ".subckt pair OUTP OUTN VSS VBN")
    assert node_capacitance_f(text, "pair", ["VBN"]) == {"VBN": 0.0}


@pytest.mark.parametrize(
    "line",
    ["Cw5 OUTP OUTN", "Cw5 OUTP OUTN 1x", "Cw5 OUTP OUTN -1f", "Cw5 OUTP OUTN value=1f", "Cw5 OUTP OUTN 1e400"],
    ids=["no value", "garbled value", "negative", "named value", "infinite"],
)
def test_garbled_capacitor_fails(line):
    with pytest.raises(ExtractedError, match="Cw5"):
        node_capacitance_f(NETLIST.replace(".ends pair", f"{line}\n.ends pair"), "pair", ["OUTP"])


def test_missing_node_and_empty_netlist_fail():
    with pytest.raises(ExtractedError, match="no node GP"):
        node_capacitance_f(NETLIST, "pair", ["OUTP", "GP"])
    with pytest.raises(ExtractedError, match="no capacitor"):
        node_capacitance_f("* empty\n.subckt pair OUTP\n.ends pair\n", "pair", ["OUTP"])
    with pytest.raises(ExtractedError, match="no node named"):
        node_capacitance_f(NETLIST, "pair", [])


OTHER = """\
.subckt other OUTP VSS
Cw0 OUTP VSS 5e-15
.ends other
"""


@pytest.mark.parametrize("text", [OTHER + NETLIST, NETLIST + OTHER], ids=["other cell first", "other cell last"])
def test_counts_only_the_named_subcircuit(text):
    # OUTP of another subcircuit used to add its 5 fF to the pair's 8.5 fF
    assert node_capacitance_f(text, "pair", ["OUTP"])["OUTP"] == pytest.approx(8.5e-15, rel=1e-12, abs=0)
    assert node_capacitance_f(text, "other", ["OUTP"])["OUTP"] == pytest.approx(5e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "text, message",
    [
        (NETLIST.replace(".ends pair\n", ""), "no .ends"),
        (NETLIST.replace("Cw3 OUTP gn 1e-15\n", "").split("Cw4")[0], "no .ends"),
        (NETLIST + NETLIST, "2 times"),
        (NETLIST.replace("Cw4", ".subckt inner A\n.ends inner\nCw4"), "begins inside"),
        (NETLIST.replace(".ends pair", ".ends other"), "ends another"),
        (OTHER, "no subcircuit pair"),
    ],
    ids=["cut before .ends", "cut inside", "defined twice", "nested", "wrong end", "absent"],
)
def test_subcircuit_cut_or_garbled_fails(text, message):
    with pytest.raises(ExtractedError, match=message):
        node_capacitance_f(text, "pair", ["OUTP"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractedError, match="missing"):
        extracted.read_capacitance_f(tmp_path / "xpair_n.spice", "xpair_n", ["OUTP"])


@pytest.mark.parametrize("first, second", [(10e-15, 10.3e-15), (10.3e-15, 10e-15)], ids=["OUTN larger", "OUTP larger"])
def test_balance_is_the_same_in_both_orders(first, second):
    assert balance(first, second) == pytest.approx(1.03, rel=1e-12, abs=0)
    figures = {"OUTP": first, "OUTN": second}
    assert unbalanced(figures, [("OUTP", "OUTN")]) == ["OUTP/OUTN = 1.0300, over 1 + 0.02"]
    assert unbalanced(figures, [("OUTN", "OUTP")]) == ["OUTN/OUTP = 1.0300, over 1 + 0.02"]


@pytest.mark.parametrize("second, count", [(10.199e-15, 0), (10.201e-15, 1)], ids=["just inside", "just past"])
def test_balance_limit(second, count):
    assert len(unbalanced({"OUTP": 10e-15, "OUTN": second}, [("OUTP", "OUTN")])) == count
    assert len(unbalanced({"OUTP": second, "OUTN": 10e-15}, [("OUTP", "OUTN")])) == count


@pytest.mark.parametrize("value", [0.0, -1e-15, None, True, float("inf"), float("nan")])
def test_balance_refuses_what_is_not_a_capacitance(value):
    with pytest.raises(ExtractedError, match="not a positive number"):
        balance(value, 1e-15)
    with pytest.raises(ExtractedError, match="not a positive number"):
        balance(1e-15, value)


@pytest.mark.parametrize("limit", [float("nan"), float("inf"), -0.01, "0.02", None])
def test_unbalanced_refuses_a_garbled_limit(limit):
    with pytest.raises(ExtractedError, match="limit"):
        unbalanced({"OUTP": 10e-15, "OUTN": 12.2e-15}, [("OUTP", "OUTN")], limit)


def test_command_prints_figures_and_fails_on_imbalance(tmp_path, capsys):
    path = tmp_path / "pair.spice"
    path.write_text(NETLIST)
    assert extracted.main([str(path), "OUTP", "OUTN"]) == 1
    out = capsys.readouterr()
    assert "OUTP       8.500 fF" in out.out and "OUTP/OUTN 1.1333" in out.out
    assert "unbalanced" in out.err
    assert extracted.main([str(path), "OUTP", "OUTN", "--limit", "0.2"]) == 0
    assert extracted.main([str(tmp_path / "none.spice"), "OUTP", "OUTN"]) == 1


@pytest.mark.parametrize("limit", ["nan", "inf", "-0.5"])
def test_command_fails_on_a_garbled_limit(tmp_path, capsys, limit):
    # --limit nan used to pass a 22 % imbalance
    path = tmp_path / "pair.spice"
    path.write_text(NETLIST.replace("Cw1 OUTP VSS 3.5e-15", "Cw1 OUTP VSS 4.65e-15"))
    assert extracted.main([str(path), "OUTP", "OUTN", "--limit", limit]) == 1
    assert "limit" in capsys.readouterr().err


def test_command_reads_the_named_cell(tmp_path, capsys):
    path = tmp_path / "both.spice"
    path.write_text(OTHER + NETLIST)
    assert extracted.main([str(path), "OUTP", "OUTN", "--cell", "pair", "--limit", "0.2"]) == 0
    assert "OUTP       8.500 fF" in capsys.readouterr().out
    assert extracted.main([str(path), "OUTP", "OUTN"]) == 1
    assert "no subcircuit both" in capsys.readouterr().err
