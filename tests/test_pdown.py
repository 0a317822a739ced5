#-----------------------------------------------------------------
# test_pdown.py  power-down current and wake-up measures
#-----------------------------------------------------------------
import pathlib

import pytest

import spice_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDOWN = ROOT / "benches" / "pdown.sp"
STOP = 5500

# holds that p2 skips while pd is high or the release waits for the clock
IDLE = set(range(4, 15)) | set(range(31, 41))
# the hold in which pd is asserted ends early
CUT = {30: 3065.0}


def control():
    """Control lines of the testbench from its first measure to its last figure."""
    lines = PDOWN.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("let vout ="))
    end = next(i for i, line in enumerate(lines) if 'echo "wakeup_us' in line)
    return "\n".join(lines[start:end + 1])


def pwl(points):
    return "pwl(" + " ".join(f"{t:g}n {v:.9g}" for t, v in points) + ")"


def steps(values, default, edge=20.0):
    """A level for each period k, changed 20 ns into the period."""
    points = [(0.0, default)]
    level = default
    for k in range(STOP // 100):
        new = values.get(k, default)
        if new != level:
            points += [(100 * k + edge, level), (100 * k + edge + 0.1, new)]
            level = new
    return pwl(points + [(float(STOP), level)])


def phases(idle=IDLE, extra_p2=(), p1_stuck=(), cut=None):
    """p1 and p2 with 0.2 ns gaps, p2 high in each hold that is not idle."""
    cut = {**CUT, **(cut or {})}
    p1, p2 = [(0.0, 1.2)], [(0.0, 0.0)]
    for k in range(STOP // 100):
        start = 100 * k + 50
        if k in idle:
            continue
        end = cut.get(k, start + 49.9)
        if k not in p1_stuck:
            p1 += [(start + 0.1, 1.2), (start + 0.2, 0.0), (end + 0.3, 0.0), (end + 0.4, 1.2)]
        p2 += [(start + 0.4, 0.0), (start + 0.5, 1.2), (end, 1.2), (end + 0.1, 0.0)]
    for begin, end in extra_p2:
        p2 += [(begin, 0.0), (begin + 0.1, 1.2), (end, 1.2), (end + 0.1, 0.0)]
    p2.sort()
    return pwl(p1), pwl(p2)


def sources(errors=None, drawn=(0.3e-6, 0.5e-6), into_iref=(0.2e-6, 0.1e-6),
            with_iref=True, with_outp=True, drift=0.0, **phase_options):
    """Held output 0.3 V plus an error per period, and currents in each power-down."""
    errors = errors or {}
    held = {k: 0.3 + error for k, error in errors.items()}
    if drift:
        held.update({k: 0.3 + drift * (k - 50) for k in range(51, STOP // 100)})
    p1, p2 = phases(**phase_options)
    load = pwl([(0, 1e-3), (415, 1e-3), (420, drawn[0]), (1465, drawn[0]), (1470, 1e-3),
                (3065, 1e-3), (3070, drawn[1]), (4015, drawn[1]), (4020, 1e-3), (STOP, 1e-3)])
    reference = pwl([(0, 10e-6), (415, 10e-6), (420, into_iref[0]), (1465, into_iref[0]),
                     (1470, 10e-6), (3065, 10e-6), (3070, into_iref[1]), (4015, into_iref[1]),
                     (4020, 10e-6), (STOP, 10e-6)])
    lines = ["vdd vdd 0 1.2", f"iload vdd 0 {load}"]
    if with_iref:
        lines += [f"isrc 0 gout {reference}", "viref gout 0 0"]
    if with_outp:
        lines.append(f"vop outp 0 {steps({k: 0.45 + v for k, v in held.items()}, 0.75)}")
    lines += ["von outn 0 0.45",
              ".subckt dut top", f"vp1 p1 0 {p1}", f"vp2 p2 0 {p2}", "rtop top 0 1k",
              ".ends dut", "xdut top dut"]
    return "\n".join(lines)


def run(tmp_path, deck_sources):
    return spice_figures.figures(tmp_path, "measure test", deck_sources,
                                 f"tran 1n {STOP}n 0 0.5n", control())


# Run one settles after hold 17 and run two after hold 43, whose
# sample comes back out of the band after hold 42 was inside it.
TRACK_ERRORS = {15: 5e-3, 16: 2e-3, 17: 1.5e-3, 18: 0.5e-3}
HOLD_ERRORS = {41: 3e-3, 42: 0.0, 43: -1.2e-3, 44: 0.2e-3}


#-- known answers ---------------------------------------------------
def test_current_known_answer(tmp_path):
    figures = run(tmp_path, sources())
    assert figures["pd_current_ua"] == pytest.approx(0.6, abs=0.005)


def test_wakeup_known_answer(tmp_path):
    figures = run(tmp_path, sources({**TRACK_ERRORS, **HOLD_ERRORS}))
    assert figures["wakeup_us"] == pytest.approx(4.49 - 4.01, abs=1e-6)


def test_wakeup_first_sample_good(tmp_path):
    figures = run(tmp_path, sources())
    assert figures["wakeup_us"] == pytest.approx(4.19 - 4.01, abs=1e-6)


#-- worse of the two runs -------------------------------------------
def test_current_worse_in_either_run(tmp_path):
    track = run(tmp_path, sources(drawn=(0.7e-6, 0.2e-6), into_iref=(0.1e-6, 0.3e-6)))
    hold = run(tmp_path, sources(drawn=(0.2e-6, 0.7e-6), into_iref=(0.3e-6, 0.1e-6)))
    assert track["pd_current_ua"] == pytest.approx(0.8, abs=0.005)
    assert hold["pd_current_ua"] == pytest.approx(0.8, abs=0.005)


def test_wakeup_worse_in_either_run(tmp_path):
    track = run(tmp_path, sources({15: 2e-3, 16: 2e-3, 17: 2e-3, 41: 2e-3}))
    hold = run(tmp_path, sources({15: 2e-3, 41: 2e-3, 42: 2e-3, 43: 2e-3}))
    assert track["wakeup_us"] == pytest.approx(1.89 - 1.46, abs=1e-6)
    assert hold["wakeup_us"] == pytest.approx(4.49 - 4.01, abs=1e-6)


#-- runts, overlaps and drift ---------------------------------------
def test_runt_hold_on_release_voids(tmp_path):
    figures = run(tmp_path, sources(extra_p2=[(1500.0, 1520.0)]))
    assert figures["wakeup_us"] == 10


def test_short_first_hold_voids(tmp_path):
    figures = run(tmp_path, sources(cut={41: 4180.0}))
    assert figures["wakeup_us"] == 10


def test_overlap_voids(tmp_path):
    figures = run(tmp_path, sources(p1_stuck={20}))
    assert figures["wakeup_us"] == 10


def test_drift_at_the_end_never_settles(tmp_path):
    figures = run(tmp_path, sources(drift=0.5e-3))
    assert figures["wakeup_us"] == pytest.approx(5.59 - 4.01, abs=1e-6)


#-- missing inputs --------------------------------------------------
def test_without_iref_current_prints_nothing(tmp_path):
    figures = run(tmp_path, sources(with_iref=False))
    assert "pd_current_ua" not in figures


def test_without_output_wakeup_prints_nothing(tmp_path):
    figures = run(tmp_path, sources(with_outp=False))
    assert "wakeup_us" not in figures
