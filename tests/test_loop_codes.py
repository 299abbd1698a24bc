from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lowland import presets
from lowland.deck import EDGE, free_nodes, voltage_lines
from lowland.ngspice import snapshot_voltages

PS = 1e-12
# 169 ps taps and 5.5 ps fine steps, so 63 steps span 2.05 taps
LINE = {"line_c00_f00_s": 1500 * PS, "line_c15_f00_s": (1500 + 15 * 169) * PS, "line_c00_f63_s": (1500 + 63 * 5.5) * PS}


def pick(target_after):
    return presets.Loop.pick_codes(SimpleNamespace(), target_after, 1e-9, LINE)


# 3037 ps is met by (8, 34) at +2 ps and (9, 3) at +0.5 ps, 2963 ps by (8, 20) at -1 ps and (7, 51) at
# +0.5 ps; within half a step the fine code nearest mid range wins
@pytest.mark.parametrize("target_after, codes", [(37 * PS, (8, 34)), (-37 * PS, (8, 20))])
def test_codes_land_on_the_target_a_whole_ring_period_away(target_after, codes):
    coarse, fine, steps, target, achieved = pick(target_after)
    assert (coarse, fine) == codes
    assert steps == 31
    assert (target - target_after) / 1e-9 == pytest.approx(3)
    assert abs(achieved - target) <= 2.75 * PS


def square(time, edges, width, vdd=1.8, edge=50e-12):
    """A signal that rises at each of edges and falls width later, with linear edges."""
    level = np.zeros_like(time)
    for start in edges:
        level += np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - width) / edge + 0.5, 0, 1)
    return vdd * level


def preroll_table(fb_edges, ref_edges, ring_period=1e-9, lag=60e-12, up_until=0.0, dn_from=None, stop=48e-9,
                  pulses=(), slowed_from=None):
    time = np.arange(0, stop, 5e-12)
    # a ring slowed by the detector's sample drifts late by 15 ps over the next 3 ns
    drift = 0 if slowed_from is None else 15e-12 * np.clip((time - slowed_from) / 3e-9, 0, 1)
    phase = 2 * np.pi * (time - drift) / ring_period
    return {
        "v(xpll.xpulse.raw)": sum((square(time, [centre - 120e-12], 240e-12) for centre in pulses),
                                  np.zeros_like(time)),
        "time": time,
        "v(ref)": square(time, ref_edges, 8e-9),
        "v(fb)": square(time, fb_edges, 3e-9),
        # a falls through b a quarter period after each whole period; fb comes lag after that
        "v(xpll.a)": 0.9 + 0.8 * np.cos(phase), "v(xpll.b)": 0.9 - 0.8 * np.cos(phase),
        "v(out)": np.zeros_like(time),
        "v(vctrl)": np.full_like(time, 0.9),
        "v(xpll.up)": np.where(time < up_until, 1.8, 0.0),
        "v(xpll.dn)": np.zeros_like(time) if dn_from is None else np.where(time > dn_from, 1.8, 0.0),
    }


def test_preroll_figures_of_a_known_preroll():
    # fb edges 16.016 ns apart (a ring 1 MHz slow), the reference 150 ps behind its source edge
    fb = [5.25e-9 + 16.016e-9 * k + 60e-12 for k in range(3)]
    table = preroll_table(fb, [4e-9 + 50e-12 + 150e-12])
    figures = presets.preroll_figures("known", table, 1.8, [4e-9])
    assert figures["freq"] == pytest.approx(16 / 16.016e-9, rel=1e-5)
    assert figures["fb"] == pytest.approx(fb[2], abs=1e-12) and figures["fb_before"] == pytest.approx(fb[1], abs=1e-12)
    assert figures["ref_delay"] == pytest.approx(150e-12, abs=1e-12)
    # a falls through b at a quarter past each ns: fb is 76 and 92 ps after it at the two settled edges
    assert figures["offset"] == pytest.approx(84e-12, abs=0.5e-12)
    assert not figures["up_held"] and not figures["dn_held"]
    # a fast ring reads above 1 GHz, and held states show
    fb = [5.25e-9 + 15.984e-9 * k for k in range(3)]
    figures = presets.preroll_figures("fast", preroll_table(fb, [4.2e-9], dn_from=25e-9), 1.8, [4e-9])
    assert figures["freq"] == pytest.approx(16 / 15.984e-9, rel=1e-5)
    assert figures["dn_held"] and not figures["up_held"]


