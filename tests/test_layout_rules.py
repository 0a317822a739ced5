#-----------------------------------------------------------------
# test_layout_rules.py  LU.b and wide-metal spacing on drawn cases
#-----------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "layout_rules.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import layout_rules  # noqa: E402
import rule_layouts as cases  # noqa: E402
from rule_layouts import (METAL1, METAL2, METAL3, METAL4, METAL5,  # noqa: E402
                          NSD_BLOCK, NWELL, PWELL_BLOCK, TOPMETAL2, CASE_X)

LINE = re.compile(r"^(\S+)\s+(\S+)\s+at \(\s*(-?[\d.]+),\s*(-?[\d.]+)\) um\s+(.*)$")
NUMBER = re.compile(r"-?\d+\.\d+")


def run(path, capsys, *options):
    code = layout_rules.main([str(path), *options])
    out, err = capsys.readouterr()
    found = []
    for line in out.splitlines()[:-1]:
        match = LINE.match(line)
        assert match, f"unparsed line: {line}"
        rule, layer, x, y, text = match.groups()
        found.append({"rule": rule, "layer": layer, "x": float(x), "y": float(y),
                      "values": [float(v) for v in NUMBER.findall(text)]})
    return code, found, out, err


def check(tmp_path, capsys, shapes):
    code, found, out, _ = run(cases.write(tmp_path / "case.gds", shapes), capsys)
    assert code == (1 if found else 0)
    assert out.splitlines()[-1].startswith("layout_rules core: ")
    return found


#-----------------------------------------------------------------
# LU.b
#-----------------------------------------------------------------
def test_reference_alone_is_clean(tmp_path, capsys):
    assert check(tmp_path, capsys, []) == []


def test_strip_from_5_um_over_35_um_fails(tmp_path, capsys):
    found = check(tmp_path, capsys, cases.case_tie() + cases.strip_from_tie(5.0, 35.0))
    assert len(found) == 1
    assert found[0]["rule"] == "LU.b" and found[0]["layer"] == "N+"
    assert found[0]["values"][0] == pytest.approx(20.0, abs=0.01)
    assert found[0]["x"] == pytest.approx(CASE_X + 2.0 + 30.0, abs=0.01)
    assert found[0]["y"] == pytest.approx(0.5, abs=0.01)


def test_strip_ending_inside_the_reach_passes(tmp_path, capsys):
    assert check(tmp_path, capsys, cases.case_tie() + cases.strip_from_tie(5.0, 14.9)) == []


def test_strip_ending_just_past_the_reach_fails(tmp_path, capsys):
    found = check(tmp_path, capsys, cases.case_tie() + cases.strip_from_tie(5.0, 15.1))
    assert [f["rule"] for f in found] == ["LU.b"]
    assert found[0]["values"][0] == pytest.approx(0.1, abs=0.005)


@pytest.mark.parametrize("degrees", [0.0, 22.5, 45.0, 67.5])
def test_reach_is_round_off_the_tie_corner(tmp_path, capsys, degrees):
    near = cases.case_tie() + cases.square_reaching(19.95, degrees)
    assert check(tmp_path, capsys, near) == []
    far = cases.case_tie() + cases.square_reaching(20.05, degrees)
    assert [f["rule"] for f in check(tmp_path, capsys, far)] == ["LU.b"]


def test_unequal_overhangs_in_both_orders(tmp_path, capsys):
    long_low = cases.strip_from_tie(5.0, 35.0, y=0.0) + cases.strip_from_tie(5.0, 20.0, y=5.0)
    long_high = cases.strip_from_tie(5.0, 20.0, y=0.0) + cases.strip_from_tie(5.0, 35.0, y=5.0)
    for shapes, areas in ((long_low, {0.5: 20.0, 5.5: 5.0}), (long_high, {0.5: 5.0, 5.5: 20.0})):
        found = check(tmp_path, capsys, cases.case_tie() + shapes)
        assert len(found) == 2
        for finding in found:
            assert finding["values"][0] == pytest.approx(areas[round(finding["y"], 1)], abs=0.01)


