# =============================================================================
#  test_tables.py : arithmetic of the device table script
# =============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tables"))

import mos_tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# -----------------------------------------------------------------------------
#  gm/ID
# -----------------------------------------------------------------------------
def test_gm_over_id_subthreshold_exponential():
    # ID = I0 exp(Vgs / (n Ut)) with n Ut = 40 mV has gm/ID = 25 /V exactly
    vgs = np.arange(0.0, 0.4, 0.001)
    current = 1e-9 * np.exp(vgs / 0.04)
    gm, ratio = mos_tables.gm_over_id(vgs, current)
    assert ratio[1:-1] == pytest.approx(25.0, rel=1e-3)
    assert gm[200] == pytest.approx(25.0 * current[200], rel=1e-3)


def test_gm_over_id_square_law():
    # ID = k (Vgs - Vt)^2 has gm/ID = 2 / (Vgs - Vt)
    vgs = np.arange(0.6, 1.2, 0.001)
    current = 2e-3 * (vgs - 0.4) ** 2
    _, ratio = mos_tables.gm_over_id(vgs, current)
    assert ratio[100] == pytest.approx(2.0 / (vgs[100] - 0.4), rel=1e-4)
    assert ratio[100] == pytest.approx(6.6667, rel=1e-3)


def test_gm_over_id_pmos_polarity_is_positive():
    vgs = -np.arange(0.0, 0.4, 0.001)
    current = -1e-9 * np.exp(-vgs / 0.05)
    _, ratio = mos_tables.gm_over_id(vgs, current)
    assert ratio[1:-1] == pytest.approx(20.0, rel=1e-3)


def test_gm_over_id_rejects_short_or_zero_sweep():
    with pytest.raises(mos_tables.TableError):
        mos_tables.gm_over_id([0.0, 0.1], [1e-9, 2e-9])
    with pytest.raises(mos_tables.TableError):
        mos_tables.gm_over_id([0.0, 0.1, 0.2], [0.0, 1e-9, 2e-9])


# -----------------------------------------------------------------------------
#  On-resistance and capacitance
# -----------------------------------------------------------------------------
def test_drain_current_is_minus_source_current():
    assert mos_tables.drain_current([-8e-4])[0] == pytest.approx(8e-4)


def test_on_resistance_width_both_polarities():
    assert mos_tables.on_resistance_width(0.05, 1e-3, 10.0) == pytest.approx(500.0)
    assert mos_tables.on_resistance_width(-0.05, -2.5e-4, 10.0) == pytest.approx(2000.0)


def test_on_resistance_width_rejects_reversed_current():
    with pytest.raises(mos_tables.TableError):
        mos_tables.on_resistance_width(0.05, -1e-3, 10.0)


def test_capacitance_per_width_from_source_current():
    # 20 fF driven by 1 V at 1 MHz draws j 2 pi f C into the node
    imag_source = -2 * math.pi * 1e6 * 20e-15
    value = mos_tables.capacitance_per_width([imag_source], 1e6, 10.0)
    assert value[0] == pytest.approx(2.0, rel=1e-9)


def test_capacitance_rejects_wrong_sign():
    with pytest.raises(mos_tables.TableError):
        mos_tables.capacitance([2 * math.pi * 1e6 * 20e-15], 1e6)


def test_transit_frequency():
    assert mos_tables.transit_frequency(2 * math.pi * 1e-14 * 1e10, 1e-14) == pytest.approx(1e10)


