import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from urbolt import model
from urbolt.codes import eight_inputs
from urbolt.model import RunError
from urbolt.waves import write_wrdata

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.params"
EIGHT_IDEAL_CODES = [64, 192, 320, 448, 576, 704, 832, 960]


# deck preparation

DECK = """* a bench
.include $ROOT/cells/sar_comparator.sp
.include $ROOT/cells/sar_analog.sp
.param overdrive=1m
vin in 0 {overdrive}
.end
"""


def test_deck_drops_netlist_cells_and_keeps_parents():
    text = model.prepare_deck(DECK, "h.spice", "c.spice", {"sar_comparator"}, "/project")
    lines = text.splitlines()
    assert lines[:3] == ["* a bench", ".include h.spice", ".include c.spice"]
    assert ".include /project/cells/sar_analog.sp" in lines
    assert not any("sar_comparator" in line for line in lines)
    assert ".param overdrive=1m" in lines


def test_deck_replaces_a_parameter():
    text = model.prepare_deck(DECK, "h", "c", set(), "/p", {"overdrive": "0.1m"})
    assert ".param overdrive=0.1m" in text.splitlines()
    assert "overdrive=1m" not in text


def test_deck_without_the_parameter_fails():
    with pytest.raises(RunError, match="no .param line"):
        model.prepare_deck(DECK, "h", "c", set(), "/p", {"gain": "2"})


def test_deck_without_a_title_fails():
    with pytest.raises(RunError, match="title"):
        model.prepare_deck(".param a=1\n", "h", "c", set(), "/p")


# printed figures

def test_printed_figure_is_read():
    assert model.printed_figure("noise\noffset_mv = -0.25\nother = 3\n", "offset_mv") == -0.25