def test_n_plus_inside_nwell_is_exempt(tmp_path, capsys):
    strip = cases.strip_from_tie(5.0, 35.0)
    well = cases.box(NWELL, CASE_X + 20.0, -2.0, CASE_X + 50.0, 3.0)
    assert check(tmp_path, capsys, cases.case_tie() + strip + well) == []


def test_only_the_part_outside_nwell_counts(tmp_path, capsys):
    strip = cases.strip_from_tie(5.0, 35.0)
    well = cases.box(NWELL, CASE_X + 2.0 + 25.0, -2.0, CASE_X + 50.0, 3.0)
    found = check(tmp_path, capsys, cases.case_tie() + strip + well)
    assert len(found) == 1
    assert found[0]["values"][0] == pytest.approx(5.0, abs=0.01)


def test_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    well = cases.box(NWELL, CASE_X - 1.0, -1.0, CASE_X + 3.0, 11.0)
    found = check(tmp_path, capsys, cases.case_tie() + well + cases.strip_from_tie(5.0, 5.0))
    assert len(found) == 1
    assert found[0]["values"][0] == pytest.approx(5.0, abs=0.01)


def test_tie_in_pwell_block_is_no_tie(tmp_path, capsys):
    block = cases.box(PWELL_BLOCK, CASE_X - 1.0, -1.0, CASE_X + 3.0, 11.0)
    found = check(tmp_path, capsys, cases.case_tie() + block + cases.strip_from_tie(5.0, 5.0))
    assert [f["rule"] for f in found] == ["LU.b"]


def test_activ_under_nsd_block_is_no_n_plus(tmp_path, capsys):
    strip = cases.strip_from_tie(5.0, 35.0)
    block = cases.box(NSD_BLOCK, CASE_X, -1.0, CASE_X + 50.0, 2.0)
    assert check(tmp_path, capsys, strip + block) == []


def test_n_plus_with_no_tie_fails_whole(tmp_path, capsys):
    found = check(tmp_path, capsys, cases.strip_from_tie(5.0, 4.0))
    assert len(found) == 1
    assert found[0]["values"][0] == pytest.approx(4.0, abs=0.001)


#-----------------------------------------------------------------
# Wide-metal spacing
#-----------------------------------------------------------------
def test_wide_metal1_lines_facing_at_0_20_fail(tmp_path, capsys):
    found = check(tmp_path, capsys, cases.facing_lines(METAL1, 0.5, 0.20, 3.0))
    assert len(found) == 1
    assert (found[0]["rule"], found[0]["layer"]) == ("M1.e", "Metal1")
    assert found[0]["values"][:2] == pytest.approx([0.200, 3.000], abs=0.001)
    assert found[0]["x"] == pytest.approx(CASE_X + 0.6, abs=0.001)
    assert found[0]["y"] == pytest.approx(1.5, abs=0.001)


def test_wide_metal2_lines_facing_at_0_22_fail(tmp_path, capsys):
    found = check(tmp_path, capsys, cases.facing_lines(METAL2, 0.5, 0.22, 3.0))
    assert [(f["rule"], f["layer"]) for f in found] == [("M2.e", "Metal2")]
    assert found[0]["values"][0] == pytest.approx(0.220, abs=0.001)


def test_wide_metal2_lines_at_0_25_pass(tmp_path, capsys):
    assert check(tmp_path, capsys, cases.facing_lines(METAL2, 0.5, 0.25, 3.0)) == []


@pytest.mark.parametrize("layer, name, rule", [
    (METAL1, "Metal1", None),
    (METAL2, "Metal2", "M2.e"),
    (METAL3, "Metal3", "M3.e"),
    (METAL4, "Metal4", "M4.e"),
    (METAL5, "Metal5", "M5.e"),
])
def test_gap_of_0_23_between_the_metal1_and_upper_limits(tmp_path, capsys, layer, name, rule):
    found = check(tmp_path, capsys, cases.facing_lines(layer, 0.5, 0.23, 3.0))
    expected = [] if rule is None else [(rule, name)]
    assert [(f["rule"], f["layer"]) for f in found] == expected


