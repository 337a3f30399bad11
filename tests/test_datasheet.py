import numpy as np
import pytest

from urbolt.datasheet import (
    AMPLITUDE_BEGIN,
    AMPLITUDE_END,
    BEGIN,
    END,
    amplitude_lines,
    amplitude_table_lines,
    draw_curves,
    electrical_block,
    linearity_lines,
    match_status,
    read_amplitude,
    read_delay_curve,
    read_linearity,
    read_log_figure,
    read_specs,
    read_status,
    read_values,
    splice,
    summary,
    worst_corner,
    write_amplitude,
)
from urbolt.frontend import write_curve

LIMITS = """
kind = "models"

[[spec]]
name = "delay"
figure = "comparator_delay.delay_ns"
max = 4
unit = "ns"
about = "clock edge to latched decision"

[[spec]]
name = "tail"
figure = "preamp.tail_ua"
min = 54
max = 66
unit = "uA"
about = "tail current"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "power"
figure = "power.power_mw"
max = 0.55
unit = "mW"
about = "power"
corners = ["tt"]
"""

PROJECT = """
include = "limits.toml"

[[spec]]
name = "offset"
figure = "comparator_offset.offset_mv"
max = 4
unit = "mV"
about = "offset sigma"
samples = 30
statistic = "sigma"
corners = ["tt"]
"""

VALUES = """row,where,value,unit,netlist
delay,tt,1.5,ns,schematic
delay,slow_cold,3.5,ns,schematic
delay,fast_hot,1.2,ns,schematic
tail,tt temp=-40,56.0,uA,schematic
tail,tt temp=27,57.0,uA,schematic
tail,tt temp=125,58.0,uA,schematic
offset,"tt, sigma of 30 samples",2.9,mV,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to latched decision | at most 4 | 3.5 | ns | slow_cold | 1.2 | 3.5 | met on the schematic |
| tail current | at least 54, at most 66 | 56 | uA | tt temp=-40 | 56 | 58 | met on the schematic |
| power | at most 0.55 |  | mW |  |  |  | not measured |
| offset sigma | at most 4 | 2.9 | mV | tt | 2.9 | 2.9 | missed on the schematic |
"""


@pytest.fixture
def run(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "urbolt.toml").write_text(PROJECT)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(TABLE)
    corner = spec / "converter" / "tt"
    corner.mkdir(parents=True)
    (corner / "post.log").write_text("code_0 = 44\ngain_error_pct = 4.5\n")
    return tmp_path


def table_row(lines, parameter):
    rows = [line for line in lines if line.startswith(f"| {parameter} |")]
    assert len(rows) == 1
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


def test_specs_follow_the_include_first(run):
    names = [spec["name"] for spec in read_specs("urbolt.toml", run)]
    assert names == ["delay", "tail", "power", "offset"]


def test_block_gives_min_typ_max_and_not_measured(run):
    lines = electrical_block("urbolt.toml", run / "run", run)
    assert table_row(lines, "clock edge to latched decision")[2:5] == ["1.2", "1.5", "3.5"]
    tail = table_row(lines, "tail current")
    assert tail[1] == "tt (slow_cold, fast_hot not measured), at -40, 27, 125 C"
    assert tail[2:5] == ["56", "57", "58"]
    assert table_row(lines, "power")[2:5] == ["", "", ""]
    assert table_row(lines, "power")[7] == "not measured"
    assert table_row(lines, "offset sigma")[2:5] == ["", "2.9", ""]
    assert table_row(lines, "offset sigma")[7] == "missed"
    assert table_row(lines, "converter gain error against 2 VREF full scale")[3] == "4.5"
    assert "extracted" in table_row(lines, "clock edge to latched decision")[8]


@pytest.mark.parametrize("entries", [
    [("tt", 2.0), ("slow_cold", 1.0), ("fast_hot", 3.0)],
    [("fast_hot", 1.0), ("tt", 2.0), ("slow_cold", 3.0)],
])
def test_summary_takes_typ_at_tt_in_either_order(entries):
    _, low, typ, high = summary(entries, ["tt", "slow_cold", "fast_hot"])
    assert (low, typ, high) == (1.0, 2.0, 3.0)