@pytest.mark.parametrize("text", ["", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = fast\n", "offset_mv = nan\n"])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(RunError):
        model.printed_figure(text, "offset_mv")


# tracking time constant

def lagged(tau_of_v, frequency=491e3, amplitude=0.45, step=0.05e-9, length=3e-6):
    """A plate lagging a sine through tau(v), integrated finely."""
    time = np.arange(0, length, step)
    source = 0.9 + amplitude * np.sin(2 * np.pi * frequency * time)
    plate = np.empty_like(time)
    plate[0] = 0.9
    for k in range(1, time.size):
        plate[k] = plate[k - 1] + step * (source[k - 1] - plate[k - 1]) / tau_of_v(plate[k - 1])
    return time, source, plate


def test_tracking_tau_recovers_a_voltage_dependent_lag():
    def tau(v):
        return 12e-9 + 8e-9 * (v - 0.9) ** 2

    time, source, plate = lagged(tau)
    coefficients = model.tracking_tau(time, source, plate, 0.5e-6, 3e-6)
    for voltage in (0.5, 0.9, 1.3):
        fitted = np.polyval(coefficients, voltage - 0.9)
        assert fitted == pytest.approx(tau(voltage), rel=0.03)


def test_tau_table_refuses_a_negative_time_constant():
    with pytest.raises(RunError, match="not plausible"):
        model.tau_table(np.array([-1e-9]))


# DAC weights

def carry_wave(path, side, carry, stray=0.0, vref=1.0):
    """Plates around one swap: the side's plate moves by the carry, the other by `stray`."""
    time = np.arange(0, 70e-9, 0.5e-9)
    moved = np.where(time > model.DAC_SWAP, carry * vref, 0.0)
    own = 0.9 + moved
    other = 0.9 + stray * moved
    plates = {"v(xcore.topp)": own, "v(xcore.topn)": other} if side == "p" else {"v(xcore.topp)": other, "v(xcore.topn)": own}
    write_wrdata(path, time, {**plates, "v(vref)": np.full_like(time, vref)})


def carries_of(weights):
    return [sum(weights[:bit]) - weights[bit] for bit in range(10)]


def test_weights_follow_from_the_carries():
    weights = [0.95 * 2**bit / 1024 for bit in range(10)]
    weights[9] *= 1.002
    weights[3] *= 0.99
    assert model.weights_from_carries(carries_of(weights)) == pytest.approx(weights, abs=1e-12)


def test_dac_weights_per_side_with_the_other_plate_counted(tmp_path):
    weights_p = [0.95 * 2**bit / 1024 for bit in range(10)]
    weights_n = list(weights_p)
    weights_n[9] *= 1.004
    for side, weights in (("p", weights_p), ("n", weights_n)):
        for bit, carry in enumerate(carries_of(weights)):
            # the other plate follows by 1 %, so the difference moves by 0.99 of the carry
            carry_wave(tmp_path / f"dac_weights_{side}{bit}", side, carry / 0.99, stray=0.01)
    read = model.dac_weights(tmp_path)
    assert read["p"] == pytest.approx(weights_p, rel=1e-6)
    assert read["n"] == pytest.approx(weights_n, rel=1e-6)


def test_carry_on_the_wrong_plate_fails(tmp_path):
    carry_wave(tmp_path / "w", "n", 1e-3)
    with pytest.raises(RunError, match="did not carry"):
        model.dac_carry(tmp_path / "w", "p")


def test_weights_of_a_dead_array_fail(tmp_path):
    for side in "pn":
        for bit in range(10):
            carry_wave(tmp_path / f"dac_weights_{side}{bit}", side, 0.0 if side == "n" else carries_of([2**b / 1100 for b in range(10)])[bit])
    with pytest.raises(RunError):
        model.dac_weights(tmp_path)


def test_missing_carry_run_fails(tmp_path):
    with pytest.raises(ValueError):
        model.dac_weights(tmp_path)


# front end

def test_residual_table_leaves_the_line_to_the_held_transfer():
    vid = np.linspace(-0.9, 0.9, 37)
    bow = 0.2e-3 * (vid / 0.9) ** 3
    seen = 1.007 * vid - 0.05e-3 + bow
    slope, intercept, residual = model.residual_table(np.column_stack([vid, seen, np.zeros_like(vid)]))
    assert slope == pytest.approx(1.007 + np.polyfit(vid, bow, 1)[0], rel=1e-9)
    assert intercept == pytest.approx(-0.05e-3, abs=1e-9)
    assert residual[:, 1] == pytest.approx(bow - np.polyval(np.polyfit(vid, bow, 1), vid), abs=1e-12)


def hold_files(folder, seen_of_vid, weights, vref=1.0, vdd=1.8, holds=5):
    """front_end holds at balance: plates carry the held difference less the DAC."""
    time = np.array([0.0, 60e-9, 128e-9, 130e-9])
    flat = np.ones_like(time)
    for index in range(holds):
        vid = -0.8 + 0.4 * index + 0.0005
        code = int(np.floor(512 + vid * 512 / 0.95))
        waves = {"v(inp_src)": (0.9 + vid / 2) * flat, "v(inn_src)": (0.9 - vid / 2) * flat, "v(vref)": vref * flat}
        placed = 0.0
        for bit in range(10):
            decision = (code >> bit) & 1
            dn = 1 if bit == 0 else decision
            dp = 1 if bit == 0 else 1 - decision
            start = 1 if bit == 9 else 0
            waves[f"v(dp{bit})"] = vdd * dp * flat
            waves[f"v(dn{bit})"] = vdd * dn * flat
            placed += vref * (weights["p"][bit] * (dp - start) - weights["n"][bit] * (dn - start))
        residual = seen_of_vid(vid) + placed
        waves["v(xcore.topp)"] = (0.9 + residual / 2) * flat
        waves["v(xcore.topn)"] = (0.9 - residual / 2) * flat
        write_wrdata(folder / f"front_end_hold_{index}", time, waves)


def test_held_curve_takes_the_dac_out_with_the_measured_weights(tmp_path):
    weights = {"p": [0.95 * 2**bit / 1024 for bit in range(10)], "n": [0.96 * 2**bit / 1024 for bit in range(10)]}
    hold_files(tmp_path, lambda vid: 1.01 * vid + 1e-4, weights)
    curve = model.held_curve(tmp_path, weights, 1.0, 1.8, holds=5)
    assert curve[:, 1] == pytest.approx(1.01 * curve[:, 0] + 1e-4, abs=1e-9)


def test_held_curve_with_sides_swapped_is_off(tmp_path):
    # a heavier N bit 8 read as P shifts every held difference down by the excess
    weights = {"p": [0.95 * 2**bit / 1024 for bit in range(10)], "n": [0.95 * 2**bit / 1024 for bit in range(10)]}
    weights["n"][8] *= 1.01
    hold_files(tmp_path, lambda vid: 1.01 * vid, weights)
    swapped = {"p": weights["n"], "n": weights["p"]}
    curve = model.held_curve(tmp_path, swapped, 1.0, 1.8, holds=5)
    assert curve[:, 1] - 1.01 * curve[:, 0] == pytest.approx(-0.01 * weights["p"][8], rel=1e-6)


def test_held_curve_without_its_holds_fails(tmp_path):
    with pytest.raises(ValueError):
        model.held_curve(tmp_path, {"p": [0.001] * 10, "n": [0.001] * 10}, 1.0, 1.8, holds=2)


def test_residual_table_keeps_a_slope_far_from_one():
    vid = np.linspace(-0.9, 0.9, 19)
    slope, intercept, residual = model.residual_table(np.column_stack([vid, 0.68 * vid + 1e-3]))
    assert slope == pytest.approx(0.68, rel=1e-9)
    assert residual[:, 1] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("slope", [-1.0, 2.0, 0.5])
def test_residual_table_with_sign_swapped_or_doubled_fails(slope):
    vid = np.linspace(-0.9, 0.9, 19)
    with pytest.raises(RunError, match="not between"):
        model.residual_table(np.column_stack([vid, slope * vid]))


def test_residual_table_with_inputs_out_of_order_fails():
    curve = np.array([[0.1, 0.1, 0], [-0.1, -0.1, 0], [0.2, 0.2, 0]])
    with pytest.raises(RunError, match="do not rise"):
        model.residual_table(curve)


# codes and gain

def test_code_difference_is_the_largest_either_way():
    assert model.code_differences([10, 20, 30], [10, 22, 29]) == 2
    assert model.code_differences([10, 22, 29], [10, 20, 30]) == 2


def test_code_difference_of_unequal_lists_fails():
    with pytest.raises(RunError):
        model.code_differences([1, 2, 3], [1, 2])


def test_gain_error_from_the_fundamental():
    frames, cycles = 1024, 503
    phase = 2 * np.pi * cycles * np.arange(frames) / frames
    codes = np.round(512 + 1.05 * 460.8 * np.sin(phase))
    assert model.fundamental_gain_error_pct(codes, cycles, 0.9, 1.0) == pytest.approx(5.0, abs=0.05)


# the model in Icarus

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def dc_codes(image, folder, params, noise=False, seed=1):
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{value}\n" for value in eight_inputs()))
    return model.run_model(image, params, folder / "codes.txt", 8, noise=noise, seed=seed,
                           stimulus=[f"+inputs={inputs}"]).tolist()


def edited(source, folder, changes):
    """A copy of a parameter file with some lines replaced, keyed by their first words."""
    lines = []
    for line in source.read_text().splitlines():
        key = " ".join(line.split()[:2]) if line.startswith(("weight", "trim_shift ")) else line.split()[0]
        lines.append(changes.get(key, line))
    path = folder / "edited.params"
    path.write_text("\n".join(line for line in lines if line is not None) + "\n")
    return path


def test_ideal_model_gives_the_ideal_codes(image, tmp_path):
    assert dc_codes(image, tmp_path, IDEAL) == EIGHT_IDEAL_CODES


def test_offset_within_the_trim_is_calibrated_away(image, tmp_path):
    params = edited(IDEAL, tmp_path, {"offset": "offset 0.0039"})
    assert dc_codes(image, tmp_path, params) == EIGHT_IDEAL_CODES


# The ideal trim reaches 12.4 mV up and 12.8 mV down, so 3.9 mV (2 LSB) is left beyond either end.
@pytest.mark.parametrize("offset, moved", [(0.0163, -2), (-0.0167, 2)])
def test_offset_beyond_the_trim_moves_every_code(image, tmp_path, offset, moved):
    params = edited(IDEAL, tmp_path, {"offset": f"offset {offset}"})
    assert dc_codes(image, tmp_path, params) == [code + moved for code in EIGHT_IDEAL_CODES]


# calibration

# Offsets of 4.1 mV each way sit 10.25 steps from the middle. The half step then keeps
# 42 above (42.5 is past the offset) and moves to 22 below (21.5 is short of it).
@pytest.mark.parametrize("offset, code", [(0.0041, 42), (-0.0041, 22), (0.0, 32)])
def test_calibration_finds_the_nearest_code(image, tmp_path, offset, code):
    params = edited(IDEAL, tmp_path, {"offset": f"offset {offset}"})
    assert model.calibrate(image, params, tmp_path / "trim.txt", noise=False) == code


def test_half_step_decides_between_neighbours(image, tmp_path):
    # a 0.05 mV half step keeps the test point below 4.1 mV, so code 43 is kept
    params = edited(IDEAL, tmp_path, {"offset": "offset 0.0041", "trim_half_shift": "trim_half_shift 0.00005"})
    assert model.calibrate(image, params, tmp_path / "trim.txt", noise=False) == 43


def test_shift_is_interpolated_on_each_side_of_the_middle(image, tmp_path):
    # 0.8 mV a step above the middle puts 4.1 mV at 5.1 steps, code 37
    changes = {"offset": "offset 0.0041", "trim_shift 63": f"trim_shift 63 {31 * 0.0008}"}
    params = edited(IDEAL, tmp_path, changes)
    assert model.calibrate(image, params, tmp_path / "trim.txt", noise=False) == 37
    changes["offset"] = "offset -0.0041"
    params = edited(IDEAL, tmp_path, changes)
    assert model.calibrate(image, params, tmp_path / "trim.txt", noise=False) == 22


@pytest.mark.parametrize("offset, code", [(0.020, 63), (-0.020, 0)])
def test_calibration_stops_at_the_ends(image, tmp_path, offset, code):
    params = edited(IDEAL, tmp_path, {"offset": f"offset {offset}"})
    assert model.calibrate(image, params, tmp_path / "trim.txt", noise=False) == code


def test_calibration_noise_is_seeded(image, tmp_path):
    params = edited(IDEAL, tmp_path, {"offset": "offset 0.0041", "noise": "noise 0.0008"})
    codes = [model.calibrate(image, params, tmp_path / "trim.txt", seed=seed) for seed in range(1, 9)]
    again = [model.calibrate(image, params, tmp_path / "trim.txt", seed=seed) for seed in range(1, 9)]
    assert codes == again
    assert len(set(codes)) > 1
    assert all(abs(code - 42) <= 3 for code in codes)


def test_shorting_switch_clears_the_held_difference(tmp_path):
    image = tmp_path / "short.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model.ROOT / "model/sar_adc_model.sv"),
                    str(CASES / "model_short_tb.sv")], check=True)
    output = model.run_vvp(image, IDEAL, False, 1, [])
    # held +10 mV outweighs either code, and shorted plates leave code 31 low and 33 high
    assert "held trim 31 comp 1" in output and "held trim 33 comp 1" in output
    assert "shorted trim 31 comp 0" in output and "shorted trim 33 comp 1" in output


