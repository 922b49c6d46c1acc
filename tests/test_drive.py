import pytest

from kolpak import render


def points(text):
    words = text.removeprefix("pwl(").removesuffix(")").split()
    return [float(time) for time in words[::2]], words[1::2]


def test_no_events_hold_the_low_level_from_zero():
    assert render._pwl([], "{vdd}") == "pwl(0 0)"
    assert render._pwl([], "{vdd}", "{vdd*track}") == "pwl(0 {vdd*track})"


@pytest.mark.parametrize("level, start", [(True, "{vdd}"), (False, "{vdd*track}")])
def test_event_at_zero_sets_the_starting_level(level, start):
    assert render._pwl([(0, level)], "{vdd}", "{vdd*track}") == f"pwl(0 {start})"


def test_event_at_zero_is_the_level_before_the_next_step():
    assert render._pwl([(0, True), (2e-6, False)], "{vdd}") == "pwl(0 {vdd} 2e-06 {vdd} 2.001e-06 0)"


def test_later_events_start_low_and_step_within_an_edge():
    times, levels = points(render._pwl([(1e-6, True), (3e-6, False)], "{vdd}", "{vdd*track}"))
    assert levels == ["{vdd*track}", "{vdd*track}", "{vdd}", "{vdd}", "{vdd*track}"]
    assert times == pytest.approx([0, 1e-6, 1e-6 + render.EDGE, 3e-6, 3e-6 + render.EDGE])


def test_edges_take_one_nanosecond():
    assert render.EDGE == 1e-9
