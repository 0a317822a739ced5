#-----------------------------------------------------------------
# test_bench_phases.py  delay and gap measures of the phase testbench
#-----------------------------------------------------------------
import pathlib

import pytest

import spice_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
PHASES = ROOT / "benches" / "phases.sp"
VDD = 1.2
EDGE = 0.1


def control():
    """Control lines of the phase testbench after its transient."""
    lines = PHASES.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("let half"))
    end = next(i for i, line in enumerate(lines) if line.startswith('echo "gap_ns'))
    return "\n".join(lines[start:end + 1])


def wave(name, first, edges, stop):
    """A PWL source toggling at the given times (ns), edges centred on them."""
    level = first
    points = [(0.0, level)]
    for time in edges:
        points += [(time - EDGE / 2, level), (time + EDGE / 2, VDD - level)]
        level = VDD - level
    if stop > points[-1][0]:
        points.append((stop, level))
    text = " ".join(f"{t:.4f}n {v}" for t, v in points)
    return f"v{name} {name} 0 pwl({text})"


def phases(hold, track, stop=460.0):
    """Sources for the clock and the six phases.

    hold and track map a phase to its delay (ns) after each clock rise
    and fall. Each entry is one number for every period or a list.
    """
    rises = [50.0 + 100.0 * k for k in range(5)]
    falls = [100.0 + 100.0 * k for k in range(4)]

    def at(table, name, index):
        value = table[name]
        return value[index] if isinstance(value, list) else value

    def toggles(name):
        times = []
        for k, rise in enumerate(rises):
            times.append(rise + at(hold, name, k))
            if k < len(falls):
                times.append(falls[k] + at(track, name, k))
        return sorted(times)

    lines = [f"vsup vdd 0 {VDD}", wave("clk", 0.0, sorted(rises + falls), stop),
             ".subckt dut top"]
    starts = {"p1": VDD, "p1b": 0.0, "p1e": VDD, "p1eb": 0.0, "p2": 0.0, "p2b": VDD}
    for name, first in starts.items():
        lines.append(wave(name, first, toggles(name), stop))
    lines += ["rtop top 0 1k", ".ends dut", "xdut top dut"]
    return "\n".join(lines)


def run(tmp_path, sources, stop=460.0):
    return spice_figures.figures(tmp_path, "phase test", sources, f"tran 0.01n {stop}n",
                                 control())


# delays after each clock rise and fall, ns
HOLD = {"p1eb": 0.2, "p1e": 0.25, "p1b": 0.7, "p1": 0.8, "p2": 1.3, "p2b": 1.4}
TRACK = {"p2": 0.2, "p2b": 0.3, "p1eb": 0.65, "p1e": 0.7, "p1": 0.75, "p1b": 0.6}


#-- known answers ---------------------------------------------------
def test_delay_and_gaps_known_answer(tmp_path):
    # early 0.7 - 0.2, hold 1.3 - 0.8, track 0.6 - 0.3
    figures = run(tmp_path, phases(HOLD, TRACK))
    assert figures["delay_ns"] == pytest.approx(1.4, abs=0.005)
    assert figures["gap_ns"] == pytest.approx(0.3, abs=0.005)


def test_least_gap_in_either_place(tmp_path):
    hold = dict(HOLD, p2=1.0, p2b=1.1)
    figures = run(tmp_path, phases(hold, TRACK))
    assert figures["gap_ns"] == pytest.approx(0.2, abs=0.005)
    track = dict(TRACK, p2b=0.5)
    figures = run(tmp_path, phases(HOLD, track))
    assert figures["gap_ns"] == pytest.approx(0.1, abs=0.005)


def test_later_hold_phase_sets_the_delay_in_both_orders(tmp_path):
    hold = dict(HOLD, p2=1.6, p2b=1.35)
    figures = run(tmp_path, phases(hold, TRACK))
    assert figures["delay_ns"] == pytest.approx(1.6, abs=0.005)
    # the earlier of the two now starts the hold gap: 1.35 - 0.8
    assert figures["gap_ns"] == pytest.approx(0.3, abs=0.005)


def test_slowest_period_sets_the_delay(tmp_path):
    hold = dict(HOLD, p2b=[1.4, 1.4, 1.4, 2.1, 1.4])
    figures = run(tmp_path, phases(hold, TRACK))
    assert figures["delay_ns"] == pytest.approx(2.1, abs=0.005)


#-- phases that do not switch ---------------------------------------
def test_late_phase_fails(tmp_path):
    # p2 falls 30 ns late in the third track, so later edges are stale
    hold = dict(HOLD, p2=[1.3, 1.3, 1.3, 30.0, 30.0])
    track = dict(TRACK, p2=[0.2, 0.2, 0.2, 30.0])
    figures = run(tmp_path, phases(hold, track))
    assert figures["delay_ns"] == 50
    assert figures["gap_ns"] == -1


def test_missing_phase_fails(tmp_path):
    sources = phases(HOLD, TRACK).replace("vp1b p1b", "vp1b other")
    figures = run(tmp_path, sources)
    assert figures.get("delay_ns", 50) == 50
    assert figures.get("gap_ns", -1) == -1