def test_trim_shifts_from_the_offsets():
    offsets = {(32, 0): 0.5e-3, (0, 0): 0.5e-3 + 12.8e-3, (63, 0): 0.5e-3 - 12.4e-3, (32, 1): 0.3e-3}
    table, half = model.trim_shifts(offsets)
    assert table == [(0, pytest.approx(-12.8e-3)), (32, 0.0), (63, pytest.approx(12.4e-3))]
    assert half == pytest.approx(0.2e-3)


def test_trim_shifts_of_a_swapped_trim_fail():
    offsets = {(32, 0): 0.0, (0, 0): -12.8e-3, (63, 0): 12.4e-3, (32, 1): -0.2e-3}
    with pytest.raises(RunError, match="do not rise"):
        model.trim_shifts(offsets)


@pytest.mark.parametrize("missing", [(63, 0), (32, 1), (32, 0)])
def test_trim_shifts_without_a_run_fail(missing):
    offsets = {(32, 0): 0.0, (0, 0): 12.8e-3, (63, 0): -12.4e-3, (32, 1): -0.2e-3}
    del offsets[missing]
    with pytest.raises(RunError):
        model.trim_shifts(offsets)


@pytest.mark.parametrize("half", [0.0, -0.2e-3, 0.5e-3])
def test_trim_shifts_with_a_half_step_out_of_range_fail(half):
    offsets = {(32, 0): 0.0, (0, 0): 12.8e-3, (63, 0): -12.4e-3, (32, 1): -half}
    with pytest.raises(RunError, match="half-step"):
        model.trim_shifts(offsets)


