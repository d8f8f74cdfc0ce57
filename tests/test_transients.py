"""Edge figures of the transient benches and the records that make transients writes."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice
import transients

EDGES = ".param t_up=10u t_down=50u t_end=90u\n.csparam t_up={t_up} t_down={t_down} t_end={t_end}\n"


def waveform(points):
    return "Vref vref 0 pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")\n"


def step_response(level, peak_mv, settle_us, edge=10e-6, shift=0.0):
    """VREF that jumps by peak_mv 10 ns after edge and returns in a line to level + shift at edge + settle_us."""
    return [(edge, level), (edge + 10e-9, level + peak_mv * 1e-3), (edge + settle_us * 1e-6, level + shift)]


def expected_settle(peak_mv, settle_us, shift=0.0):
    """Time from the edge at which the line of step_response enters the 1 mV band around its end."""
    distance_mv = abs(peak_mv - shift * 1e3)
    return 0.01 + (settle_us - 0.01) * (1 - 1 / distance_mv)


def run_edges(tmp_path, points):
    """Run benches/edge_figures.inc on a VREF made of points, and return (exit code, figures)."""
    assert shutil.which("ngspice"), "ngspice is required and is not on PATH"
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    deck = ("edge figures\n" + EDGES + waveform(points) + "Rload vref 0 1k\n"
            ".control\nsave v(vref)\ntran 50n 90u 0 10n\n.endc\n"
            f".include {ROOT / 'benches' / 'edge_figures.inc'}\n.end\n")
    (tmp_path / "edges.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items() if value}


# known answers of the edge measurement
def test_known_dip_and_overshoot(tmp_path):
    print("a 20 mV dip that returns in 2 us, then a 30 mV overshoot that returns in 4 us")
    points = [(0, 1.2)] + step_response(1.2, -20, 2.0, 10e-6, 0.5e-3)
    points += step_response(1.2005, 30, 4.0, 50e-6, -0.5e-3)
    code, figures = run_edges(tmp_path, points)
    assert code == 0
    assert figures["vref_before"] == pytest.approx(1.2, abs=1e-6)
    assert figures["up_peak_mv"] == pytest.approx(20.0, abs=0.05)
    assert figures["up_settle_us"] == pytest.approx(expected_settle(-20, 2.0, 0.5e-3), abs=0.02)
    assert figures["down_peak_mv"] == pytest.approx(30.0, abs=0.05)
    assert figures["down_settle_us"] == pytest.approx(expected_settle(30, 4.0, -0.5e-3), abs=0.02)


def test_sign_of_the_excursion_does_not_matter(tmp_path):
    print("a dip then an overshoot, against an overshoot then a dip")
    dip_first = [(0, 1.2)] + step_response(1.2, -20, 2.0, 10e-6) + step_response(1.2, 25, 3.0, 50e-6)
    overshoot_first = [(0, 1.2)] + step_response(1.2, 20, 2.0, 10e-6) + step_response(1.2, -25, 3.0, 50e-6)
    (tmp_path / "dip").mkdir()
    (tmp_path / "overshoot").mkdir()
    code_dip, dip = run_edges(tmp_path / "dip", dip_first)
    code_overshoot, overshoot = run_edges(tmp_path / "overshoot", overshoot_first)
    assert code_dip == 0 and code_overshoot == 0
    for name in ("up_peak_mv", "up_settle_us", "down_peak_mv", "down_settle_us"):
        assert dip[name] == pytest.approx(overshoot[name], abs=0.02), name
    assert dip["down_peak_mv"] == pytest.approx(25.0, abs=0.05)


def test_no_excursion_settles_at_once(tmp_path):
    print("a step of 0.5 mV, inside the band")
    code, figures = run_edges(tmp_path, [(0, 1.2), (10e-6, 1.2), (10.1e-6, 1.2005), (50e-6, 1.2005),
                                         (50.1e-6, 1.2)])
    assert code == 0
    assert figures["up_settle_us"] == 0
    assert figures["up_peak_mv"] == pytest.approx(0.5, abs=0.01)


# states that must stop the bench
def test_core_not_started_fails(tmp_path):
    print("VREF near 0 V, as from a core that never started")
    code, figures = run_edges(tmp_path, [(0, 0.05)] + step_response(0.05, -20, 2.0))
    assert code != 0
    assert "up_peak_mv" not in figures


def test_moving_before_the_step_fails(tmp_path):
    print("VREF still rising by 1 mV in the 5 us before the first edge")
    code, figures = run_edges(tmp_path, [(0, 1.19), (10e-6, 1.2)] + step_response(1.2, -20, 2.0)[1:])
    assert code != 0
    assert "up_peak_mv" not in figures


def test_unsettled_window_fails(tmp_path):
    print("VREF still 2 mV off 3 us before the return edge")
    points = [(0, 1.2), (10e-6, 1.2), (10.1e-6, 1.18), (47e-6, 1.198), (48e-6, 1.2)]
    code, figures = run_edges(tmp_path, points)
    assert code != 0
    assert "up_settle_us" not in figures


# summary lines of signoff sim
def summary_line(bench, corner, load, figures):
    return f"{bench} {corner} cload={load}: " + ", ".join(f"{name}={value}" for name, value in figures.items())


def full_output(change=None):
    lines = []
    for bench in transients.BENCHES:
        for corner in transients.CORNERS:
            for load in transients.LOADS:
                figures = {"core_ua": 2.06, "vref_before": 1.2256, "up_peak_mv": 33.058, "up_settle_us": 0.505,
                           "down_peak_mv": 38.917, "down_settle_us": 0.505}
                if bench == "line_transient":
                    figures.update(vdda_low=3.3, vdda_high=3.6)
                if change:
                    figures = change(bench, corner, load, figures)
                lines.append(summary_line(bench, corner, load, figures))
    lines.append("Not a sign-off. Schematic of bulref_level_shifter, bulref_mux, bulref_filter, bulref_buffer; "
                 "runs in build/transients/spec")
    return "\n".join(lines) + "\n"


def test_parse_known_summary():
    runs = transients.parse_runs(full_output())
    transients.check_runs(runs)
    assert len(runs) == 12
    assert runs[("load_transient", "slow_cold", "50p")]["up_peak_mv"] == 33.058
    assert runs[("line_transient", "tt", "5p")]["vdda_high"] == 3.6


def test_figure_order_does_not_matter():
    swapped = transients.parse_runs(full_output(lambda b, c, l, f: dict(reversed(list(f.items())))))
    assert swapped == transients.parse_runs(full_output())


def test_missing_run_fails():
    text = "\n".join(line for line in full_output().splitlines() if not line.startswith("line_transient fast_hot"))
    with pytest.raises(transients.RecordError, match="no run of line_transient at fast_hot"):
        transients.check_runs(transients.parse_runs(text))


def test_missing_figure_fails():
    def drop(bench, corner, load, figures):
        return {k: v for k, v in figures.items() if not (corner == "tt" and k == "down_settle_us")}
    with pytest.raises(transients.RecordError, match="down_settle_us"):
        transients.check_runs(transients.parse_runs(full_output(drop)))


@pytest.mark.parametrize("value", ["none", "nan", "1.2.3", ""])
def test_garbled_figure_fails(value):
    def garble(bench, corner, load, figures):
        return {**figures, "up_peak_mv": value} if corner == "fast_hot" else figures
    with pytest.raises(transients.RecordError):
        transients.parse_runs(full_output(garble))


def test_failed_run_line_fails():
    text = full_output() + "load_transient tt cload=5p: 1 of 1 runs failed: ngspice error; see run.log\n"
    with pytest.raises(transients.RecordError):
        transients.parse_runs(text)


# view and section
def test_view_names_the_extracted_core():
    assert transients.view_of(full_output()).startswith("the extracted core")
    everything = full_output().replace("Schematic of bulref_level_shifter", "Schematic of bulref_core, bulref_level_shifter")
    assert transients.view_of(everything) == "every block as a schematic"


def test_missing_view_fails():
    text = "\n".join(line for line in full_output().splitlines() if not line.startswith("Not a sign-off"))
    with pytest.raises(transients.RecordError):
        transients.view_of(text)


def test_section_replaced_in_place():
    runs = transients.parse_runs(full_output())
    text = transients.section(runs, "a view", "2000-01-01", "abc1234", 125)
    assert "| slow_cold | 50 pF | 33.1 | 0.51 | 38.9 | 0.51 |" in text
    assert "| fast_hot | 3.3 to 3.6 V | 5 pF |" in text
    assert "2 min 5 s" in text
    document = "# Records\n\n## First\n\nkept\n"
    once = transients.replace_section(document, text)
    assert once.startswith(document) and once.count(transients.HEADING) == 1
    middle = once + "\n## Last\n\nalso kept\n"
    twice = transients.replace_section(middle, text.replace("abc1234", "def5678"))
    assert twice.count(transients.HEADING) == 1
    assert "def5678" in twice and "abc1234" not in twice
    assert twice.index("## First") < twice.index(transients.HEADING) < twice.index("## Last")
    assert twice.endswith("also kept\n")
