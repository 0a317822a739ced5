#-----------------------------------------------------------------
# test_sfdr.py  SFDR of generated records against known answers
#-----------------------------------------------------------------
import os
import re
import subprocess
import sys

import numpy as np
import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import sfdr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
N = 1024
M = 195
AMPLITUDE = 0.5


def record(harmonics=(), cycles=M, offset=0.0):
    """Sine of AMPLITUDE with harmonics given as (order, level in dBc)."""
    phase = 2 * np.pi * cycles * np.arange(N) / N
    samples = offset + AMPLITUDE * np.sin(phase + 0.3)
    for order, level in harmonics:
        samples += AMPLITUDE * 10 ** (level / 20) * np.sin(order * phase + 0.7 * order)
    return samples


def run_cli(path, *options):
    return subprocess.run([sys.executable, os.path.join(TOOLS, "sfdr.py"), str(path),
                           *options], capture_output=True, text=True)


#-- known answers ---------------------------------------------------
def test_second_harmonic_at_70_dbc():
    result = sfdr.measure(record([(2, -70.0)]))
    assert result.sfdr_db == pytest.approx(70.0, abs=0.05)
    assert result.spur_dbc == pytest.approx(-70.0, abs=0.05)
    assert result.fundamental_bin == M
    assert result.spur_bin == 2 * M
    assert result.amplitude == pytest.approx(AMPLITUDE, rel=1e-6)
    assert result.n == N
    assert len(result.spectrum_dbc) == N // 2 + 1
    assert result.spectrum_dbc[0] == -np.inf
    assert result.spectrum_dbc[M] == pytest.approx(0.0, abs=1e-9)
    assert result.spectrum_dbc[2 * M] == pytest.approx(-70.0, abs=0.05)


# 3 * 195 = 585 lies above 512 and folds to 1024 - 585 = 439
@pytest.mark.parametrize("second, third, spur_bin", [
    (-68.0, -75.0, 2 * M),
    (-75.0, -68.0, N - 3 * M),
])
def test_larger_spur_sets_the_figure_in_both_orders(second, third, spur_bin):
    result = sfdr.measure(record([(2, second), (3, third)]))
    assert result.sfdr_db == pytest.approx(68.0, abs=0.05)
    assert result.spur_bin == spur_bin


def test_harmonic_above_nyquist_folds_back():
    folded = 5 * M % N
    if folded > N // 2:
        folded = N - folded
    assert folded == 49
    result = sfdr.measure(record([(5, -72.0)]))
    assert result.spur_bin == folded
    assert result.sfdr_db == pytest.approx(72.0, abs=0.05)


def test_spur_at_nyquist_is_not_doubled():
    # +-a alternating holds a * a of power against AMPLITUDE ** 2 / 2
    level = AMPLITUDE * np.sqrt(0.5 * 10 ** -7)
    samples = record() + level * (-1.0) ** np.arange(N)
    result = sfdr.measure(samples)
    assert result.spur_bin == N // 2
    assert result.sfdr_db == pytest.approx(70.0, abs=0.05)


def test_dc_offset_is_not_the_spur():
    result = sfdr.measure(record([(2, -70.0)], offset=0.6))
    assert result.fundamental_bin == M
    assert result.spur_bin == 2 * M
    assert result.sfdr_db == pytest.approx(70.0, abs=0.05)


def test_figure_does_not_depend_on_scale_or_sign():
    samples = record([(2, -70.0), (3, -80.0)])
    reference = sfdr.measure(samples)
    for factor in (1e-3, 10.0, -1.0):
        result = sfdr.measure(factor * samples)
        assert result.sfdr_db == pytest.approx(reference.sfdr_db, abs=1e-6)
        assert result.fundamental_bin == reference.fundamental_bin
        assert result.spur_bin == reference.spur_bin


def test_cycles_at_the_fundamental_are_accepted():
    result = sfdr.measure(record([(2, -70.0)]), cycles=M)
    assert result.fundamental_bin == M


#-- record files and command line -----------------------------------
def test_written_record_reads_back(tmp_path):
    path = tmp_path / "held.txt"
    lines = ["# held differential output, V", ""]
    lines += ["%.9e" % value for value in record([(2, -70.0)])]
    path.write_text("\n".join(lines) + "\n")
    samples = sfdr.load_samples(str(path))
    assert len(samples) == N
    assert sfdr.measure(samples).sfdr_db == pytest.approx(70.0, abs=0.05)

    done = run_cli(path, "--cycles", str(M))
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if "=" in line]
    assert figures == ["sfdr_db = 70.00"]
    assert "bin 195" in done.stdout and "bin 390" in done.stdout
    assert "-70.00 dBc" in done.stdout


#-- bad input -------------------------------------------------------
@pytest.mark.parametrize("name, reason", [
    ("sfdr_comments_only.txt", "empty record"),
    ("sfdr_word.txt",          "line 4"),
    ("sfdr_nan.txt",           "line 4"),
    ("sfdr_pair.txt",          "line 3"),
])
def test_bad_file_fails(name, reason):
    path = os.path.join(CASES, name)
    with pytest.raises(sfdr.SfdrError, match=reason):
        sfdr.load_samples(path)
    assert run_cli(path).returncode == 2


def test_missing_and_empty_files_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    for path in (tmp_path / "absent.txt", empty):
        with pytest.raises(sfdr.SfdrError, match=re.escape(str(path))):
            sfdr.load_samples(str(path))
        done = run_cli(path)
        assert done.returncode == 2
        assert done.stderr.startswith("sfdr: ")


def test_short_record_fails():
    path = os.path.join(CASES, "sfdr_short.txt")
    with pytest.raises(sfdr.SfdrError, match="at least 64"):
        sfdr.measure(sfdr.load_samples(path))
    assert run_cli(path).returncode == 2


IMPULSE = np.where(np.arange(N) == 7, 0.5, 0.0)


@pytest.mark.parametrize("samples, cycles, reason", [
    (record(cycles=195.3), None, "not coherent"),
    (record(), 197,              "not at 197"),
    (record(cycles=194), 194,    "not coprime"),
    (np.zeros(N), None,          "no tone"),
    (np.full(N, 0.6), None,      "no tone"),
    (IMPULSE, None,              "no tone"),
], ids=["non-coherent", "cycles-off-fundamental", "cycles-not-coprime",
        "zero", "constant", "flat"])
def test_bad_record_fails(tmp_path, samples, cycles, reason):
    with pytest.raises(sfdr.SfdrError, match=reason):
        sfdr.measure(samples, cycles)

    path = tmp_path / "held.txt"
    np.savetxt(path, samples, fmt="%.9e")
    options = [] if cycles is None else ["--cycles", str(cycles)]
    done = run_cli(path, *options)
    assert done.returncode == 2
    assert done.stderr.startswith("sfdr: ")
    assert "sfdr_db" not in done.stdout