# -----------------------------------------------------------------------------
#  Corner folder with a known answer
# -----------------------------------------------------------------------------
def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def corner_folder(tmp_path):
    omega = 2 * math.pi * mos_tables.FREQUENCY
    width = mos_tables.WIDTH_UM
    write_table(tmp_path / "on_current.txt", ["dn", "i(vdnon)", "i(vdpon)"],
                [[0.6, -1e-3, 2.5e-4]])
    write_table(tmp_path / "switch_ac.txt",
                ["frequency", "imag(i(vgnon))", "imag(i(vgpon))", "imag(i(vdnlo))",
                 "imag(i(vdnhi))", "imag(i(vdplo))", "imag(i(vdphi))"],
                [[mos_tables.FREQUENCY] + [-omega * c * width * 1e-15 for c in (2.0, 1.6, 0.9, 0.8, 0.7, 0.6)]])

    count = int(round(mos_tables.VGS_STOP / mos_tables.VGS_STEP)) + 1
    vgs = np.arange(count) * mos_tables.VGS_STEP
    current = 1e-4 * (vgs + 0.1) ** 2
    write_table(tmp_path / "transfer_nmos.txt", ["v-sweep", "i(vdn)"], np.column_stack([vgs, -current]))
    write_table(tmp_path / "transfer_pmos.txt", ["v-sweep", "i(vdp)"], np.column_stack([-vgs, current / 2]))
    gate_current = -omega * 15e-15 * np.ones(count)
    write_table(tmp_path / "gate_ac.txt", ["vgs", "imag_vgn", "imag_vgp"],
                np.column_stack([vgs, gate_current, gate_current]))
    return tmp_path


def test_corner_tables_known_answer(corner_folder):
    result = mos_tables.corner_tables(corner_folder)
    assert result["ron_w_nmos"] == pytest.approx(500.0)
    assert result["ron_w_pmos"] == pytest.approx(2000.0)
    assert result["cgg_w_nmos"] == pytest.approx(2.0)
    assert result["cgg_w_pmos"] == pytest.approx(1.6)
    assert result["cdd_low_w_nmos"] == pytest.approx(0.9)
    assert result["cdd_high_w_pmos"] == pytest.approx(0.6)

    nmos = result["sweep_nmos"]
    index = 20
    vgs = nmos["vgs_v"][index]
    assert nmos["gm_over_id_per_v"][index] == pytest.approx(2.0 / (vgs + 0.1), rel=1e-3)
    assert nmos["id_ua_per_um"][index] == pytest.approx(1e-4 * (vgs + 0.1) ** 2 * 1e6 / 10.0)
    assert nmos["cgg_ff_per_um"][index] == pytest.approx(1.5)
    gm = 2e-4 * (vgs + 0.1)
    assert nmos["ft_ghz"][index] == pytest.approx(gm / (2 * math.pi * 15e-15) / 1e9, rel=1e-3)

    pmos = result["sweep_pmos"]
    assert pmos["gm_over_id_per_v"][index] == pytest.approx(2.0 / (vgs + 0.1), rel=1e-3)
    assert pmos["id_ua_per_um"][index] < 0


def test_corner_tables_missing_file(corner_folder):
    (corner_folder / "gate_ac.txt").unlink()
    with pytest.raises(mos_tables.TableError, match="missing"):
        mos_tables.corner_tables(corner_folder)


def test_corner_tables_short_sweep(corner_folder):
    path = corner_folder / "transfer_nmos.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(mos_tables.TableError, match="points"):
        mos_tables.corner_tables(corner_folder)


# -----------------------------------------------------------------------------
#  Garbled input
# -----------------------------------------------------------------------------
def test_read_columns_missing_file(tmp_path):
    with pytest.raises(mos_tables.TableError, match="missing"):
        mos_tables.read_columns(tmp_path / "none.txt")


def test_read_columns_short_row():
    with pytest.raises(mos_tables.TableError, match="fields"):
        mos_tables.read_columns(CASES / "tables_garbled.txt")


def test_read_columns_text_in_place_of_number():
    with pytest.raises(mos_tables.TableError, match="not a number"):
        mos_tables.read_columns(CASES / "tables_text.txt")


def test_read_columns_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(mos_tables.TableError, match="no data"):
        mos_tables.read_columns(path)


def test_main_fails_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert mos_tables.main(output=tmp_path / "out") != 0


def test_main_fails_when_ngspice_fails(tmp_path, monkeypatch):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    deck = tmp_path / "broken.spice"
    deck.write_text("broken deck\n.include missing_file.spice\nxq a b no_such_cell\n.op\n.end\n")
    assert mos_tables.main(output=tmp_path / "out", deck=deck) != 0
