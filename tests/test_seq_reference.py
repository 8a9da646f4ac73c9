import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import seq_cases  # noqa: E402
import seq_reference as reference  # noqa: E402
from seq_reference import OUTPUTS, PERIOD_PS, StimulusError, edge_time, simulate  # noqa: E402


# HELPERS

def before(edge, distance=2):
    return edge_time(edge) - distance


def after(edge, distance=2):
    return edge_time(edge) + distance


def trace(events, edges):
    """Outputs just after every edge and just before the next, by name."""
    samples = simulate(events, edges)
    return {
        name: ([values[column] for _, values in samples[0::2]],
               [values[column] for _, values in samples[1::2]])
        for column, name in enumerate(OUTPUTS)
    }


def first_high(levels):
    return levels.index(1)


# WAKE

def test_wake_counts_the_edges_of_the_wake_table():
    # EN is first sampled at edge 5, which is edge 1 of the wake.
    outputs = trace([(0, 0, 0), (after(0), 0, 1), (before(5), 1, 1)], 60)
    after_edge, _ = outputs["pg"]
    assert first_high(after_edge) == 5 + reference.PG_EDGE - 1
    assert first_high(outputs["set_bias"][0]) == 5 + 2
    assert first_high(outputs["set_ss"][0]) == 5 + 9
    assert first_high(outputs["set_ncg"][0]) == 5 + 33
    # The power-down resets fall at the edge where set_bias rises.
    assert outputs["reset_bias"][0][6] == 1
    assert not any(outputs["reset_bias"][0][7:])


def test_pg_edge_is_39_and_stays_high():
    outputs = trace([(0, 0, 0), (after(0), 0, 1), (before(3, 1000), 1, 1)], 140)
    after_edge, before_edge = outputs["pg"]
    assert after_edge.count(1) == 140 - (3 + 38)
    assert before_edge[3 + 37] == 0 and before_edge[3 + 38] == 1


def test_en_close_after_an_edge_waits_for_the_next():
    early = trace([(0, 0, 0), (after(0), 0, 1), (before(3), 1, 1)], 50)["pg"][0]
    late = trace([(0, 0, 0), (after(0), 0, 1), (after(2), 1, 1)], 50)["pg"][0]
    assert first_high(early) == first_high(late) == 3 + 38


# POWER-DOWN

def test_en_drop_lowers_pg_at_the_third_edge_and_resets_at_the_fourth():
    outputs = trace([(0, 0, 0), (after(0), 0, 1), (before(2), 1, 1), (before(50), 0, 1)], 60)
    assert outputs["pg"][0][49] == 1
    assert outputs["pg"][0][50:52] == [1, 1] and outputs["pg"][0][52] == 0
    for name in ("reset_bias", "reset_ss", "reset_ncg"):
        assert outputs[name][0][52] == 0 and outputs[name][0][53] == 1


def test_en_drop_in_mid_wake_releases_every_set():
    outputs = trace([(0, 0, 0), (after(0), 0, 1), (before(2), 1, 1), (before(20), 0, 1)], 30)
    assert outputs["set_ss"][0][21] == 1 and outputs["set_ss"][0][22] == 0
    assert outputs["set_ncg"][0].count(1) == 0
    assert outputs["reset_ss"][0][23] == 1


def test_en_pulse_between_edges_is_not_seen():
    outputs = trace([(0, 0, 0), (after(0), 0, 1), (after(4, 100), 1, 1), (before(5, 100), 0, 1)], 12)
    assert not any(outputs["set_bias"][0])
    assert all(outputs["reset_bias"][0][5:])


# RESET

def test_reset_in_mid_wake_clears_at_once_and_restarts_the_wake():
    events = [(0, 0, 0), (after(0), 0, 1), (before(1), 1, 1),
              (after(20, 50_000), 1, 0), (before(23), 1, 1)]
    outputs = trace(events, 80)
    for name in OUTPUTS:
        assert outputs[name][1][20] == 0
    assert first_high(outputs["pg"][0]) == 25 + 38
    for name in ("reset_bias", "reset_ss", "reset_ncg"):
        assert not any(outputs[name][0])


