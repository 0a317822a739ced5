#-----------------------------------------------------------------
# test_bench_levels.py  level and gain measures of the testbenches
#-----------------------------------------------------------------
import pathlib

import pytest

import spice_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
SETTLE = ROOT / "benches" / "settle.sp"
GAIN = ROOT / "benches" / "gain.sp"


def block(path, first, last, after=0):
    """Control lines of a testbench from the line holding first to the one holding last."""
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if first in line)
    end = next(i for i, line in enumerate(lines) if i >= start and last in line)
    return "\n".join(lines[start:end + 1 + after])


def pwl(points):
    return "pwl(" + " ".join(f"{t}n {v}" for t, v in points) + ")"


def run(tmp_path, sources, control, stop):
    """Runs the lines on the given sources and returns the printed figures."""
    return spice_figures.figures(tmp_path, "measure test", sources, f"tran 1n {stop}n",
                                 control, timeout=60)


#-- output common mode against vocm ---------------------------------
def level_control():
    return block(SETTLE, "* Output common mode 40 ns into each measured hold, against the end",
                 'echo "ocm_level_mv')


def level_sources(cm_pos, cm_neg, vocm=0.54, with_vocm=True):
    """Outputs 0.5 V apart about the common modes at 290 ns and 390 ns."""
    times = [0, 280, 290, 300, 380, 390, 400, 595, 795, 800]
    cms = [vocm, vocm, cm_pos, vocm, vocm, cm_neg, vocm, vocm, vocm, vocm]
    outp = pwl([(t, round(c + 0.25, 6)) for t, c in zip(times, cms)])
    outn = pwl([(t, round(c - 0.25, 6)) for t, c in zip(times, cms)])
    lines = [f"vop outp 0 {outp}", f"von outn 0 {outn}"]
    node = "vocm" if with_vocm else "other"
    lines += [".subckt dut top", f"vref {node} 0 {vocm}", "rtop top 0 1k", ".ends dut",
              "xdut top dut"]
    return "\n".join(lines)


def test_level_known_answer(tmp_path):
    figures = run(tmp_path, level_sources(0.552, 0.535), level_control(), 800)
    assert figures["ocm_level_mv"] == pytest.approx(12.0, abs=0.05)


def test_level_below_vocm_counts(tmp_path):
    figures = run(tmp_path, level_sources(0.528, 0.545), level_control(), 800)
    assert figures["ocm_level_mv"] == pytest.approx(12.0, abs=0.05)


def test_level_worst_in_either_hold(tmp_path):
    first = run(tmp_path, level_sources(0.547, 0.531), level_control(), 800)
    second = run(tmp_path, level_sources(0.549, 0.533), level_control(), 800)
    assert first["ocm_level_mv"] == pytest.approx(9.0, abs=0.05)
    assert second["ocm_level_mv"] == pytest.approx(9.0, abs=0.05)


def test_level_without_vocm_prints_nothing(tmp_path):
    figures = run(tmp_path, level_sources(0.552, 0.535, with_vocm=False), level_control(), 800)
    assert "ocm_level_mv" not in figures


#-- least segment gain ----------------------------------------------
ENDS = [545, 895, 1245, 1595, 1945, 2295, 2645]
LEVELS = [-0.5, -0.45, -0.4, 0.0, 0.4, 0.45, 0.5]


def gain_control():
    return block(GAIN, "let vsum = v(xdut.sump) - v(xdut.sumn)", "no segment gain", after=1)


def gain_sources(gains_db, with_sum=True):
    """Output steps over the levels, and summing-node steps of the given gains."""
    sums = [0.0]
    for low, high, gain in zip(LEVELS, LEVELS[1:], gains_db):
        sums.append(sums[-1] + (high - low) / 10 ** (gain / 20))
    points_out, points_sum = [], []
    for end, level, vsum in zip(ENDS, LEVELS, sums):
        points_out += [(end - 10, level), (end + 10, level)]
        points_sum += [(end - 10, vsum), (end + 10, vsum)]
    lines = [f"vop outp 0 {pwl([(0, LEVELS[0])] + points_out)}", "von outn 0 0"]
    node = "sump" if with_sum else "other"
    lines += [".subckt dut top", f"vsp {node} 0 {pwl([(0, 0.0)] + points_sum)}",
              "vsn sumn 0 0", "rtop top 0 1k", ".ends dut", "xdut top dut"]
    return "\n".join(lines)


def test_gain_known_answer(tmp_path):
    figures = run(tmp_path, gain_sources([70, 68, 72, 72, 69, 71]), gain_control(), 2650)
    assert figures["gain_db"] == pytest.approx(68.0, abs=0.02)


def test_gain_least_segment_in_either_order(tmp_path):
    low_end = run(tmp_path, gain_sources([66.5, 70, 72, 72, 70, 69]), gain_control(), 2650)
    high_end = run(tmp_path, gain_sources([69, 70, 72, 72, 70, 66.5]), gain_control(), 2650)
    assert low_end["gain_db"] == pytest.approx(66.5, abs=0.02)
    assert high_end["gain_db"] == pytest.approx(66.5, abs=0.02)


def test_gain_without_summing_node_prints_nothing(tmp_path):
    figures = run(tmp_path, gain_sources([70] * 6, with_sum=False), gain_control(), 2650)
    assert "gain_db" not in figures