@pytest.mark.parametrize("fb, ref", [
    ([5e-9, 21e-9], [4.2e-9]),                   # no fb edge after PREROLL_FB
    ([5e-9, 21e-9, 37e-9], []),                  # the reference edge is missing
    ([5e-9, 21e-9, 37e-9], [4.2e-9, 30e-9]),     # one reference edge too many
    ([32e-9], [4.2e-9]),                         # no fb edge before the one the runs are set against
])
def test_preroll_figures_refuse_a_garbled_preroll(fb, ref):
    with pytest.raises(RuntimeError):
        presets.preroll_figures("garbled", preroll_table(fb, ref), 1.8, [4e-9])


def test_aligned_preroll_counts_from_the_fb_edge_on_its_reference():
    # the edge sits on the fb edge at 29.9 ns, before PREROLL_FB and after it alike
    for first in (13.9e-9, 14.2e-9):
        fb = [first + 16.02e-9 * k for k in range(3)]
        table = preroll_table(fb, [fb[1] + 30e-12], pulses=[fb[1] + 3e-9])
        figures = presets.preroll_figures("aligned", table, 1.8, [fb[1] - 200e-12], aligned=True)
        assert figures["fb_before"] == pytest.approx(fb[1], abs=1e-12)
        assert figures["fb"] == pytest.approx(fb[2], abs=1e-12)
        assert figures["freq"] == pytest.approx(16 / 16.02e-9, rel=1e-5)
        assert figures["ref_delay"] == pytest.approx(230e-12 - EDGE / 2, abs=1e-12)
    with pytest.raises(RuntimeError):
        presets.preroll_figures("far", preroll_table(fb, [fb[1] + 3e-9], pulses=[fb[1] + 6e-9]), 1.8, [fb[1]],
                             aligned=True)


def test_pulse_timing_takes_the_quiet_crossing_and_the_lock_offset():
    # a falls through b at a quarter past each ns; the pulse centre is 20 ps after the one at 33.25 ns
    fb = [13.9e-9 + 16.02e-9 * k for k in range(3)]
    ref = fb[1] + 30e-12
    table = preroll_table(fb, [ref], pulses=[33.27e-9], slowed_from=ref + 1.5e-9)
    figures = presets.preroll_figures("timed", table, 1.8, [ref - 200e-12], aligned=True)
    assert figures["pulse_delay"] == pytest.approx(33.27e-9 - ref, abs=0.5e-12)
    # the slowed ring crosses 15 ps late there, which the quiet crossing leaves out
    assert figures["timing"] == pytest.approx(20e-12, abs=0.5e-12)
    # in lock fb sits on the reference, 30 ps earlier than here, and so does the ring
    assert figures["timing_in_lock"] == pytest.approx(-10e-12, abs=0.5e-12)
    # a pulse before its crossing reads negative
    table = preroll_table(fb, [ref], pulses=[33.21e-9])
    assert presets.preroll_figures("early", table, 1.8, [ref - 200e-12], aligned=True)["timing"] == \
        pytest.approx(-40e-12, abs=0.5e-12)


@pytest.mark.parametrize("pulses", [[], [33.27e-9, 35.27e-9]])
def test_pulse_timing_refuses_a_missing_or_doubled_pulse(pulses):
    fb = [13.9e-9 + 16.02e-9 * k for k in range(3)]
    with pytest.raises(RuntimeError):
        presets.preroll_figures("pulses", preroll_table(fb, [fb[1] + 30e-12], pulses=pulses), 1.8, [fb[1]],
                             aligned=True)


def test_preroll_edge_lands_on_the_fb_edge_before_the_runs():
    deck = SimpleNamespace(preroll_edges=[presets.PREROLL_EDGE])
    presets.LoopDeck.align(deck, {"fb_before": 21.3e-9, "ref_delay": 150e-12})
    assert deck.preroll_edges == [pytest.approx(21.3e-9 - 150e-12 - EDGE / 2)]


class FakeDeck:
    """A loop whose ring runs at 1 GHz + slope (vctrl - 0.9 V) and whose pfd holds DN until aligned."""
    slope = 600e6
    held_until_aligned = False
    timing = 0.0
    runs = []

    def __init__(self, loop_, band, vctrl, coarse, fine, filter_text):
        self.vctrl, self.coarse, self.fine, self.preroll_edges = vctrl, coarse, fine, [presets.PREROLL_EDGE]
        self.resume_time, self.resume_state = None, None

    def preroll(self, name, library=None):
        FakeDeck.runs.append((name, self.vctrl, list(self.preroll_edges), library))
        if self.preroll_edges != [presets.PREROLL_EDGE]:
            self.resume_time, self.resume_state = self.preroll_edges[0] + 13e-9, {"xpll.a": self.vctrl}
        held = FakeDeck.held_until_aligned and self.preroll_edges == [presets.PREROLL_EDGE]
        return {"freq": 1e9 + FakeDeck.slope * (self.vctrl - 0.9), "offset": 0.2e-9, "fb": 30e-9,
                "fb_before": 14e-9, "ref_delay": 150e-12, "up_held": False, "dn_held": held,
                "timing_in_lock": FakeDeck.timing}

    align = presets.LoopDeck.align


