#-----------------------------------------------------------------
# test_mismatch_record.py  mismatch record against known answers
#-----------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import mismatch_record  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "mismatch_run")
SAMPLE = os.path.join("spec", "settle", "fast_cold_temp_85.0_vdd_1.08_sample_{}")
COMMAND = "signoff sim signoff/sylhold.toml settle --corner fast_cold --samples 3"


def record(run, out, samples=3):
    return mismatch_record.record(str(run), "fast_hot_low", COMMAND, str(out), samples)


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


#-- statistics ------------------------------------------------------
def test_known_answer_of_the_case(tmp_path):
    summary, _ = record(RUN, tmp_path / "page.md")
    settle = summary["settle_ns"]
    assert settle["worst"] == pytest.approx(41.0)
    assert settle["mean"] == pytest.approx(35.0)
    assert settle["sigma"] == pytest.approx(31 ** 0.5)
    assert settle["bound"] == pytest.approx(35.0 + 3 * 31 ** 0.5)
    assert settle["count"] == 3
    excursion = summary["cm_excursion_mv"]
    assert (excursion["mean"], excursion["sigma"], excursion["bound"]) == \
        pytest.approx((12.0, 4.0, 24.0))


def test_band_margin_bound_lies_below_the_mean(tmp_path):
    summary, _ = record(RUN, tmp_path / "page.md")
    band = summary["band_margin_mv"]
    assert band["worst"] == pytest.approx(0.2)
    assert band["mean"] == pytest.approx(0.5)
    assert band["sigma"] == pytest.approx(0.3)
    assert band["bound"] == pytest.approx(-0.4)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]], ids=["rising", "falling"])
def test_worst_in_both_orders(values):
    assert mismatch_record.statistics(values, True)["worst"] == 3.0
    assert mismatch_record.statistics(values, False)["worst"] == 1.0


def test_one_sample_has_no_sigma():
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.statistics([30.0], True)


#-- counts and misses -----------------------------------------------
def test_late_sample_is_counted(tmp_path):
    summary, found = record(RUN, tmp_path / "page.md")
    assert summary["late"] == 1
    assert summary["settle_ns"]["outside"] == 1
    assert summary["band_margin_mv"]["outside"] == 1
    assert summary["cm_excursion_mv"]["outside"] == 1
    assert summary["ocm_mv"]["outside"] == 0
    assert any(line.startswith("1 of 3 samples have settle_ns over 40 ns") for line in found)


def test_sample_at_the_limit_is_not_late(run, tmp_path):
    edit(run / SAMPLE.format(3) / "run.log", "settle_ns = 41", "settle_ns = 40")
    summary, _ = record(run, tmp_path / "page.md")
    assert summary["late"] == 0


def test_page_states_the_run_and_its_misses(tmp_path):
    out = tmp_path / "doc" / "page.md"
    record(RUN, out)
    page = out.read_text()
    assert COMMAND in page
    assert "ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs" in page
    assert "core extracted from its layout" in page
    assert "bias, phasegen, sampler from their schematics" in page
    assert "1 of the 3 samples settle later than 40 ns" in page
    assert "samples have cm_excursion_mv over 15 mV" in page
    assert "| 2 | 34.000 | 0.200 | 16.000 | 7.000 | 6.000 |" in page


#-- inputs that must fail -------------------------------------------
def test_missing_values_fail(run, tmp_path):
    os.remove(run / "spec" / "values.csv")
    with pytest.raises(mismatch_record.RecordError, match="no values.csv"):
        record(run, tmp_path / "page.md")


def test_garbled_values_fail(run, tmp_path):
    shutil.copy(os.path.join(CASES, "mismatch_values_garbled.csv"), run / "spec" / "values.csv")
    with pytest.raises(mismatch_record.RecordError, match="garbled"):
        record(run, tmp_path / "page.md")


def test_default_sample_count_fails_on_three(tmp_path):
    with pytest.raises(mismatch_record.RecordError, match="expected 40"):
        mismatch_record.record(RUN, "fast_hot_low", COMMAND, str(tmp_path / "page.md"), 40)


def test_extra_sample_folder_fails(run, tmp_path):
    shutil.copytree(run / SAMPLE.format(3), run / SAMPLE.format(4))
    with pytest.raises(mismatch_record.RecordError, match="4 samples, expected 3"):
        record(run, tmp_path / "page.md")


def test_non_numeric_figure_fails(run, tmp_path):
    edit(run / SAMPLE.format(2) / "run.log", "band_margin_mv = 0.2", "band_margin_mv = abc")
    with pytest.raises(mismatch_record.RecordError, match="not a number"):
        record(run, tmp_path / "page.md")


def test_non_numeric_row_fails(run, tmp_path):
    edit(run / "spec" / "values.csv", "31.6725", "fast")
    with pytest.raises(mismatch_record.RecordError, match="not a number"):
        record(run, tmp_path / "page.md")


def test_row_without_value_fails(run, tmp_path):
    edit(run / "spec" / "values.csv", "31.6725", "")
    with pytest.raises(mismatch_record.RecordError, match="failed to run"):
        record(run, tmp_path / "page.md")


def test_sample_without_a_figure_fails(run, tmp_path):
    edit(run / SAMPLE.format(1) / "run.log", "ocm_level_mv = 5\n", "")
    with pytest.raises(mismatch_record.RecordError, match="no ocm_level_mv"):
        record(run, tmp_path / "page.md")


def test_row_not_measured_fails(run, tmp_path):
    edit(run / "spec" / "table.md", "| 3.4564 | mV | fast_cold temp=85.0 vdd=1.08 | 3.4564 | 3.4564 "
         "| met on the schematic |", "|  | mV |  |  |  | not measured |")
    with pytest.raises(mismatch_record.RecordError, match="not measured"):
        record(run, tmp_path / "page.md")


def test_sample_with_an_ngspice_error_fails(run, tmp_path):
    edit(run / SAMPLE.format(3) / "run.log", "cm_excursion_mv = 8\n",
         "Error: measure  near_pos  when(WHEN) : out of interval\ncm_excursion_mv = \n")
    with pytest.raises(mismatch_record.RecordError, match="ngspice reported"):
        record(run, tmp_path / "page.md")


def test_empty_figure_fails(run, tmp_path):
    edit(run / SAMPLE.format(3) / "run.log", "cm_excursion_mv = 8", "cm_excursion_mv = ")
    with pytest.raises(mismatch_record.RecordError, match="no cm_excursion_mv"):
        record(run, tmp_path / "page.md")


def test_sample_without_a_log_fails(run, tmp_path):
    os.remove(run / SAMPLE.format(2) / "run.log")
    with pytest.raises(mismatch_record.RecordError, match="run failed"):
        record(run, tmp_path / "page.md")


def test_failure_is_one_line_and_writes_nothing(tmp_path):
    out = tmp_path / "page.md"
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "mismatch_record.py"), RUN,
                             "--corner", "fast_hot_low", "--command", COMMAND,
                             "--out", str(out)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.strip().count("\n") == 0
    assert "expected 40" in result.stderr
    assert not out.exists()
