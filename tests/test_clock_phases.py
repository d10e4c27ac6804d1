import os
import sys

import pytest

BLOCKS = os.path.join(os.path.dirname(__file__), "..", "bench", "blocks")
sys.path.insert(0, BLOCKS)
import apg_clock_phase as phases  # noqa: E402

DECK = os.path.join(BLOCKS, "apg_clock_phase.sp")
EDGE_PARAMETERS = 27


def parsed(text):
    vectors = {}
    for line in text.splitlines():
        if line.startswith("compose "):
            words = line.split()
            vectors[words[1]] = [float(word.strip("()")) for word in words[3:]]
    return vectors


def test_same_seed_same_block_other_seed_other_block():
    assert phases.block() == phases.block()
    assert phases.block(1) != phases.block()


def test_at_least_forty_phases():
    vectors = parsed(phases.block())
    count = len(vectors["burst_anchor"]) + len(vectors["idle_offset"])
    assert count >= 40


def test_burst_covers_every_segment_in_time_order():
    anchors = [int(code) for code in parsed(phases.block())["burst_anchor"]]
    for code in (phases.COMPARE1, phases.COMPARE2, phases.COMPARE3, phases.HIGH, phases.LOW,
                 phases.PACING, phases.HS_START, phases.LS_START, phases.PULSE_END,
                 phases.PACE_START, phases.PACE_END):
        assert code in anchors
    order = [phases.COMPARE1, phases.HS_START, phases.HIGH, phases.LS_START, phases.LOW,
             phases.PULSE_END, phases.COMPARE2, phases.PACE_START, phases.PACING,
             phases.PACE_END, phases.COMPARE3]
    assert [order.index(code) for code in anchors] == sorted(order.index(code) for code in anchors)
    assert len(anchors) == EDGE_PARAMETERS


def test_fractions_rise_within_a_segment_and_stay_off_its_ends():
    vectors = parsed(phases.block())
    fractions = {}
    for code, value in zip(vectors["burst_anchor"], vectors["burst_value"]):
        if code in (phases.HIGH, phases.LOW, phases.PACING):
            fractions.setdefault(code, []).append(value)
    for values in fractions.values():
        assert values == sorted(values)
        assert 0.1 <= values[0] and values[-1] <= 0.9


def test_idle_offsets_both_sides_within_50_ps_and_after():
    offsets = parsed(phases.block())["idle_offset"]
    near = offsets[:phases.IDLE_PHASES]
    after = offsets[phases.IDLE_PHASES:]
    assert all(abs(value) <= 50e-12 for value in near)
    assert any(value < 0 for value in near) and any(value > 0 for value in near)
    assert len(after) == phases.AFTER_PHASES
    assert all(50e-12 <= value <= 20e-9 for value in after)


def test_negative_values_are_bracketed_for_compose():
    assert phases.number(-2.5e-11) == "(-2.5e-11)"
    assert phases.number(2.5e-11) == "2.5e-11"


def test_deck_carries_the_generated_block():
    assert phases.main(["--check", DECK]) == 0


def test_deck_with_an_edited_phase_fails(tmp_path):
    text = open(DECK, encoding="utf-8").read()
    changed = text.replace("compose burst_anchor values 1 1", "compose burst_anchor values 1 2", 1)
    assert changed != text
    edited = tmp_path / "edited.sp"
    edited.write_text(changed)
    assert phases.main(["--check", str(edited)]) == 1


def test_deck_without_a_block_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("title\n.end\n")
    assert phases.main(["--check", str(empty)]) == 1


def test_deck_with_a_block_cut_short_fails(tmp_path):
    text = open(DECK, encoding="utf-8").read()
    cut = tmp_path / "cut.sp"
    cut.write_text(text.replace(phases.END + "\n", ""))
    assert phases.main(["--check", str(cut)]) == 1


def test_missing_deck_fails():
    with pytest.raises(FileNotFoundError):
        phases.main(["--check", "no/such/deck.sp"])