def test_single_figure_away_from_tt_is_no_typ():
    conditions, low, typ, high = summary([("slow_cold", 2.0)], ["tt", "slow_cold", "fast_hot"])
    assert (low, typ, high) == (2.0, None, 2.0)
    assert "tt, fast_hot not measured" in conditions


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such values file"):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ndelay,tt,1.5\n", "header"),
    (VALUES.replace("1.5,ns", "fast,ns"), "not a number"),
    (VALUES.replace("1.5,ns", "nan,ns"), "not finite"),
    (VALUES + "delay,tt\n", "fields"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_values(path)


def test_status_out_of_order_fails(run):
    specs = read_specs("urbolt.toml", run)
    table = read_status(run / "run" / "spec" / "table.md")
    with pytest.raises(ValueError, match="is not the row"):
        match_status(specs, [table[1], table[0]] + table[2:])
    with pytest.raises(ValueError, match="rows"):
        match_status(specs, table[:-1])


def test_garbled_status_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| Status |", "| Verdict |"))
    with pytest.raises(ValueError, match="not a spec table"):
        read_status(path)


def test_unknown_row_in_values_fails(run):
    with (run / "run" / "spec" / "values.csv").open("a") as stream:
        stream.write("sndr,tt,58,dB,schematic\n")
    with pytest.raises(ValueError, match="sndr"):
        electrical_block("urbolt.toml", run / "run", run)


def test_log_figure_read_and_garbled(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis\npole_mhz = 108.1\n")
    assert read_log_figure(tmp_path, "pole_mhz") == 108.1
    assert read_log_figure(tmp_path, "gain") is None
    (tmp_path / "post.log").write_text("pole_mhz = 99\n")
    with pytest.raises(ValueError, match="2 values"):
        read_log_figure(tmp_path, "pole_mhz")
    (tmp_path / "post.log").write_text("pole_mhz = fast\n")
    with pytest.raises(ValueError, match="not a number"):
        read_log_figure(tmp_path, "pole_mhz")


def test_splice_replaces_between_markers():
    text = f"head\n{BEGIN}\nold\n{END}\ntail\n"
    assert splice(text, ["new"]) == f"head\n{BEGIN}\nnew\n{END}\ntail\n"
    with pytest.raises(ValueError, match="exactly one"):
        splice("head\n", ["new"])
    with pytest.raises(ValueError, match="before"):
        splice(f"{END}\n{BEGIN}\n", ["new"])


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_worst_corner_is_the_lowest_sndr(order):
    values = {"sndr": [(order[0], 57.0, "dB"), (order[1], 59.0, "dB"), ("fast_hot", 58.0, "dB")]}
    assert worst_corner(values) == order[0]


def test_worst_corner_without_model_fails():
    with pytest.raises(ValueError, match="no sndr"):
        worst_corner({"codes": [("tt", 0.4, "LSB")]})


def test_delay_curve_known_answer(tmp_path):
    path = tmp_path / "delay_overdrive.txt"
    path.write_text("overdrive_mv delay_ns\n0.1 2.6\n1 2.0\n10 1.5\n100 1.1\n")
    curve = read_delay_curve(path)
    assert curve[:, 0].tolist() == [0.1, 1, 10, 100]
    assert curve[1, 1] == 2.0


@pytest.mark.parametrize("text, message", [
    (None, "no delay curve"),
    ("delay_ns overdrive_mv\n0.1 2.6\n1 2.0\n10 1.5\n100 1.1\n", "header"),
    ("overdrive_mv delay_ns\n0.1 2.6\n1 2.0\n10 1.5\n", "4 or more rows"),
    ("overdrive_mv delay_ns\n0.1 2.6\n1 two\n10 1.5\n100 1.1\n", "not a number"),
    ("overdrive_mv delay_ns\n0 2.6\n1 2.0\n10 1.5\n100 1.1\n", "positive"),
    ("overdrive_mv delay_ns\n10 2.6\n1 2.0\n100 1.5\n1000 1.1\n", "do not rise"),
])
def test_bad_delay_curve_fails(tmp_path, text, message):
    path = tmp_path / "delay_overdrive.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_delay_curve(path)


def sine_codes(path, noise):
    phase = 2 * np.pi * 503 * np.arange(1024) / 1024 + 0.3
    codes = np.round(511.5 + 470 * np.sin(phase) + noise * np.random.default_rng(1).standard_normal(1024))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{int(code)}\n" for code in codes))


def curve_run(run):
    spec = run / "run" / "spec"
    with (spec / "values.csv").open("a") as stream:
        stream.write("sndr,tt,58,dB,schematic\nsndr,slow_cold,56.5,dB,schematic\nsndr,fast_hot,57,dB,schematic\n")
    (run / "limits.toml").write_text(LIMITS + '\n[[spec]]\nname = "front_end_transfer"\n'
                                     'figure = "front_end.transfer_error_lsb"\nmax = 0.25\n')
    sine_codes(spec / "model" / "slow_cold" / "model_codes.txt", 1.0)
    sine_codes(run / "sine.txt", 0.3)
    vid = np.linspace(-0.9, 0.9, 37)
    for corner in ("tt", "slow_cold", "fast_hot"):
        (spec / "model" / corner).mkdir(parents=True, exist_ok=True)
        (spec / "model" / corner / "delay_overdrive.txt").write_text(
            "overdrive_mv delay_ns\n0.1 2.6\n1 2.0\n10 1.5\n100 1.1\n")
        (spec / "front_end" / corner).mkdir(parents=True)
        write_curve(spec / "front_end" / corner / "front_end_residual.txt",
                    np.column_stack([vid, vid, 0.3 * np.sin(3 * vid)]))
    return spec


def test_curves_drawn_small(run, tmp_path):
    curve_run(run)
    doc = tmp_path / "doc"
    doc.mkdir()
    draw_curves("urbolt.toml", run / "run", run / "sine.txt", "slow_cold", doc, run)
    for name in ("datasheet_spectrum.png", "datasheet_delay.png", "datasheet_residual.png"):
        assert 0 < (doc / name).stat().st_size < 60_000


def test_curves_fail_on_a_missing_model_corner(run, tmp_path):
    spec = curve_run(run)
    (spec / "model" / "slow_cold" / "model_codes.txt").unlink()
    doc = tmp_path / "doc"
    doc.mkdir()
    with pytest.raises(ValueError, match="model_codes"):
        draw_curves("urbolt.toml", run / "run", run / "sine.txt", "slow_cold", doc, run)
    assert list(doc.iterdir()) == []


LINEARITY_TABLE = """run,hits_per_code,dnl_min_lsb,dnl_max_lsb,worst_code,inl_endpoint_lsb,inl_endpoint_code,inl_best_fit_lsb,inl_best_fit_code,missing_codes
tt nominal,19.10,-0.0500,0.0400,32,-0.4000,742,0.3000,990,
tt sample 1,19.10,-0.2000,0.0400,31,0.1000,771,-0.3500,991,
tt sample 2,19.10,-0.0500,0.1000,511,-0.6000,769,0.2000,990,700 701
"""


def linearity_cells(lines, name):
    row = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(row) == 1
    return [cell.strip() for cell in row[0].strip("|").split("|")]


@pytest.mark.parametrize("order", [1, -1])
def test_linearity_lines_take_nominal_and_worst(tmp_path, order):
    header, *rows = LINEARITY_TABLE.strip().splitlines()
    path = tmp_path / "linearity.csv"
    path.write_text("\n".join([header] + rows[::order]) + "\n")
    lines = linearity_lines(read_linearity(path))
    dnl = linearity_cells(lines, "DNL, worst code")
    assert dnl[1] == "tt, nominal and 2 mismatch samples"
    assert (dnl[3], dnl[4]) == ("0.05", "0.2")
    endpoint = linearity_cells(lines, "INL, endpoint, worst code")
    assert (endpoint[3], endpoint[4]) == ("0.4", "0.6")
    best_fit = linearity_cells(lines, "INL, best fit, worst code")
    assert (best_fit[3], best_fit[4]) == ("0.3", "0.35")
    missing = linearity_cells(lines, "missing codes")
    assert (missing[3], missing[4]) == ("0", "2")


@pytest.mark.parametrize("text, message", [
    (None, "no linearity table"),
    ("run,dnl\ntt nominal,0.1\n", "not a linearity table"),
    (LINEARITY_TABLE.replace("-0.0500,0.0400,32", "-0.0500,abc,32"), "not a number"),
    (LINEARITY_TABLE.replace("700 701", "700 x"), "not a number"),
    (LINEARITY_TABLE.replace("tt nominal,", "tt other,"), "no 'tt nominal' run"),
    (LINEARITY_TABLE.replace(",32,", ","), "fields"),
])
def test_garbled_linearity_table_fails(tmp_path, text, message):
    path = tmp_path / "linearity.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_linearity(path)


def amplitude_text(sndr=None, order=1):
    """An amplitude table: SNDR rising 20 dB a decade to 60 dB at 1.8 V pp, then falling as the codes stop."""
    sndr = sndr or {"tt": 0.0, "slow_cold": -1.0, "fast_hot": -2.0}
    rows = []
    for corner, shift in sndr.items():
        corner_rows = []
        for amplitude, level, base, lowest, highest in [(0.0018, -60, 1.0, 511, 512), (0.18, -20, 41.0, 466, 558),
                                                        (1.8, 0, 60.0, 35, 990), (2.0, 0.915, 35.0, 0, 1023)]:
            corner_rows.append(f"{corner},27,{amplitude},{level},{base + shift},{lowest},{highest}")
        rows += corner_rows[::order]
    return "corner,temperature_c,amplitude_vpp,level_db,sndr_db,lowest_code,highest_code\n" + "\n".join(rows) + "\n"


@pytest.mark.parametrize("sndr", [{"tt": 0.0, "slow_cold": -1.0, "fast_hot": -2.0},
                                  {"fast_hot": 0.0, "tt": -2.0, "slow_cold": -1.0}])
def test_amplitude_line_takes_the_largest_amplitude(tmp_path, sndr):
    path = tmp_path / "amplitude.csv"
    path.write_text(amplitude_text(sndr))
    table = read_amplitude(path)
    assert table["tt"][:, 0].tolist() == [0.0018, 0.18, 1.8, 2.0]
    cells = linearity_cells(amplitude_lines(table), "sine SNDR of the model at 2 V pp, codes stopped at 0 and 1023 "
                                                    "past the full scale")
    assert cells[1] == "tt, slow_cold, fast_hot"
    assert (cells[2], cells[3], cells[4]) == ("33", str(35.0 + sndr["tt"]).removesuffix(".0"), "35")


def test_amplitude_table_names_the_clipped_corners(tmp_path):
    path = tmp_path / "amplitude.csv"
    path.write_text(amplitude_text().replace("fast_hot,27,1.8,0,58.0,35,990", "fast_hot,27,1.8,0,58.0,0,990"))
    lines = amplitude_table_lines(read_amplitude(path))
    assert lines[0].startswith("| amplitude (V pp) | level (dB of 1.8 V pp) | SNDR at tt (dB)")
    assert lines[4] == "| 1.8 | +0.0 | 60.0 | 59.0 | 58.0 | fast_hot |"
    assert lines[5] == "| 2 | +0.9 | 35.0 | 34.0 | 33.0 | tt, slow_cold, fast_hot |"
    assert lines[2].endswith("| none |")


@pytest.mark.parametrize("text, message", [
    (None, "no amplitude table"),
    ("corner,amplitude_vpp,sndr_db\ntt,1.8,60\n", "not an amplitude table"),
    (amplitude_text().replace("tt,27,0.18,-20,41.0", "tt,27,0.18,-20,forty"), "not a number"),
    (amplitude_text().replace("tt,27,0.18,-20,41.0", "tt,27,0.18,-20,nan"), "not finite"),
    (amplitude_text().replace("tt,27,0.18,-20,41.0,466,558", "tt,27,0.18,-20,41.0,466"), "fields"),
    (amplitude_text().replace("fast_hot,", "ff,"), "no rows at fast_hot"),
    (amplitude_text(order=-1), "do not rise"),
    (amplitude_text().replace("slow_cold,27,0.18,", "slow_cold,27,0.2,"), "amplitudes of tt"),
    (amplitude_text().replace("tt,27,2.0,0.915,35.0,0,1023", "tt,27,2.0,0.915,35.0,0,1024"), "out of range"),
])
def test_garbled_amplitude_table_fails(tmp_path, text, message):
    path = tmp_path / "amplitude.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_amplitude(path)


def test_amplitude_spliced_and_drawn(tmp_path):
    path = tmp_path / "amplitude.csv"
    path.write_text(amplitude_text())
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"head\n{AMPLITUDE_BEGIN}\nstale line\n{AMPLITUDE_END}\ntail\n")
    write_amplitude(path, datasheet, tmp_path / "amplitude.png")
    text = datasheet.read_text()
    assert "stale line" not in text and "| 1.8 | +0.0 | 60.0 | 59.0 | 58.0 | none |" in text
    assert 0 < (tmp_path / "amplitude.png").stat().st_size < 60_000


def test_amplitude_with_a_garbled_table_leaves_the_datasheet(tmp_path):
    path = tmp_path / "amplitude.csv"
    path.write_text(amplitude_text().replace("fast_hot,", "ff,"))
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"head\n{AMPLITUDE_BEGIN}\nstale line\n{AMPLITUDE_END}\ntail\n")
    with pytest.raises(ValueError):
        write_amplitude(path, datasheet, tmp_path / "amplitude.png")
    assert "stale line" in datasheet.read_text() and not (tmp_path / "amplitude.png").exists()
