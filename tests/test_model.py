#-----------------------------------------------------------------
# test_model.py  real-number model testbenches under Icarus
#-----------------------------------------------------------------
import math
import os
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.join(HERE, "..", "model")
CASES = os.path.join(HERE, "cases")


# A missing simulator fails the test, it is never skipped.
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def build(folder, bench):
    image = os.path.join(str(folder), bench + ".vvp")
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", image,
         os.path.join(MODEL, "sylhold.sv"), os.path.join(MODEL, bench + ".sv")],
        capture_output=True, text=True)
    assert result.returncode == 0, f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}"
    return image


def simulate(folder, image, *plusargs):
    return subprocess.run([tool("vvp"), "-n", image, *plusargs],
                          cwd=str(folder), capture_output=True, text=True)


@pytest.fixture(scope="module")
def step_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step_tb")
    return folder, build(folder, "step_tb")


#-- self-checking testbench -----------------------------------------
def test_testbench_passes(tmp_path):
    image = build(tmp_path, "sylhold_tb")
    result = simulate(tmp_path, image, f"+cases={CASES}")
    lines = result.stdout.splitlines()
    report = result.stdout + result.stderr
    assert result.returncode == 0, report
    assert "PASS sylhold_tb" in lines, report
    assert not [line for line in lines if line.startswith("FAIL")], report


#-- parameter file errors -------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("model_unknown_key", "unknown key 'slew_falll'"),
    ("model_missing_key", "missing key t_track"),
    ("model_bad_value", "'1.63e-12F' is not a number"),
    ("model_short_table", "at least 3 needed"),
    ("model_unsorted_table", "track levels must ascend"),
    ("model_unstable_mode", "must lie in the left half plane"),
    ("model_absent", "cannot open parameter file"),
])
def test_bad_parameter_file_is_fatal(step_bench, case, message):
    folder, image = step_bench
    out = os.path.join(str(folder), case + ".txt")
    result = simulate(folder, image, f"+params={os.path.join(CASES, case + '.params')}", f"+out={out}")
    report = result.stdout + result.stderr
    assert result.returncode != 0, report
    assert message in report, report
    assert not os.path.exists(out)


#-- parameter file as read ------------------------------------------
def read_params(path):
    values, track, modes = {}, [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if fields[0] == "track":
                track.append(tuple(float(field) for field in fields[1:]))
            elif fields[0] == "loop_mode":
                modes.append(tuple(float(field) for field in fields[1:]))
            else:
                values[fields[0]] = float(fields[1])
    return values, track, modes


def test_parameters_are_read_as_written(step_bench):
    folder, image = step_bench
    path = os.path.join(CASES, "model_tt.params")
    result = simulate(folder, image, f"+params={path}", f"+out={os.path.join(str(folder), 'read.txt')}")
    assert result.returncode == 0, result.stdout + result.stderr

    lines = [line for line in result.stdout.splitlines() if line.startswith("sylhold: ")]
    assert len(lines) == 1, result.stdout
    read, track, modes = {}, [], []
    for field in lines[0].split(": ", 2)[2].split():
        key, value = field.split("=")
        if key == "track":
            track.append(tuple(float(part) for part in value.split(",")))
        elif key == "loop_mode":
            modes.append(tuple(float(part) for part in value.split(",")))
        else:
            read[key] = float(value)

    values, written_track, written_modes = read_params(path)
    assert len(set(values.values())) == len(values), "every key needs its own value to show a mix-up"
    assert read == pytest.approx(values, rel=1e-9)
    assert track == [pytest.approx(row, rel=1e-9) for row in written_track]
    assert modes == [pytest.approx(row, rel=1e-9) for row in written_modes]


#-- step and tone testbenches ---------------------------------------
def test_step_bench_writes_the_whole_run(step_bench):
    folder, image = step_bench
    out = os.path.join(str(folder), "step_tt.txt")
    result = simulate(folder, image, f"+params={os.path.join(CASES, 'model_tt.params')}", f"+out={out}")
    assert result.returncode == 0, result.stdout + result.stderr

    with open(out) as handle:
        header = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle]
    assert header == ["#", "time_s", "vout_diff"]
    assert len(rows) == 16001
    assert rows[0][0] == 0.0 and rows[-1][0] == pytest.approx(800e-9)
    assert all(math.isfinite(value) for _, value in rows)

    held = {round(time * 1e9, 2): value for time, value in rows}
    for time_ns, sign in [(99.9, 1), (199.9, -1), (299.9, 1), (399.9, -1), (595.0, 1), (795.0, -1)]:
        assert held[time_ns] == pytest.approx(0.5 * sign, abs=5e-3), time_ns


def test_tone_bench_writes_one_value_per_sample(tmp_path):
    image = build(tmp_path, "tone_tb")
    out = tmp_path / "tone.txt"
    result = simulate(tmp_path, image, f"+params={os.path.join(CASES, 'model_tt.params')}",
                      f"+out={out}", "+samples=64", "+cycles=5")
    assert result.returncode == 0, result.stdout + result.stderr

    values = [float(line) for line in out.read_text().splitlines()]
    assert len(values) == 64
    assert all(math.isfinite(value) for value in values)
    assert 0.45 < max(values) <= 0.51
    assert -0.51 <= min(values) < -0.45


#-- input centre and the tracking table -------------------------------
@pytest.fixture(scope="module")
def tone_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tone_tb")
    return folder, build(folder, "tone_tb")


def run_tone(tone_bench, case, offset):
    folder, image = tone_bench
    out = os.path.join(str(folder), f"{case}_{offset}.txt")
    result = simulate(folder, image, f"+params={os.path.join(CASES, case + '.params')}",
                      f"+out={out}", "+samples=64", "+cycles=5", f"+cm_offset={offset}")
    return result, result.stdout + result.stderr


@pytest.mark.parametrize("offset", ["0.05", "-0.05"])
def test_tone_within_the_table_runs(tone_bench, offset):
    result, report = run_tone(tone_bench, "model_tt", offset)
    assert result.returncode == 0, report
    assert f"input centre {float(offset):+.4f} V from vdd/2" in report, report


def test_tone_above_the_table_is_fatal(tone_bench):
    result, report = run_tone(tone_bench, "model_tt", "0.1")
    assert result.returncode != 0, report
    assert "outside the tracking table (-0.300 to +0.300 V)" in report, report


# The table reaches +0.40 V but only -0.30 V, so the centre's sign decides.
def test_tone_centre_moves_the_plate_its_own_way(tone_bench):
    result, report = run_tone(tone_bench, "model_table_high", "0.1")
    assert result.returncode == 0, report
    result, report = run_tone(tone_bench, "model_table_high", "-0.1")
    assert result.returncode != 0, report
    assert "plate -0.3" in report and "outside the tracking table" in report, report


def test_garbled_centre_is_fatal(tone_bench):
    result, report = run_tone(tone_bench, "model_tt", "0.05V")
    assert result.returncode != 0, report
    assert "'0.05V' is not a number" in report, report