def test_wide_line_beside_a_narrow_one_fails(tmp_path, capsys):
    found = check(tmp_path, capsys, cases.facing_lines(METAL1, 0.5, 0.20, 3.0, other_width=0.2))
    assert [f["rule"] for f in found] == ["M1.e"]
    found = check(tmp_path, capsys, cases.facing_lines(METAL1, 0.2, 0.20, 3.0, other_width=0.5))
    assert [f["rule"] for f in found] == ["M1.e"]


def test_two_narrow_lines_pass(tmp_path, capsys):
    assert check(tmp_path, capsys, cases.facing_lines(METAL1, 0.2, 0.20, 3.0)) == []


@pytest.mark.parametrize("layer, limit", [(METAL1, 0.30), (METAL2, 0.39), (METAL5, 0.39)])
def test_line_exactly_at_the_width_limit_is_narrow(tmp_path, capsys, layer, limit):
    assert check(tmp_path, capsys, cases.facing_lines(layer, limit, 0.20, 3.0)) == []
    found = check(tmp_path, capsys, cases.facing_lines(layer, limit + 0.01, 0.20, 3.0))
    assert len(found) == 1


def test_run_must_exceed_1_um(tmp_path, capsys):
    assert check(tmp_path, capsys, cases.facing_lines(METAL1, 0.5, 0.20, 1.0)) == []
    found = check(tmp_path, capsys, cases.facing_lines(METAL1, 0.5, 0.20, 1.1))
    assert found[0]["values"][1] == pytest.approx(1.1, abs=0.001)


def test_unequal_gaps_in_both_orders(tmp_path, capsys):
    for gaps in ((0.20, 0.15), (0.15, 0.20)):
        found = check(tmp_path, capsys, cases.line_row(METAL1, 0.5, gaps, 3.0))
        assert [f["rule"] for f in found] == ["M1.e", "M1.e"]
        by_x = sorted(found, key=lambda f: f["x"])
        assert [f["values"][0] for f in by_x] == pytest.approx(list(gaps), abs=0.001)


def test_wide_shapes_alone_are_clean(tmp_path, capsys):
    ell = cases.box(METAL1, CASE_X, 0.0, CASE_X + 2.0, 8.0) + cases.box(METAL1, CASE_X, 0.0, CASE_X + 8.0, 2.0)
    tee = cases.box(METAL2, CASE_X, 0.0, CASE_X + 12.0, 12.0) + cases.box(METAL2, CASE_X + 5.9, 12.0, CASE_X + 6.1, 14.0)
    assert check(tmp_path, capsys, ell + tee) == []


@pytest.mark.parametrize("layer, name, rule", [(METAL1, "Metal1", "M1.f"), (METAL3, "Metal3", "M3.f")])
def test_ten_micron_lines_need_0_6(tmp_path, capsys, layer, name, rule):
    found = check(tmp_path, capsys, cases.facing_lines(layer, 12.0, 0.5, 12.0))
    assert [(f["rule"], f["layer"]) for f in found] == [(rule, name)]
    assert found[0]["values"][:2] == pytest.approx([0.5, 12.0], abs=0.001)
    assert check(tmp_path, capsys, cases.facing_lines(layer, 12.0, 0.65, 12.0)) == []
    assert check(tmp_path, capsys, cases.facing_lines(layer, 12.0, 0.5, 9.0)) == []
    assert check(tmp_path, capsys, cases.facing_lines(layer, 10.0, 0.5, 12.0)) == []