def settle(monkeypatch, slope, held=False, start=0.91, kvco=370e6, timing=0.0, aim=0.0, offset=0.0, memory=0.0):
    monkeypatch.setattr(presets, "LoopDeck", FakeDeck)
    builds = []
    monkeypatch.setattr(presets, "build_logic", lambda *args: builds.append(args[2:4]) or f"logic{len(builds)}.so")
    FakeDeck.slope, FakeDeck.held_until_aligned, FakeDeck.runs, FakeDeck.timing = slope, held, [], timing
    settle.builds = builds
    # a line of 6.5 ps fine steps from 2 ns at fine code 16
    fake_loop = SimpleNamespace(pick_codes=lambda *args: (16, 16, 13, 2e-9, 2e-9), line_memory=lambda: memory,
                                codes_for=lambda target, line: (16, 16 + round((target - 2e-9) / 6.5e-12), 13,
                                                                2e-9 + 6.5e-12 * round((target - 2e-9) / 6.5e-12)))
    return presets.settle_presets(fake_loop, 6, start, kvco, "", aim, dict(LINE, pfd_offset_s=offset), "work")


def test_presets_reach_the_ring_target_by_the_secant(monkeypatch):
    # the fitted Kvco (370 MHz/V) is well off the ring's 600 MHz/V, as seen at ss
    deck, pre, codes, library, errors = settle(monkeypatch, 600e6)
    assert abs(errors[-1]) <= presets.FREQ_TOLERANCE
    assert errors[0] == pytest.approx(6e6)
    # the second and third go by the fitted Kvco, the fourth by the secant of the two before
    assert len(errors) == 4
    assert deck.vctrl == pytest.approx(0.9, abs=1e-5)
    # the first preroll runs without the logic, the later ones with it and on the aligned edge
    assert [run[3] for run in FakeDeck.runs] == [None, "logic1.so", "logic1.so", "logic1.so"]
    assert all(run[2] == [pytest.approx(14e-9 - 150e-12 - EDGE / 2)] for run in FakeDeck.runs[1:])
    # from below as well as from above
    deck, pre, codes, library, errors = settle(monkeypatch, 600e6, start=0.88)
    assert errors[0] == pytest.approx(-12e6) and abs(errors[-1]) <= presets.FREQ_TOLERANCE


def test_presets_end_with_the_pfd_reset(monkeypatch):
    deck, pre, codes, library, errors = settle(monkeypatch, 370e6, held=True)
    assert not pre["dn_held"] and len(errors) == 2


def test_presets_fail_on_a_ring_that_does_not_tune(monkeypatch):
    monkeypatch.setattr(FakeDeck, "preroll", lambda self, name, library=None: {
        "freq": 1.005e9, "offset": 0.2e-9, "fb": 30e-9, "fb_before": 14e-9, "ref_delay": 150e-12,
        "up_held": False, "dn_held": False})
    with pytest.raises(RuntimeError):
        settle(monkeypatch, 0.0)


def test_presets_move_the_codes_onto_the_null(monkeypatch):
    # the last preroll shows the pulse 27 ps late of a null at 11.5 ps: four fine steps earlier
    deck, pre, codes, library, errors = settle(monkeypatch, 370e6, timing=38.5e-12, aim=11.5e-12)
    assert pre["aim_shift"] == pytest.approx(-27e-12)
    assert codes[:2] == (16, 12) and (deck.coarse, deck.fine) == (16, 12)
    assert codes[3] == pytest.approx(2e-9 - 27e-12) and codes[4] == pytest.approx(2e-9 - 26e-12)
    assert settle.builds == [(16, 16), (16, 12)] and library == "logic2.so"
    # the new deck keeps the last preroll's edge, so the runs stay on its fb edge
    assert deck.preroll_edges == FakeDeck.runs[-1][2] and deck.vctrl == pytest.approx(0.9, abs=1e-5)
    # and the last preroll's state, from which the runs resume
    assert deck.resume_time == pytest.approx(FakeDeck.runs[-1][2][0] + 13e-9)
    assert deck.resume_state == {"xpll.a": deck.vctrl}
    # early, the other way
    deck, pre, codes, library, errors = settle(monkeypatch, 370e6, timing=-15e-12, aim=11.5e-12)
    assert codes[:2] == (16, 20)


