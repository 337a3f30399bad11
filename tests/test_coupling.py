from pathlib import Path

import pytest

from urbolt.coupling import figures, main, read_capacitors

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BALANCED = CASES / "coupling_balanced.spice"


def with_lines(tmp_path, *lines):
    """The balanced netlist with capacitors added before its .ends."""
    text = BALANCED.read_text().replace(".ends", "\n".join(lines) + "\n.ends")
    path = tmp_path / "core.spice"
    path.write_text(text)
    return figures(*read_capacitors(path))


# known answers

def test_balanced_core():
    result = figures(*read_capacitors(BALANCED))
    assert result["coupling_difference_ff"] == pytest.approx(0, abs=1e-9)
    assert result["bp9_own_ff"] == pytest.approx(0, abs=1e-9)
    assert result["fixed_topp_ff"] == pytest.approx(52.0)
    assert result["fixed_topn_ff"] == pytest.approx(52.0)


def test_capacitors_on_one_pair_add_up_in_either_node_order(tmp_path):
    result = with_lines(tmp_path, "Cx1 topn vref 1.5e-15", "Cx2 vref topn 0.5e-15")
    assert result["fixed_topn_ff"] == pytest.approx(54.0)
    assert result["fixed_topp_ff"] == pytest.approx(52.0)


def test_plate_to_plate_and_comparator_nets_are_not_fixed(tmp_path):
    result = figures(*read_capacitors(BALANCED))
    assert result["fixed_topp_ff"] == pytest.approx(result["fixed_topn_ff"])


# asymmetries of both signs

@pytest.mark.parametrize("plate, sign", [("topp", 1), ("topn", -1)])
def test_clock_beside_one_plate(tmp_path, plate, sign):
    result = with_lines(tmp_path, f"Cx1 comp_clk {plate} 2.0e-15")
    assert result["comp_clk_ff"] == pytest.approx(sign * 2.0)
    assert result["coupling_difference_ff"] == pytest.approx(2.0)
    assert result["worst_net"] == "comp_clk_ff"


@pytest.mark.parametrize("p_line, n_line, name, value", [
    ("Cx1 bp9 topp 0.7e-15", "", "bp9_own_ff", 0.7),
    ("", "Cx1 bn9 topn 0.7e-15", "bp9_own_ff", -0.7),
    ("Cx1 bp4 topn 0.6e-15", "", "bp4_across_ff", 0.6),
    ("", "Cx1 bn4 topp 0.6e-15", "bp4_across_ff", -0.6),
    ("Cx1 dp2 topp 0.3e-15", "", "dp2_own_ff", 0.3),
])
def test_one_side_against_the_other(tmp_path, p_line, n_line, name, value):
    result = with_lines(tmp_path, *(line for line in (p_line, n_line) if line))
    assert result[name] == pytest.approx(value)
    assert result["coupling_difference_ff"] == pytest.approx(abs(value))


def test_bottom_plate_to_its_own_plate_is_not_an_asymmetry():
    # bit 9 holds 20 fF to its own plate on both sides, which must not count
    result = figures(*read_capacitors(BALANCED))
    assert result["bp9_own_ff"] == pytest.approx(0, abs=1e-9)
    assert result["bp9_across_ff"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [("0.4e-15", "0.9e-15"), ("0.9e-15", "0.4e-15")])
def test_worst_is_the_larger_in_either_order(tmp_path, first, second):
    result = with_lines(tmp_path, f"Cx1 sample topp {first}", f"Cx2 q topn {second}")
    larger = max(float(first), float(second)) * 1e15
    assert result["coupling_difference_ff"] == pytest.approx(larger)
    assert result["worst_net"] == ("sample_ff" if float(first) > float(second) else "q_ff")


# inputs that must fail

def test_missing_net_fails():
    with pytest.raises(ValueError, match="missing from the extraction: xsampler_hold"):
        figures(*read_capacitors(CASES / "coupling_missing_net.spice"))


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="does not parse"):
        read_capacitors(CASES / "coupling_garbled.spice")


def test_unknown_line_fails(tmp_path):
    with pytest.raises(ValueError, match="line does not parse"):
        with_lines(tmp_path, "V1 topp 0 1")


def test_bad_value_fails(tmp_path):
    with pytest.raises(ValueError, match="value does not parse"):
        with_lines(tmp_path, "Cx1 sample topp {coupling}")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        read_capacitors(tmp_path / "core.spice")


def test_main_exits_non_zero_without_a_netlist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main() == 1
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "core.spice"))
    assert main() == 1


def test_main_prints_the_worst(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(BALANCED))
    assert main() == 0
    out = capsys.readouterr().out
    assert "coupling_difference_ff = 0.0000" in out
    assert "fixed_topp_ff = 52.0000" in out
