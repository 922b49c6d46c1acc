import argparse
import json
import sys
from pathlib import Path

from . import batch, render, spec, stimulator

BUILD = Path("build")


def _sizes_path(block):
    return BUILD / block / "sizes.json"


def _read_sizes(block):
    path = _sizes_path(block)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise SystemExit(f"kolpak: {path} is missing; run 'kolpak size' first") from None
    except json.JSONDecodeError as error:
        raise SystemExit(f"kolpak: {path} is not valid JSON ({error})") from None


def size(arguments):
    channel = spec.load(arguments.spec)
    folder = BUILD / channel["block"]
    cell, bounds = stimulator.size_sink(channel, folder, arguments.jobs)
    for bound in bounds:
        print(bound.line())
    path = stimulator.write_sizes(_sizes_path(channel["block"]), channel["block"], {"stim_sink": cell})
    print(f"wrote {path}")


def render_views(arguments):
    channel = spec.load(arguments.spec)
    folder = BUILD / channel["block"]
    sizes = _read_sizes(channel["block"])
    written = [render.write(folder / "stim_sink.spice", render.sink_netlist(sizes["stim_sink"]["devices"]))]
    for name, text in render.sink_benches(channel).items():
        written.append(render.write(folder / "benches" / name, text))
    for path in written:
        print(f"wrote {path}")


def layout(arguments):
    from .layout import build_cell

    channel = spec.load(arguments.spec)
    sizes = _read_sizes(channel["block"])
    path = build_cell("stim_sink", sizes, BUILD / channel["block"])
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kolpak")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, text in (("size", size, "size the channel from its specification"),
                               ("render", render_views, "render the netlists and benches"),
                               ("layout", layout, "write the Magic Tcl and build the layout")):
        command = commands.add_parser(name, help=text)
        command.add_argument("spec", help="the block's specification, e.g. specs/stim_channel.toml")
        command.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the usable cores)")
        command.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except spec.SpecError as error:
        print(f"kolpak: {error}", file=sys.stderr)
        return 2
    except (ValueError, batch.BatchError) as error:
        print(f"kolpak {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0