def test_parameter_text_runs_in_the_model(image, tmp_path):
    bits = {side: [2**bit / 1024 for bit in range(10)] for side in "pn"}
    shifts, half = model.trim_shifts({(32, 0): 4.1e-3, (0, 0): 4.1e-3 + 12.8e-3, (63, 0): 4.1e-3 - 12.4e-3,
                                      (32, 1): 3.9e-3})
    parameters = {"vref": 1.0, "held_gain": 1.0, "held_offset": 0.0, "offset": 4.1e-3, "noise": 0.0,
                  "weights": bits, "tau": {side: [(0.9, 1e-9)] for side in "pn"},
                  "residual": [(-1.0, 0.0), (1.0, 0.0)], "delay": [(1e-6, 1e-9), (1.0, 1e-9)],
                  "trim_shift": shifts, "trim_half_shift": half}
    params = tmp_path / "written.params"
    params.write_text(model.parameter_text(parameters))
    assert model.calibrate(image, params, tmp_path / "trim.txt", noise=False) == 42
    assert dc_codes(image, tmp_path, params) == EIGHT_IDEAL_CODES


def test_trim_code_of_the_top_is_read():
    assert model.trim_after_calibration("x\ntop: trim code 42 after calibration\ny\n") == 42


@pytest.mark.parametrize("output", ["", "top: trim code 42 after calibration\ntop: trim code 41 after calibration\n",
                                    "top: trim code 64 after calibration\n"])
def test_missing_repeated_or_impossible_trim_code_fails(output):
    with pytest.raises(RunError):
        model.trim_after_calibration(output)


def test_attenuated_weights_raise_the_gain(image, tmp_path):
    changes = {f"weight_{side} {bit}": f"weight_{side} {bit} {0.9 * 2**bit / 1024}" for side in "pn" for bit in range(10)}
    codes = dc_codes(image, tmp_path, edited(IDEAL, tmp_path, changes))
    expected = [math.floor(512 + vid * 512 / 0.9) for vid in eight_inputs()]
    assert codes == expected


def test_one_sided_weight_shows_only_where_that_bit_is_used(image, tmp_path):
    # a heavier P bit 8 moves the codes whose bit 8 was decided 0, which leaves P at VREF
    changes = {"weight_p 8": f"weight_p 8 {0.26}"}
    codes = dc_codes(image, tmp_path, edited(IDEAL, tmp_path, changes))
    assert codes != EIGHT_IDEAL_CODES
    assert codes[7] == EIGHT_IDEAL_CODES[7]