def test_reset_pulse_between_edges_still_clears():
    events = [(0, 0, 0), (after(0), 0, 1), (before(2), 1, 1),
              (after(45, 10), 1, 0), (after(45, 20), 1, 1)]
    outputs = trace(events, 90)
    assert outputs["pg"][0][45] == 1 and outputs["pg"][1][45] == 0
    assert first_high(outputs["pg"][0][46:]) == 40


def test_no_reset_output_before_the_synchroniser_and_two_edges():
    outputs = trace([(0, 0, 0), (before(3), 0, 1)], 10)
    assert outputs["reset_ncg"][0][:7] == [0] * 7
    assert outputs["reset_ncg"][0][7] == 1


# RESET SYNCHRONISER

def test_release_takes_effect_two_edges_later():
    # Released before edge 3, the synchroniser takes edges 3 and 4, en_meta samples EN at 5.
    outputs = trace([(0, 1, 0), (before(3), 1, 1)], 50)
    assert first_high(outputs["set_bias"][0]) == 5 + 2
    assert first_high(outputs["pg"][0]) == 5 + 38
    later = trace([(0, 1, 0), (after(3), 1, 1)], 50)
    assert first_high(later["set_bias"][0]) == 6 + 2


def test_reset_during_the_release_starts_it_again():
    events = [(0, 1, 0), (before(3), 1, 1), (after(3), 1, 0), (before(6), 1, 1)]
    outputs = trace(events, 20)
    assert first_high(outputs["set_bias"][0]) == 8 + 2
    assert not any(outputs["reset_bias"][0])


# REFUSED STIMULUS

@pytest.mark.parametrize("events, reason", [
    ([], "RST_N at time 0"),
    ([(0, 0, 1)], "RST_N at time 0"),
    ([(5, 0, 0)], "RST_N at time 0"),
    ([(0, 0, 0), (after(1), 1, 1), (after(1), 0, 1)], "not after"),
    ([(0, 0, 0), (edge_time(1), 1, 1)], "within 1 ps"),
    ([(0, 0, 0), (after(1, 1), 1, 1)], "within 1 ps"),
    ([(0, 0, 0), (before(1, 1), 1, 1)], "within 1 ps"),
    ([(0, 0, 0), (after(1), 2, 1)], "0 or 1"),
])
def test_bad_stimulus_is_refused(events, reason):
    with pytest.raises(StimulusError, match=reason):
        simulate(events, 5)


# GENERATED CASES

def test_generator_is_repeatable_and_matches_the_committed_cases(tmp_path):
    seq_cases.write_cases(tmp_path, seed=1)
    for name in ("stimulus.txt", "expected.txt"):
        assert (tmp_path / name).read_text() == (ROOT / "tests/cases/seq" / name).read_text()


def test_generated_stimulus_reaches_pg_and_resets_in_mid_wake():
    events, _, edges = seq_cases.generate(seed=1)
    samples = simulate(events, edges)
    pg_rises = sum(1 for previous, now in zip(samples, samples[1:]) if now[1][6] > previous[1][6])
    assert pg_rises >= 10
    near_edges = [time for time, _, _ in events[1:]
                  if min((time - reference.HALF_PERIOD_PS) % PERIOD_PS,
                         -(time - reference.HALF_PERIOD_PS) % PERIOD_PS) <= 10]
    assert len(near_edges) >= 50
    for _, values in samples:
        state = dict(zip(OUTPUTS, values))
        for latch in ("bias", "ss", "ncg"):
            assert not (state["set_" + latch] and state["reset_" + latch])
    falls = [index for index in range(1, len(events)) if events[index - 1][2] and not events[index][2]]
    assert len(falls) >= reference.PG_EDGE


def test_late_releases_raise_rst_n_just_before_an_edge_with_en_high_and_low():
    events, late, _ = seq_cases.generate(seed=1)
    assert late
    for index in late:
        time, en, rst_n = events[index]
        assert events[index - 1][2] == 0 and rst_n == 1
        assert (time + 2 - reference.HALF_PERIOD_PS) % PERIOD_PS == 0
    assert sum(events[index][1] for index in late) >= 3
    assert any(events[index][1] == 0 for index in late)


def test_late_release_refuses_rst_n_already_high():
    stimulus = seq_cases.Stimulus(random.Random(1))
    stimulus.set(rst_n=1)
    with pytest.raises(ValueError, match="RST_N low"):
        stimulus.late_release()
