import shutil
from pathlib import Path

import numpy as np
import pytest

from urbolt import gmid

CASES = Path(__file__).parent / "cases"

# square-law device
MOBILITY_COX = 200e-6
THRESHOLD = 0.4
LAMBDA = 0.1
LENGTH = 1.0


def square_law(width, scale=1.0):
    vgs = np.round(np.arange(0.0, 1.8001, 0.005), 6)
    vds = 0.6
    dvds = 0.025

    def current(drain):
        overdrive = np.clip(vgs - THRESHOLD, 0.0, None)
        return scale * 0.5 * MOBILITY_COX * width / LENGTH * overdrive ** 2 * (1 + LAMBDA * drain) + 1e-15

    return gmid.Sweep(
        device="square", polarity="n", corner="tt", width=width, length=LENGTH,
        vds=vds, dvds=dvds, temp=27.0, vgs=vgs,
        current=current(vds), current_low=current(vds - dvds), current_high=current(vds + dvds),
        cgg=np.full_like(vgs, 1e-15 * width),
    )


def table_from(tmp_path, sweep):
    path = tmp_path / "square.sweep"
    gmid.write_sweep(path, sweep)
    return gmid.tabulate(gmid.read_sweep(path))


def known_current(width, gm_id):
    overdrive = 2 / gm_id
    return 0.5 * MOBILITY_COX * width / LENGTH * overdrive ** 2 * (1 + LAMBDA * 0.6)


def test_square_law_width_recovered(tmp_path):
    table = table_from(tmp_path, square_law(width=10.0))
    for target_width, gm_id in ((25.0, 10.0), (4.0, 6.0)):
        width = gmid.width_for(table, known_current(target_width, gm_id), gm_id)
        assert width == pytest.approx(target_width, rel=0.01)


def test_square_law_figures(tmp_path):
    table = table_from(tmp_path, square_law(width=10.0))
    assert gmid.at_gm_id(table, 10.0, "vgs") == pytest.approx(THRESHOLD + 0.2, abs=0.002)
    # gm/gds = 2 (1 + lambda Vds) / (lambda Vov)
    assert gmid.at_gm_id(table, 10.0, "gm_gds") == pytest.approx(2 * 1.06 / (0.1 * 0.2), rel=0.01)


def test_doubled_current_is_caught(tmp_path):
    table = table_from(tmp_path, square_law(width=10.0, scale=2.0))
    width = gmid.width_for(table, known_current(25.0, 10.0), 10.0)
    assert width == pytest.approx(12.5, rel=0.01)
    assert abs(width / 25.0 - 1) > 0.01


def test_sweep_round_trip(tmp_path):
    sweep = square_law(width=10.0)
    path = tmp_path / "square.sweep"
    gmid.write_sweep(path, sweep)
    again = gmid.read_sweep(path)
    assert again.width == 10.0 and again.length == LENGTH and again.polarity == "n"
    assert np.allclose(again.current, sweep.current, rtol=1e-8)


def test_missing_sweep(tmp_path):
    with pytest.raises(gmid.SweepError, match="not found"):
        gmid.read_sweep(tmp_path / "absent.sweep")


@pytest.mark.parametrize("case, message", [
    ("gmid_text_field.sweep", "not a number"),
    ("gmid_short_row.sweep", "fields, expected"),
    ("gmid_vgs_backwards.sweep", "not strictly rising"),
    ("gmid_no_width.sweep", "header lacks w_um"),
])
def test_garbled_sweep(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / case)
    with pytest.raises(gmid.SweepError, match=message):
        gmid.read_sweep(tmp_path / case)


def test_gm_id_out_of_range(tmp_path):
    table = table_from(tmp_path, square_law(width=10.0))
    with pytest.raises(gmid.SweepError, match="outside"):
        gmid.at_gm_id(table, 1000.0, "id_w")


def test_mim_side():
    # 2 fF/um^2 on the drawn side plus 0.15 um
    assert gmid.mim_side_um(100e-15) == pytest.approx(np.sqrt(50) - 0.15)


def test_noise_gm_inverts_noise():
    gm1 = gmid.noise_gm(9.0, 125.0, 3.0, 1.6, 0.9)
    assert gmid.noise_nv(gm1, gm1 / 3.0, 125.0, 1.6, 0.9) == pytest.approx(9.0, rel=1e-6)
    assert gmid.noise_nv(2 * gm1, 2 * gm1 / 3.0, 125.0, 1.6, 0.9) == pytest.approx(9.0 / np.sqrt(2), rel=1e-6)


def test_noise_density_known_value():
    # one pair device of 1 mS with gamma 1 and noiseless loads at 300 K: sqrt(2 x 4kT / gm)
    expected = np.sqrt(2 * 4 * 1.380649e-23 * 300.0 / 1e-3) * 1e9
    assert gmid.noise_nv(1e-3, 0.0, 300.0 - 273.15, 1.0, 0.0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(5.76, abs=0.01)


def test_load_gm_for_gain():
    gm1 = 600e-6
    gm3 = gmid.load_gm_for_gain(gm1, 3.0, 100.0, 50.0)
    assert gm1 / (gm3 + gm1 / 100.0 + gm3 / 50.0) == pytest.approx(3.0, rel=1e-9)
    assert gm3 < gm1 / 3.0
