import json
import re
from pathlib import Path

import pytest

from kolpak import batch, cli, corners, predict, render, spec, start

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"
EXTRACTED = ROOT / "build" / "extracted" / "stim_channel.spice"
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
TT = corners.Corner("tt", 3.3, 27.0, name="tt")

CELLS = """* two cells
.subckt inner A B
xn A G B B sg13_hv_nmos w=1u l=0.45u
xc G B cap_cmim w=5u l=5u
.ends inner
.subckt stim_channel P Q
xi P MID inner
xr MID Q Q Q sg13_hv_nmos w=1u l=0.45u
.ends stim_channel
"""


def window():
    return cli._window(json.loads(built(BUILD / "sizes.json").read_text()))


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return path


def test_channel_nets_inside_cells_and_at_the_channel():
    assert start.channel_nets(CELLS) == {"xdut.mid": "xdut.mid", "xdut.xi.g": "xdut.xi_g"}


def test_channel_nets_of_two_channel_instances():
    assert start.channel_nets(CELLS, ("xdut_a", "xdut_b")) == {
        "xdut_a.mid": "xdut_a.mid", "xdut_a.xi.g": "xdut_a.xi_g", "xdut_b.mid": "xdut_b.mid", "xdut_b.xi.g": "xdut_b.xi_g"}


def test_channel_nets_needs_the_channel():
    with pytest.raises(ValueError, match="no subcircuit stim_channel"):
        start.channel_nets(CELLS.replace("stim_channel", "other"))


def test_read_nodes_reads_print_all():
    assert start.read_nodes("vddi = 3.300000e+00\n\nxdut.xi.g = -1.5e-03\n") == {"vddi": 3.3, "xdut.xi.g": -1.5e-3}


@pytest.mark.parametrize("text, words", [("vddi 3.3\n", "line 1: cannot read"), ("vddi = 3.3\ngndi = abc\n", "line 2"),
                                         ("vddi = nan\n", "not finite"), ("\n", "no node voltage"), ("", "no node voltage")])
def test_read_nodes_refuses_garbled_text(text, words):
    with pytest.raises(ValueError, match=words):
        start.read_nodes(text)


def test_voltages_of_the_bench_and_the_channel_nets():
    values = {"vddi": 3.3, "gndi": 0.0, "vddh#branch": -1e-4, "n.xdut.xr.n#bi": 0.1, "xdut.mid": 1.65, "xdut.xi.g": 0.33,
              "xdut.xi.xc.1": 0.33}
    assert start.voltages(values, start.channel_nets(CELLS)) == [("gndi", 0.0), ("vddi", 3.3), ("xdut.mid", 1.65),
                                                                 ("xdut.xi_g", 0.33)]


def test_voltages_refuses_a_missing_net():
    with pytest.raises(ValueError, match="no xdut.xi.g"):
        start.voltages({"xdut.mid": 1.0}, start.channel_nets(CELLS))


def test_operating_point_needs_a_control_block(tmp_path):
    with pytest.raises(ValueError, match="no .control"):
        start.operating_point("* bench\n.include ../stim_channel.spice\nr1 a 0 1k\n.end\n", CELLS, TT, tmp_path)


def rendered_nodeset(deck):
    return [re.fullmatch(r"\.nodeset v\((\S+)\)=(\S+)", line).groups()
            for line in deck.splitlines() if line.startswith(".nodeset")]


@pytest.mark.parametrize("bench, instances", [("train", ("xdut",)), ("crosstalk", ("xdut_a", "xdut_b"))])
def test_every_channel_net_of_the_nodeset_is_in_the_extracted_channel(bench, instances):
    deck = built(BUILD / "benches" / f"{bench}.sp").read_text()
    names = [name for name, _ in rendered_nodeset(deck)]
    words = {word.lower() for word in built(EXTRACTED).read_text().split()}
    for prefix in instances:
        inner = [name[len(prefix) + 1:] for name in names if name.startswith(prefix + ".")]
        assert len(inner) > 50
        assert [name for name in inner if name not in words] == []


@pytest.mark.ngspice
def test_nodeset_moves_the_start_not_the_operating_point(tmp_path):
    # the schematic's operating point from the zero start against the one from the nodeset, on the channel's nets
    cells = predict.cells_text(BUILD)
    bare = render.channel_benches(CHANNEL, window(), cells=cells)["train.sp"]
    nets = start.channel_nets(cells)
    schematic = {extracted: name for name, extracted in nets.items()}
    nodeset = [(schematic.get(node, node), volts) for node, volts in start.nodeset(CHANNEL, bare, cells, tmp_path / "first")]
    primed = render.channel_benches(CHANNEL, window(), cells=cells, nodeset=nodeset)["train.sp"]
    assert ".nodeset" not in bare and primed.count(".nodeset") == len(nodeset)
    zero = start.operating_point(bare, cells, TT, tmp_path / "zero")
    again = start.operating_point(primed, cells, TT, tmp_path / "again")
    assert "Nodeset on non-existent node" not in (tmp_path / "again" / batch.LOG_NAME).read_text()
    assert max(abs(zero[name] - again[name]) for name in nets) < 2e-3


@pytest.mark.ngspice
@pytest.mark.parametrize("bench, rails", [("train", (("vddi", "gndi"),)), ("crosstalk", render.PAIR_RAILS)])
def test_extracted_channel_starts_by_direct_iteration(tmp_path, bench, rails):
    deck = built(BUILD / "benches" / f"{bench}.sp").read_text()
    values = start.operating_point(deck, built(EXTRACTED).read_text(), TT, tmp_path, rails)
    log = (tmp_path / batch.LOG_NAME).read_text()
    assert "gmin stepping" not in log and "source stepping" not in log and "non-existent node" not in log
    for upper, lower in rails:
        assert values[upper] - values[lower] == pytest.approx(3.3, abs=0.01)


def test_operating_point_prints_each_rail(tmp_path, monkeypatch):
    seen = {}

    def run_one(run, folder, timeout=None):
        seen["deck"], seen["expect"] = run.deck, run.expect
        raise batch.BatchError(run.name, folder, "stopped here")

    monkeypatch.setattr(batch, "run_one", run_one)
    deck = "* bench\n.include ../stim_channel.spice\n.control\ntran 1n 1u\n.endc\n.end\n"
    with pytest.raises(batch.BatchError, match="stopped here"):
        start.operating_point(deck, CELLS, TT, tmp_path, render.PAIR_RAILS)
    assert "let rail_op_1 = v(vddi_b) - v(gndi_b)" in seen["deck"] and "tran" not in seen["deck"]
    assert seen["expect"] == ("rail_op_0", "rail_op_1")