def test_unresolved_decisions_keep_the_latch(image, tmp_path):
    params = edited(IDEAL, tmp_path, {"delay": None})
    text = params.read_text() + "delay 1e-6 40e-9\ndelay 1.0 40e-9\n"
    params.write_text(text)
    assert dc_codes(image, tmp_path, params) == [0] * 8


def test_noise_is_seeded(image, tmp_path):
    params = edited(IDEAL, tmp_path, {"noise": "noise 0.01"})
    first = dc_codes(image, tmp_path, params, noise=True, seed=3)
    again = dc_codes(image, tmp_path, params, noise=True, seed=3)
    quiet = dc_codes(image, tmp_path, params, noise=False, seed=3)
    assert first == again
    assert first != quiet
    assert quiet == EIGHT_IDEAL_CODES


@pytest.mark.parametrize("line", ["vref one", "vref 1.0 2.0", "vref 1.0", "gain 3", "weight_p 10 0.5", "weight_n 3 0.1",
                                  "tau_p 0.9", "delay 0.5 1x", "trim_half_shift 0.0002", "trim_shift 64 0.013",
                                  "trim_shift 40.5 0.003", "trim_shift 40 3m", "trim_shift 40"])
def test_garbled_parameter_file_fails(image, tmp_path, line):
    params = tmp_path / "garbled.params"
    params.write_text(IDEAL.read_text() + line + "\n")
    with pytest.raises(RunError, match="vvp"):
        dc_codes(image, tmp_path, params)


@pytest.mark.parametrize("key", ["noise", "trim_half_shift", "trim_shift 63", "trim_shift 0"])
def test_missing_parameter_fails(image, tmp_path, key):
    with pytest.raises(RunError, match="vvp"):
        dc_codes(image, tmp_path, edited(IDEAL, tmp_path, {key: None}))


@pytest.mark.parametrize("changes", [
    {"trim_shift 0": "trim_shift 0 0.0128", "trim_shift 63": "trim_shift 63 -0.0124"},
    {"trim_half_shift": "trim_half_shift 0.0"},
    {"trim_half_shift": "trim_half_shift 0.0005"},
])
def test_trim_parameters_out_of_range_fail(image, tmp_path, changes):
    with pytest.raises(RunError, match="vvp"):
        dc_codes(image, tmp_path, edited(IDEAL, tmp_path, changes))


def test_missing_parameter_file_fails(image, tmp_path):
    with pytest.raises(RunError, match="vvp"):
        dc_codes(image, tmp_path, tmp_path / "none.params")


# summaries

def sample_folder(folder, params_text):
    folder.mkdir(parents=True)
    phase = 2 * np.pi * 503 * np.arange(1024) / 1024
    codes = np.round(512 + 460 * np.sin(phase)).astype(int)
    (folder / "model_codes.txt").write_text("".join(f"{code}\n" for code in codes))
    (folder / "model.params").write_text(params_text)


def test_samples_with_their_own_weights_pass(tmp_path, capsys):
    sample_folder(tmp_path / "s1", IDEAL.read_text())
    sample_folder(tmp_path / "s2", IDEAL.read_text().replace("weight_n 9 0.5", "weight_n 9 0.501"))
    model.samples_command(type("Args", (), {"folder": tmp_path, "cycles": 503}))
    assert "largest weight difference from s1 1.024 LSB" in capsys.readouterr().out


def test_samples_with_the_same_weights_fail(tmp_path):
    sample_folder(tmp_path / "s1", IDEAL.read_text())
    sample_folder(tmp_path / "s2", IDEAL.read_text())
    with pytest.raises(RunError, match="not drawn"):
        model.samples_command(type("Args", (), {"folder": tmp_path, "cycles": 503}))


def test_parameter_file_without_weights_fails(tmp_path):
    (tmp_path / "p").write_text("vref 1.0\n")
    with pytest.raises(RunError, match="weights missing"):
        model.read_weights(tmp_path / "p")


def test_noise_deck_gets_a_header_without_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 2\n.param MC_MM_SWITCH=1\n.option seed=2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_bias a b\n.ends\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.0", "SIGNOFF_SEED": "2"}
    corner = model.Corner(environ, root=tmp_path)
    assert corner.seed == 2
    assert ".param MC_MM_SWITCH=0" in corner.nominal_header.read_text()
    assert ".param MC_MM_SWITCH=1" in corner.header.read_text()


def test_corner_without_its_header_fails(tmp_path):
    with pytest.raises(RunError, match="SIGNOFF_HEADER"):
        model.Corner({"SIGNOFF_DIR": str(tmp_path)})


# delay against overdrive

DECISIONS = [((65e-9, 124e-9), "q", "rise"), ((190e-9, 249e-9), "q", "fall")]


