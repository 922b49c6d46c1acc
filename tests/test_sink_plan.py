import types

import pytest

from kolpak.layout import rules, sink
from kolpak.layout.canvas import GRID, LayoutError
from kolpak.layout.mos import Finger, Island

SPINE = 5000
SAMPLE_WIDTH = 1000
NEAR = SPINE - rules.SPINE_PITCH - sink.SAMPLE_CLEARANCE   # sample's edge on the spine's side
FAR = NEAR - SAMPLE_WIDTH
REFUSED = "no room for the sample switch"


def place(gate_x, half=20000, logic_width=2000, islands=()):
    plan = sink.Plan(half, 0, [], gate_x, gate_x, [gate_x - rules.SPINE_PITCH, gate_x + rules.SPINE_PITCH])
    sample = types.SimpleNamespace(width=SAMPLE_WIDTH, islands=list(islands))
    sink._place_sample(plan, types.SimpleNamespace(width=logic_width), sample)
    return plan, sample


def test_sample_left_of_centre_starts_past_the_right_shield():
    plan, _ = place(-SPINE)
    assert plan.sample_x == -NEAR


def test_sample_right_of_centre_ends_before_the_left_shield():
    plan, _ = place(SPINE)
    assert plan.sample_x == FAR


@pytest.mark.parametrize("side", [-1, 1])
def test_tub_reaching_exactly_the_sample_is_accepted(side):
    place(side * SPINE, half=NEAR + rules.WELL_ENCLOSURE)


@pytest.mark.parametrize("side", [-1, 1])
def test_sample_one_grid_past_the_tub_enclosure_is_refused(side):
    with pytest.raises(LayoutError, match=REFUSED):
        place(side * SPINE, half=NEAR + rules.WELL_ENCLOSURE - GRID)


@pytest.mark.parametrize("side", [-1, 1])
def test_logic_exactly_at_the_island_gap_is_accepted(side):
    place(side * SPINE, logic_width=2 * (FAR - rules.ISLAND_GAP))


@pytest.mark.parametrize("side", [-1, 1])
def test_logic_one_grid_closer_than_the_island_gap_is_refused(side):
    with pytest.raises(LayoutError, match=REFUSED):
        place(side * SPINE, logic_width=2 * (FAR - rules.ISLAND_GAP + GRID))


def drawn(sample):
    return [[(finger.device, finger.left, finger.right) for finger in island.fingers] for island in sample.islands]


@pytest.mark.parametrize("side, expected", [
    (-1, [[("Xshd", "G", "G"), ("Xsh", "G", "IREF")], [("", "GNDI", "GNDI")]]),
    (1, [[("", "GNDI", "GNDI")], [("Xsh", "IREF", "G"), ("Xshd", "G", "G")]]),
])
def test_sample_keeps_g_towards_the_spine(side, expected):
    islands = [Island("n", 1000, 450, [Finger("Xshd", "SAMPLE_B", "G", "G"), Finger("Xsh", "SAMPLE", "G", "IREF")]),
               Island("n", 1000, 450, [Finger("", "GNDI", "GNDI", "GNDI", top_gate=False)])]
    _, sample = place(side * SPINE, islands=islands)
    assert drawn(sample) == expected