def test_presets_take_the_pfd_offset_into_the_aim(monkeypatch):
    # fb settles 10 ps ahead of the reference in lock, so the ring and its crossing are 10 ps
    # earlier and a pulse read 28 ps late with fb on the reference is 38 ps late
    deck, pre, codes, library, errors = settle(monkeypatch, 370e6, timing=28e-12, aim=11.5e-12, offset=-10e-12)
    assert pre["timing_in_lock"] == pytest.approx(38e-12)
    assert pre["aim_shift"] == pytest.approx(-26.5e-12) and codes[:2] == (16, 12)
    deck, pre, codes, library, errors = settle(monkeypatch, 370e6, timing=28e-12, aim=11.5e-12, offset=10e-12)
    assert codes[:2] == (16, 15)


def test_presets_time_the_pulse_as_a_running_line_does(monkeypatch):
    # the preroll's pulse, on the line's first edge, reads 27 ps late, but every later edge comes
    # 26 ps sooner, so the codes stay
    deck, pre, codes, library, errors = settle(monkeypatch, 370e6, timing=38.5e-12, aim=11.5e-12, memory=-26e-12)
    assert pre["line_memory"] == pytest.approx(-26e-12)
    assert pre["timing_in_lock"] == pytest.approx(12.5e-12) and codes[:2] == (16, 16)
    deck, pre, codes, library, errors = settle(monkeypatch, 370e6, timing=-15e-12, aim=11.5e-12, memory=26e-12)
    assert pre["aim_shift"] == pytest.approx(0.5e-12) and codes[:2] == (16, 16)
    deck, pre, codes, library, errors = settle(monkeypatch, 370e6, timing=12e-12, aim=11.5e-12, memory=-26e-12)
    assert codes[:2] == (16, 20)


def memory_table(first, second, pulses=2, vdd=1.8):
    time = np.arange(0, 20e-9, 1e-12)
    ref, raw = np.zeros_like(time), np.zeros_like(time)
    for at, delay in ((0.6e-9, first), (16.6e-9, second))[:2]:
        ref[(time >= at) & (time < at + 8e-9)] = vdd
    for at, delay in ((0.6e-9, first), (16.6e-9, second))[:pulses]:
        raw[np.abs(time - at - delay) < 120e-12] = vdd
    return {"time": time, "v(ref)": ref, "v(xpulse.raw)": raw}


def test_line_memory_is_the_second_edge_less_the_first():
    assert presets.line_memory_from_table(memory_table(1.2e-9, 1.17e-9), 1.8) == pytest.approx(-30e-12, abs=2e-12)
    assert presets.line_memory_from_table(memory_table(1.17e-9, 1.2e-9), 1.8) == pytest.approx(30e-12, abs=2e-12)


@pytest.mark.parametrize("table", [memory_table(1.2e-9, 1.17e-9, pulses=1), memory_table(1.2e-9, -0.2e-9),
                                   {"time": np.arange(4.0), "v(ref)": np.zeros(4), "v(xpulse.raw)": np.zeros(4)}])
def test_line_memory_refuses_a_missing_or_misplaced_pulse(table):
    with pytest.raises(RuntimeError):
        presets.line_memory_from_table(table, 1.8)


def test_presets_keep_codes_already_on_the_null(monkeypatch):
    deck, pre, codes, library, errors = settle(monkeypatch, 370e6, timing=12e-12, aim=11.5e-12)
    assert codes[:2] == (16, 16) and settle.builds == [(16, 16)] and library == "logic1.so"