def delay_run(path, rise_delay, fall_delay, vdd=1.8):
    """comp_clk low from 93.75 to 125 ns and from 218.75 to 250 ns, q moving after each fall."""
    time = np.arange(0, 260e-9, 0.05e-9)
    clock = np.where(((time > 93.75e-9) & (time < 125e-9)) | ((time > 218.75e-9) & (time < 250e-9)), 0.0, vdd)
    q = np.where((time > 93.75e-9 + rise_delay) & (time < 218.75e-9 + fall_delay), vdd, 0.0)
    write_wrdata(path, time, {"comp_clk": clock, "q": q})
    return path


def test_delay_points_read_both_edges(tmp_path):
    path = delay_run(tmp_path / "delay.txt", 1.5e-9, 2.0e-9)
    points = model.delay_points(path, 1e-3, 0.0, 1.8, decisions=DECISIONS)
    assert [overdrive for overdrive, _ in points] == pytest.approx([1e-3, 1e-3])
    assert [delay for _, delay in points] == pytest.approx([1.5e-9, 2.0e-9], abs=0.06e-9)


def test_delay_points_centred_on_the_offset(tmp_path):
    path = delay_run(tmp_path / "delay.txt", 1.5e-9, 2.0e-9)
    points = model.delay_points(path, 1e-3, -0.4e-3, 1.8, centre=-0.4e-3, decisions=DECISIONS)
    assert [overdrive for overdrive, _ in points] == pytest.approx([1e-3, 1e-3])


def test_delay_points_skip_a_decision_the_offset_outweighs(tmp_path):
    path = delay_run(tmp_path / "delay.txt", 1.5e-9, 2.0e-9)
    points = model.delay_points(path, 1e-3, 1.5e-3, 1.8, decisions=DECISIONS)
    assert points == [(pytest.approx(2.5e-3), pytest.approx(2.0e-9, abs=0.06e-9))]


def test_delay_points_leave_out_an_unmoved_decision_near_the_offset(tmp_path):
    # q rises at 94 ns but never falls in the second window: the fall at 0.1 mV is left out
    path = delay_run(tmp_path / "delay.txt", 1.5e-9, 40e-9)
    left_out = []
    points = model.delay_points(path, 0.1e-3, 0.0, 1.8, decisions=DECISIONS, left_out=left_out)
    assert points == [(pytest.approx(0.1e-3), pytest.approx(1.5e-9, abs=0.06e-9))]
    assert len(left_out) == 1 and "no fall 0.100 mV" in left_out[0]


def test_delay_points_unmoved_decision_far_from_the_offset_fails(tmp_path):
    path = delay_run(tmp_path / "delay.txt", 1.5e-9, 40e-9)
    with pytest.raises(ValueError, match="expected one fall"):
        model.delay_points(path, 1e-3, 0.0, 1.8, decisions=DECISIONS, left_out=[])


def test_delay_points_with_swapped_edges_fail(tmp_path):
    path = delay_run(tmp_path / "delay.txt", 1.5e-9, 2.0e-9)
    swapped = [(window, column, "fall" if direction == "rise" else "rise") for window, column, direction in DECISIONS]
    with pytest.raises(ValueError):
        model.delay_points(path, 1e-3, 0.0, 1.8, decisions=swapped)


@pytest.mark.parametrize("order", [1, -1])
def test_delay_envelope_keeps_the_slower_edge(order):
    points = [(1e-4, 3e-9), (1e-4, 2e-9), (1e-3, 1.5e-9), (1e-3, 1.8e-9), (1e-2, 1e-9), (1e-1, 0.9e-9)][::order]
    assert model.delay_envelope(points) == [(1e-4, 3e-9), (1e-3, 1.8e-9), (1e-2, 1e-9), (1e-1, 0.9e-9)]


def test_delay_envelope_never_grows_with_overdrive():
    points = [(1e-4, 2e-9), (1e-3, 2.5e-9), (1e-2, 1e-9), (1e-1, 0.9e-9)]
    assert model.delay_envelope(points)[0] == (1e-4, 2.5e-9)


def test_delay_envelope_needs_four_decisions():
    with pytest.raises(RunError):
        model.delay_envelope([(1e-3, 1e-9), (1e-2, 0.9e-9), (1e-1, 0.8e-9)])


# parameter file heading

