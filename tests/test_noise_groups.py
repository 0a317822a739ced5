#-----------------------------------------------------------------
# test_noise_groups.py  noise groups matched by nets
#-----------------------------------------------------------------
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import noise_groups  # noqa: E402

# first sqrt(3^2 + 4^2), second sqrt(6^2 + 8^2), cmfb sqrt(1 + 1), x 10 uV
EXPECTED_UV = {"first": 50.0, "second": 100.0, "nulling": 20.0,
               "cmfb": 10 * math.sqrt(2), "other": 70.0}


def run_folder(tmp_path, deck, cells, totals, log="noise_uv = 200\n"):
    shutil.copy(CASES / deck, tmp_path / "run.sp")
    if cells:
        shutil.copy(CASES / cells, tmp_path / "cells.spice")
    if totals:
        shutil.copy(CASES / totals, tmp_path / "noise_totals.txt")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def groups(folder):
    texts = [(folder / name).read_text() for name in ("run.sp", "cells.spice")
             if (folder / name).is_file()]
    devices = noise_groups.core_devices(*noise_groups.read_netlist(texts))
    power = noise_groups.read_sources((folder / "noise_totals.txt").read_text())
    return {name: math.sqrt(value) * 1e6
            for name, value in noise_groups.shares(power, devices).items()}


#-- known answers ---------------------------------------------------
def test_schematic_core_groups(tmp_path):
    found = groups(run_folder(tmp_path, "noise_hier.sp", None, "noise_totals_hier.txt"))
    assert found == pytest.approx(EXPECTED_UV, rel=1e-9)


def test_extracted_core_groups_match_the_schematic(tmp_path):
    found = groups(run_folder(tmp_path, "noise_flat.sp", "noise_flat_cells.spice",
                              "noise_totals_flat.txt"))
    assert found == pytest.approx(EXPECTED_UV, rel=1e-9)


def test_nets_in_the_core_scope(tmp_path):
    folder = run_folder(tmp_path, "noise_hier.sp", None, "noise_totals_hier.txt")
    devices = noise_groups.core_devices(*noise_groups.read_netlist([(folder / "run.sp").read_text()]))
    model, nets = devices["xdut.xcore.xcore.xota.xm2n"]
    assert model == "sg13_lv_nmos"
    assert nets == ["outp", "o1p", "xota_np2", "vss"]
    assert devices["xdut.xcore.xcore.xcmfb.xms"][1][0] == "xcmfb_cmx"


def test_command_prints_shares_of_the_total(tmp_path):
    folder = run_folder(tmp_path, "noise_flat.sp", "noise_flat_cells.spice",
                        "noise_totals_flat.txt")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_groups.py"),
                             "--dir", str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "noise_second_uv = 100.000" in result.stdout
    # 100 uV of 200 uV is a quarter of the variance
    assert "second stage: 100.00 uV, 25.00 % of the variance" in result.stdout


#-- bad inputs ------------------------------------------------------
def test_missing_totals_fail(tmp_path):
    folder = run_folder(tmp_path, "noise_hier.sp", None, None)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_groups.py"),
                             "--dir", str(folder)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_total_line_fails(tmp_path):
    folder = run_folder(tmp_path, "noise_hier.sp", None, "noise_totals_hier.txt", log="no figure\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_groups.py"),
                             "--dir", str(folder)], capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_value_fails():
    with pytest.raises(noise_groups.GroupError):
        noise_groups.read_sources("onoise_total_n.xdut.xsw.nsg13_lv_pmos_idid = 7.0e-0x5\n")


def test_no_device_totals_fail():
    with pytest.raises(noise_groups.GroupError):
        noise_groups.read_sources("onoise_total = 1e-4\n")


def test_core_device_missing_from_the_netlist_fails(tmp_path):
    folder = run_folder(tmp_path, "noise_flat.sp", "noise_flat_cells.spice",
                        "noise_totals_flat.txt")
    with open(folder / "noise_totals.txt", "a") as totals:
        totals.write("onoise_total_n.xdut.xcore.xcore.x9.nsg13_lv_nmos_idid = 1.0e-05\n")
    with pytest.raises(noise_groups.GroupError):
        groups(folder)


def test_netlist_without_core_fails():
    with pytest.raises(noise_groups.GroupError):
        noise_groups.core_devices(*noise_groups.read_netlist(["xdut a b top\n"]))


def test_unclosed_subcircuit_fails():
    with pytest.raises(noise_groups.GroupError):
        noise_groups.read_netlist([".subckt core a b\nx1 a b c sg13_lv_nmos\n"])