def test_an_aligned_preroll_stops_after_one_fb_cycle(monkeypatch):
    stops, snapshots, probed = [], [], []
    time = np.linspace(0, presets.PREROLL_STOP, 2000)
    data = {"time": time, "v(xpll.a)": 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)}
    bench = SimpleNamespace(run=lambda name, body, probes, stop, ics="", snapshot=None:
                            stops.append(stop) or snapshots.append(snapshot) or probed.extend(probes) or data,
                            workdir=Path("work"))
    deck = SimpleNamespace(loop=SimpleNamespace(bench=bench, nodeset={}), vdd=1.8, ics="", band=6,
                           preroll_edges=[presets.PREROLL_EDGE], body=lambda *args: "vdda vdda 0 1.8",
                           resume_time=None, resume_state=None)
    monkeypatch.setattr(presets, "preroll_figures", lambda name, data, vdd, edges, aligned: aligned)
    monkeypatch.setattr(presets, "snapshot_voltages", lambda path: (
        snapshots[-1] + 5e-12, {"vdda": 1.8, "xpll.a": 0.2, "l_en": 0.0, "m_en": 1.8, "xpll.x1#dbody": 0.1}))
    assert presets.LoopDeck.preroll(deck, "free") is False
    # the free one keeps its starting state as the later sessions' guesses, sources and logic nets left out
    assert deck.loop.nodeset == {"xpll.a": 0.2} and deck.resume_state is None
    deck.preroll_edges = [21.3e-9]
    assert presets.LoopDeck.preroll(deck, "aligned") is True
    # the aligned one keeps its state 3 ns ahead of its next reference edge for the runs
    assert snapshots == [1e-12, pytest.approx(21.3e-9 + 16e-9 - presets.RESUME_LEAD)]
    assert deck.resume_time == pytest.approx(snapshots[-1] + 5e-12) and deck.resume_state["xpll.a"] == 0.2
    assert stops == [presets.PREROLL_STOP, pytest.approx(21.3e-9 + 16e-9 + presets.PREROLL_TAIL)]
    assert not any("xring.sw" in probe for probe in probed)


def test_the_loop_deck_starts_no_band_switch_node():
    loop = SimpleNamespace(vdd=1.8, nodeset={"xpll.xring.sw30": 0.4, "xpll.b": 1.7})
    deck = presets.LoopDeck(loop, 6, 0.9, 8, 32, "r1 x n1 1k\nc1 n1 0 1p\n")
    starts = [line for line in deck.ics.splitlines() if line.startswith(".ic")]
    assert starts and not any("xring.sw" in line for line in starts)
    assert "v(xpll.b)=1.8" in deck.ics and "v(xpll.xfilter.n1)=0.9000" in deck.ics


SNAPSHOT = """* Intermediate Transient Solution
* Circuit: lowland-clock loop bench: preroll2
* Recorded at simulation time: 3.702e-08
.ic v(vdda) = 1.8
.ic v(xpll.a) = 0.112833
.ic v(xpll.b) = 1.68712
"""


def test_snapshot_voltages_read_time_and_nodes(tmp_path):
    path = tmp_path / "preroll2.ic"
    path.write_text(SNAPSHOT)
    time, values = snapshot_voltages(path)
    assert time == pytest.approx(37.02e-9)
    assert values == {"vdda": 1.8, "xpll.a": 0.112833, "xpll.b": 1.68712}


@pytest.mark.parametrize("text", [SNAPSHOT.replace("= 0.112833", "= 0.11x"),
                                  SNAPSHOT.replace("* Recorded at simulation time: 3.702e-08\n", ""),
                                  "* Recorded at simulation time: 1e-12\n", ""])
def test_snapshot_voltages_garbled_or_empty_fail(tmp_path, text):
    path = tmp_path / "bad.ic"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        snapshot_voltages(path)


def test_snapshot_voltages_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        snapshot_voltages(tmp_path / "none.ic")


def test_free_nodes_leave_out_driven_and_logic_nets():
    values = {"vdda": 1.8, "ref": 0.0, "xpll.a": 0.2, "l_en": 1.8, "m_fine3": 0.0, "d_ref": 0.0,
              "fine3": 1.8, "xpll.xline.n4": 0.9, "xpll.x1#dbody": 0.1, "coarse_code": 16.0}
    body = "vdda vdda 0 1.8\nbcoarse coarse_code 0 v=1*(v(coarse0)>0.9)\nxpll ref out pll\n"
    assert free_nodes(values, body) == {"ref": 0.0, "xpll.a": 0.2, "fine3": 1.8, "xpll.xline.n4": 0.9}
    assert free_nodes(values, body, drop=(r"xpll\.xline\..*", r"(coarse|fine)\d+")) == {
        "ref": 0.0, "xpll.a": 0.2}


def test_voltage_lines_carry_every_node_once():
    values = {f"n{index}": index / 10 for index in range(11)}
    text = voltage_lines(".nodeset", values)
    lines = text.splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    assert sorted(text.split()[1:9] + lines[1].split()[1:]) == sorted(f"v(n{i})={i / 10:.6g}" for i in range(11))