def test_parameter_file_is_headed_by_the_header_temperature(tmp_path):
    from urbolt import calibration

    header = tmp_path / "header.spice"
    header.write_text("* run at tt\n.option seed=1\n.temp -40\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_bias a b\n.ends\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.0", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
    corner = model.Corner(environ, root=tmp_path)
    shifts, half = model.trim_shifts({(32, 0): 0.0, (0, 0): 12.8e-3, (63, 0): -12.4e-3, (32, 1): -0.2e-3})
    parameters = {"vref": 1.0, "held_gain": 1.0, "held_offset": 0.0, "offset": 1e-4, "noise": 1e-4,
                  "weights": {side: [2**bit / 1024 for bit in range(10)] for side in "pn"},
                  "tau": {side: [(0.9, 1e-9)] for side in "pn"}, "residual": [(-1.0, 0.0), (1.0, 0.0)],
                  "delay": [(1e-6, 1e-9), (1.0, 1e-9)], "trim_shift": shifts, "trim_half_shift": half}
    trim = calibration.read_trim_parameters(model.write_parameters(corner, parameters))
    assert (trim["corner"], trim["temperature"], trim["offset"]) == ("tt", -40.0, 1e-4)
    assert trim["shifts"].tolist() == pytest.approx([-12.8e-3, 0.0, 12.4e-3])


# SNDR against amplitude

def headed(folder, heading, params=IDEAL):
    folder.mkdir(parents=True)
    (folder / "model.params").write_text(heading + params.read_text())
    return folder


def test_amplitude_sweep_of_the_ideal_core(image, tmp_path):
    folder = headed(tmp_path / "tt", "# tt at 27 C\n")
    sweep = model.amplitude_sweep(image, folder / "model.params", folder / "amplitude", 128, 63)
    levels = {round(level, 3): figures for _, level, figures in sweep}
    assert [round(amplitude, 4) for amplitude, _, _ in sweep][-3:] == [1.8, 1.9, 2.0]
    # about 62 dB less 0.9 dB for 1.8 V pp against 2 V pp, and 20 dB a decade below
    assert levels[0.0]["sndr_db"] == pytest.approx(61.0, abs=1.5)
    assert levels[-20.0]["sndr_db"] == pytest.approx(41.0, abs=2.0)
    assert levels[0.0]["highest_code"] < 1023 and levels[0.0]["lowest_code"] > 0
    # 2 V pp reaches both ends of the ideal core's range
    assert (levels[0.915]["lowest_code"], levels[0.915]["highest_code"]) == (0, 1023)


def test_amplitude_past_the_inputs_fails(image, tmp_path):
    with pytest.raises(RunError, match="vvp"):
        model.run_model(image, IDEAL, tmp_path / "codes.txt", 128, noise=False,
                        stimulus=["+frames=128", "+cycles=63", "+amplitude=1.85"])


def test_parameter_file_found_with_its_corner(tmp_path):
    headed(tmp_path / "run" / "spec" / "model" / "fast_hot", "# fast_hot at 125 C\n")
    path, corner, temperature = model.parameter_file(tmp_path / "run")
    assert (path.parent.name, corner, temperature) == ("fast_hot", "fast_hot", 125.0)


@pytest.mark.parametrize("headings", [[], ["# tt at 27 C\n", "# tt at 27 C\n"], ["vref 1.0\n"], ["# tt at warm C\n"]])
def test_parameter_file_missing_repeated_or_unheaded_fails(tmp_path, headings):
    (tmp_path / "run").mkdir()
    for index, heading in enumerate(headings):
        headed(tmp_path / "run" / f"corner{index}", heading)
    with pytest.raises(RunError):
        model.parameter_file(tmp_path / "run")


def test_amplitude_command_writes_the_datasheet_table(tmp_path, monkeypatch):
    from urbolt.datasheet import read_amplitude

    monkeypatch.setattr(model, "AMPLITUDE_LEVELS_DB", [-20])
    monkeypatch.setattr(model, "AMPLITUDE_LARGEST_VPP", [2.0])
    folders = [headed(tmp_path / corner, f"# {corner} at {temperature} C\n")
               for corner, temperature in (("tt", 27), ("slow_cold", -40), ("fast_hot", 125))]
    table = tmp_path / "amplitude.csv"
    assert model.main(["amplitude", "--table", str(table), "--frames", "128", *map(str, folders)]) == 0
    read = read_amplitude(table)
    assert read["fast_hot"][:, 0].tolist() == pytest.approx([0.18, 2.0])
    assert read["tt"][0, 2] == pytest.approx(41.0, abs=2.0)


def test_amplitude_command_with_a_corner_twice_leaves_no_table(tmp_path):
    folders = [headed(tmp_path / name, "# tt at 27 C\n") for name in ("first", "second")]
    table = tmp_path / "amplitude.csv"
    table.write_text("stale\n")
    assert model.main(["amplitude", "--table", str(table), "--frames", "128", *map(str, folders)]) == 1
    assert not table.exists()


# block runs shared between the commands of one sign-off run

def fake_ngspice(calls):
    def run(folder, deck):
        calls.append(Path(folder))
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text(f"figure = {len(calls)}\n")
        (Path(folder) / "wave.txt").write_text("1 2\n")
        (Path(folder) / "cpu_seconds").write_text("3.0\n")
        return f"figure = {len(calls)}\n"
    return run


def test_shared_run_runs_a_deck_once_for_two_commands(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model, "run_ngspice", fake_ngspice(calls))
    first = model.shared_run(tmp_path / "store", "k1", tmp_path / "model" / "front_end", "deck")
    second = model.shared_run(tmp_path / "store", "k1", tmp_path / "agreement" / "front_end", "deck")
    assert calls == [tmp_path / "model" / "front_end"]
    assert first == second == "figure = 1\n"
    copied = tmp_path / "agreement" / "front_end"
    assert (copied / "wave.txt").read_text() == "1 2\n"
    assert not (copied / "cpu_seconds").exists()
    summary = model.cpu_summary(tmp_path / "agreement")
    assert "none" in summary and "taken from" in summary and summary.endswith("front_end")
    assert "front_end 3.0" in model.cpu_summary(tmp_path / "model")


def test_shared_run_with_another_key_runs_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model, "run_ngspice", fake_ngspice(calls))
    model.shared_run(tmp_path / "store", "k1", tmp_path / "a", "deck")
    model.shared_run(tmp_path / "store", "k2", tmp_path / "b", "deck")
    assert calls == [tmp_path / "a", tmp_path / "b"]


