# =============================================================================
#  test_model_tables.py : datasheet tables of the switch model
# =============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import model_tables  # noqa: E402

CARD = (".model pa_m1 pa_switch ron=0.3226 von=1.2 vth=0.498 kbody=0 vsub=0.06 alpha=1.9 "
        "vcrit=0.1648 lambda=0.53 cj0=5.868e-13 phi=0.62 mj=0.235 covs=6.85e-13 covd=6.85e-13 "
        "cch=1.5e-12 roff=1e+06\n"
        ".model pa_m2 pa_switch ron=3.0 von=0.9 vth=0.4852 kbody=0.106 vsub=0.056 alpha=1.48 "
        "vcrit=0.198 lambda=0.45 cj0=8.418e-14 phi=0.69 mj=0.295 covs=1.42e-13 covd=1.27e-13 "
        "cch=3.13e-13 roff=1e+06\n"
        ".param model_cmid    = 2.223e-13\n.param model_cdtop   = 0\n"
        ".param model_cmutual = 6.38e-14\n.param model_cdrv    = 9.74e-13\n"
        ".param model_cgtop   = 2.07e-14\n")
SWEEP = ["line_err_db = 0.22", "phase_deg = 16.5", "line10_err_db = 0.95",
         "amlin_err_db = 0.13", "amlin_err_deg = 0.36", "err_db_25 = -0.066",
         "err_db_50 = 0.033", "err_db_75 = 0.12", "err_db_100 = 0.13",
         "err_deg_25 = 0.357", "err_deg_50 = -0.22", "err_deg_75 = -0.30"]
PSAT = ["psat_err_db = 0.131", "psat_signed_db = -0.131", "pout_model_dbm = 9.01",
        "pout_transistor_dbm = 9.14"]


def fake_run(root, skip=None):
    for corner in model_tables.CORNERS:
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_card.spice").write_text(CARD)
        (folder / "command.log").write_text("\n".join(SWEEP) + "\n")
        psat = root / "spec" / "model_psat" / corner
        psat.mkdir(parents=True)
        (psat / "command.log").write_text("SIGNOFF_CORNER=tt\n" + "\n".join(PSAT) + "\n")
    rows = ["percent,pout_dbm,de_pct,rel_db,phase_deg,ibot_ma,itop_ma"]
    rows += [f"{10 + 2.5 * step:g},{step * 0.5 - 9:g},40,0,0,{step:g},7" for step in range(37)]
    (root / "spec" / "model" / "tt" / "model_sweep.csv").write_text("\n".join(rows) + "\n")
    if skip:
        os.remove(root / skip)


def test_tables_carry_the_run_figures(tmp_path):
    fake_run(tmp_path)
    text = model_tables.build(str(tmp_path))
    assert "0.3226" in text and "84.18" in text and "222.3" in text
    assert "-0.131" in text
    assert "+0.357" in text
    assert text.count("   * - ") == 1 + 29 + 1 + 5 + 1 + 5 + 1 + 5 + 1 + 10


@pytest.mark.parametrize("skip", ["spec/model/slow_cold/model_card.spice",
                                  "spec/model_psat/fast_cold/command.log",
                                  "spec/model/tt/model_sweep.csv"])
def test_missing_input_fails(tmp_path, skip):
    fake_run(tmp_path, skip)
    with pytest.raises((model_tables.TableError, OSError)):
        model_tables.build(str(tmp_path))


def test_card_without_a_node_constant_fails(tmp_path):
    fake_run(tmp_path)
    card = tmp_path / "spec" / "model" / "fast_cold" / "model_card.spice"
    card.write_text(card.read_text().replace(".param model_cdtop   = 0\n", ""))
    with pytest.raises(model_tables.TableError, match="model_cdtop"):
        model_tables.build(str(tmp_path))


def test_garbled_figure_fails(tmp_path):
    fake_run(tmp_path)
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("line_err_db = 0.22", "line_err_db = abc"))
    with pytest.raises(model_tables.TableError):
        model_tables.build(str(tmp_path))


def test_script_writes_nothing_on_failure(tmp_path):
    before = os.stat(model_tables.OUTPUT).st_mtime_ns if os.path.exists(model_tables.OUTPUT) else None
    result = subprocess.run([sys.executable, os.path.join("doc", "model_tables.py"),
                             str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.strip()
    after = os.stat(model_tables.OUTPUT).st_mtime_ns if os.path.exists(model_tables.OUTPUT) else None
    assert before == after
