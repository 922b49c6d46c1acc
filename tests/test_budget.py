import re
from pathlib import Path

import pytest

from kolpak import batch, corners, spec
from kolpak.sizing import budget

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
SLOW = corners.Corner("ss", 3.0, 85.0, name="slow")


def in_both_orders(figures):
    items = list(figures.items())
    return dict(items), dict(reversed(items))


# figures for the corner's probe

@pytest.mark.parametrize("figures", in_both_orders({("tt", 3.0, 85.0): {"vgs_ref": 1.1},
                                                     ("ss", 3.6, -20.0): {"vgs_ref": 1.2}}))
def test_own_process_wins_over_a_nearer_supply_and_temperature(figures):
    assert budget.nearest_figures(figures, SLOW)["vgs_ref"] == 1.2


@pytest.mark.parametrize("figures", in_both_orders({("ss", 3.3, 85.0): {"vgs_ref": 1.1},
                                                     ("ss", 3.0, -20.0): {"vgs_ref": 1.2}}))
def test_nearer_supply_wins_over_a_nearer_temperature(figures):
    assert budget.nearest_figures(figures, SLOW)["vgs_ref"] == 1.2


@pytest.mark.parametrize("figures", in_both_orders({("ss", 3.0, -20.0): {"vgs_ref": 1.1},
                                                     ("ss", 3.0, 27.0): {"vgs_ref": 1.2}}))
def test_nearer_temperature_wins_at_the_same_supply(figures):
    assert budget.nearest_figures(figures, SLOW)["vgs_ref"] == 1.2


def test_no_figures_is_refused():
    with pytest.raises(ValueError, match="no sink figures"):
        budget.nearest_figures({}, SLOW)


# the probe runs

SINK_FIGURES = {
    ("tt", 3.3, 27.0): {"vgs_ref": 1.11}, ("tt", 3.0, 85.0): {"vgs_ref": 1.12},
    ("ss", 3.6, -20.0): {"vgs_ref": 1.21}, ("ss", 3.0, 27.0): {"vgs_ref": 1.22},
    ("ff", 3.6, 27.0): {"vgs_ref": 1.31}, ("ff", 3.3, -20.0): {"vgs_ref": 1.32},
}


def coupling(monkeypatch, values):
    decks = {}

    def run_many(runs, folder, jobs=None, reuse=False):
        decks.update({run.name: run.deck for run in runs})
        return [batch.Result(run.name, Path(folder), "", {"c_fixed_pf": value}) for run, value in zip(runs, values)]

    monkeypatch.setattr(budget.batch, "run_many", run_many)
    found = budget.fixed_coupling(CHANNEL, "* power\n", SINK_FIGURES, corners.signoff_like_corners(CHANNEL), "unused")
    return found, {name: float(re.search(r"^viref iref_i gndi (\S+)$", deck, re.M)[1]) for name, deck in decks.items()}


def test_each_corner_probes_at_its_own_process_figures(monkeypatch):
    _, nodes = coupling(monkeypatch, (0.1, 0.2, 0.3))
    assert nodes == {"csub_tt": 1.11, "csub_slow": 1.22, "csub_fast": 1.31}


@pytest.mark.parametrize("values, worst", [((0.1, 0.3, 0.2), ("slow", 0.3)), ((0.3, 0.1, 0.2), ("tt", 0.3)),
                                           ((0.2, 0.1, 0.3), ("fast", 0.3))])
def test_largest_coupling_is_taken(monkeypatch, values, worst):
    (corner, value), _ = coupling(monkeypatch, values)
    assert (corner.name, value) == (worst[0], pytest.approx(worst[1] * 1e-12))