def test_shared_run_after_a_failed_run_runs_itself(tmp_path, monkeypatch):
    calls = []

    def failing(folder, deck):
        calls.append(folder)
        raise RunError("ngspice exited with 1")
    monkeypatch.setattr(model, "run_ngspice", failing)
    for name in ("a", "b"):
        with pytest.raises(RunError):
            model.shared_run(tmp_path / "store", "k1", tmp_path / name, "deck")
    assert len(calls) == 2


def test_run_key_follows_the_header_and_netlist_but_not_the_bench_name(tmp_path):
    header, netlist = tmp_path / "h", tmp_path / "n"
    header.write_text(".temp 27\n")
    netlist.write_text("* The cells of bench model\n.subckt a x\n.ends\n")
    key = model.run_key("deck", header, netlist)
    netlist.write_text("* The cells of bench agreement\n.subckt a x\n.ends\n")
    assert model.run_key("deck", header, netlist) == key
    netlist.write_text("* The cells of bench agreement\n.subckt a x y\n.ends\n")
    assert model.run_key("deck", header, netlist) != key
    header.write_text(".temp 125\n")
    assert model.run_key("deck", header, netlist) != key
    assert model.run_key("deck2", header, netlist) != model.run_key("deck", header, netlist)


def test_shared_run_asked_twice_at_once_runs_once(tmp_path, monkeypatch):
    import threading
    import time

    calls = []
    plain = fake_ngspice(calls)

    def slow(folder, deck):
        time.sleep(0.3)
        return plain(folder, deck)
    monkeypatch.setattr(model, "run_ngspice", slow)
    threads = [threading.Thread(target=model.shared_run, args=(tmp_path / "store", "k1", tmp_path / name, "deck"))
               for name in ("a", "b")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert (tmp_path / "a" / "run.log").read_text() == (tmp_path / "b" / "run.log").read_text()


class RecordingCorner:
    """A corner whose runs return a printed offset and record what was asked."""

    def __init__(self, offset_mv="0.125", fail=()):
        self.calls, self.offset_mv, self.fail = [], offset_mv, fail

    def run(self, deck, folder, params=None, nominal=False):
        self.calls.append((folder, dict(params or {})))
        if folder in self.fail:
            raise RunError(f"{folder}: ngspice exited with 1")
        return f"offset_mv = {self.offset_mv}\n" if "offset" in folder else "done\n"


def test_block_runs_centre_the_delay_sweep_on_the_offset():
    corner = RecordingCorner("-0.250")
    logs = model.block_runs(corner, workers=2)
    assert logs["delay_sweep"] == pytest.approx(-0.25e-3)
    delays = [(folder, params) for folder, params in corner.calls if folder.startswith("comparator_delay")]
    assert sorted(folder for folder, _ in delays) == sorted(f"comparator_delay_{od:g}mv" for od in model.OVERDRIVES_MV)
    assert all(float(params["centre"]) == pytest.approx(-0.25e-3) for _, params in delays)
    assert "converter" not in logs and "converter" in model.block_runs(RecordingCorner(), with_converter=True)


def test_block_runs_without_an_offset_run_no_delays_and_fail():
    corner = RecordingCorner(fail=("comparator_offset",))
    with pytest.raises(RunError, match="no offset to centre on"):
        model.block_runs(corner, workers=2)
    assert not any(folder.startswith("comparator_delay") for folder, _ in corner.calls)


def test_block_runs_name_every_failed_run():
    with pytest.raises(RunError, match="front_end.*sampler|sampler.*front_end"):
        model.block_runs(RecordingCorner(fail=("front_end", "sampler")), workers=3)


def test_shared_run_asked_again_into_its_own_folder_keeps_it(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model, "run_ngspice", fake_ngspice(calls))
    model.shared_run(tmp_path / "store", "k1", tmp_path / "a", "deck")
    assert model.shared_run(tmp_path / "store", "k1", tmp_path / "a", "deck") == "figure = 1\n"
    assert len(calls) == 1
    assert (tmp_path / "a" / "wave.txt").read_text() == "1 2\n"
    assert (tmp_path / "a" / "cpu_seconds").is_file()