def test_topmetal2_wide_lines_need_5_um(tmp_path, capsys):
    found = check(tmp_path, capsys, cases.facing_lines(TOPMETAL2, 6.0, 4.0, 60.0))
    assert [(f["rule"], f["layer"]) for f in found] == [("TM2.bR", "TopMetal2")]
    assert found[0]["values"][:2] == pytest.approx([4.0, 60.0], abs=0.001)
    assert check(tmp_path, capsys, cases.facing_lines(TOPMETAL2, 6.0, 5.5, 60.0)) == []
    assert check(tmp_path, capsys, cases.facing_lines(TOPMETAL2, 6.0, 4.0, 40.0)) == []
    assert check(tmp_path, capsys, cases.facing_lines(TOPMETAL2, 5.0, 4.0, 60.0)) == []


def test_shapes_in_a_subcell_are_placed(tmp_path, capsys):
    lines = cases.facing_lines(METAL1, 0.5, 0.20, 3.0)
    path = cases.write_hierarchy(tmp_path / "case.gds", lines, (10.0, 20.0))
    code, found, _, _ = run(path, capsys)
    assert code == 1
    assert (found[0]["x"], found[0]["y"]) == pytest.approx((CASE_X + 10.6, 21.5), abs=0.001)


# The kit's PCell library writes helper files into the temp folder under
# fixed names when it is first imported, so each run keeps its own.
@pytest.mark.parametrize("nmos_x, unreached", [(10.0, False), (30.0, True)])
def test_kit_ptap1_is_a_tie_and_kit_nmos_is_n_plus(tmp_path, capsys, monkeypatch, nmos_x, unreached):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    path = cases.write_kit_devices(tmp_path / "kit.gds", nmos_x, pmos_x=-40.0)
    code, found, _, _ = run(path, capsys)
    assert [f["rule"] for f in found] == (["LU.b"] if unreached else [])
    assert code == (1 if unreached else 0)
    if unreached:
        assert found[0]["x"] > nmos_x


#-----------------------------------------------------------------
# Inputs that cannot be measured
#-----------------------------------------------------------------
def expect_error(path, capsys, message, *options):
    code, _, out, err = run(path, capsys, *options)
    assert code == 2
    assert message in err
    assert out == ""


def test_missing_file_fails(tmp_path, capsys):
    expect_error(tmp_path / "absent.gds", capsys, "no file")


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    expect_error(path, capsys, "is empty")
    cases.new_layout().write(str(path))
    expect_error(path, capsys, "holds no cells")


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    expect_error(path, capsys, "cannot read")
    path.write_text("core.gds was not written\n")
    expect_error(path, capsys, "cannot read")


def test_missing_cell_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "case.gds", [])
    expect_error(path, capsys, "no cell absent", "--cell", "absent")


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = cases.write_two_tops(tmp_path / "case.gds")
    expect_error(path, capsys, "needs --cell")
    code, found, _, _ = run(path, capsys, "--cell", "spare")
    assert (code, found) == (0, [])


def test_cell_without_activ_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "case.gds", cases.facing_lines(METAL2, 0.5, 0.3, 3.0), reference=False)
    expect_error(path, capsys, "LU.b cannot run")


def test_cell_without_metal_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "case.gds", cases.n_plus(0.0, 0.0, 1.0, 1.0), reference=False)
    expect_error(path, capsys, "wide-metal spacing cannot run")


#-----------------------------------------------------------------
# Command line
#-----------------------------------------------------------------
def test_exit_codes_from_the_command_line(tmp_path):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    clean = cases.write(tmp_path / "clean.gds", [])
    failing = cases.write(tmp_path / "failing.gds", cases.facing_lines(METAL1, 0.5, 0.20, 3.0))
    results = [subprocess.run([python, SCRIPT, str(path)], capture_output=True, text=True)
               for path in (clean, failing, tmp_path / "absent.gds")]
    assert [result.returncode for result in results] == [0, 1, 2]
    assert "clean" in results[0].stdout and "64-sided" in results[0].stdout
    assert results[1].stdout.startswith("M1.e")
