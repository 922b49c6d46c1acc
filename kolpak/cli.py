import argparse
import json
import sys
from pathlib import Path

from . import batch, corners, extracted, netlist, render, spec, start, stimulator
from .sizing import budget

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


def _devices(sizes, cell):
    try:
        return sizes[cell]["devices"]
    except (KeyError, TypeError):
        raise SystemExit(f"kolpak: the sizes have no {cell} devices; run 'kolpak size' again") from None


def _window(sizes):
    try:
        window = sizes["stim_channel"]["window"]
        return {name: float(window[name]) for name in ("bridge_on", "bridge_off", "tail", "lead", "early")}
    except (KeyError, TypeError, ValueError):
        raise SystemExit("kolpak: the sizes have no stim_channel window; run 'kolpak size' again") from None


def size(arguments):
    channel = spec.load(arguments.spec)
    folder = BUILD / channel["block"]
    cells, bounds, estimates = stimulator.size_channel(channel, folder, arguments.jobs)
    for bound in bounds:
        print(bound.line())
    for line in budget.estimate_lines(channel, estimates):
        print(line)
    path = stimulator.write_sizes(_sizes_path(channel["block"]), channel["block"], cells)
    print(f"wrote {path}")


def _extracted_wells(channel, folder, arguments):
    """The channel's extracted coupling to the global nets and its drawn wells against it at each corner."""
    from . import junctions

    cell = channel["block"]
    schematic = folder / f"{cell}.spice"
    if not schematic.is_file():
        raise SystemExit(f"kolpak: {schematic} is missing; run 'kolpak render' first")
    coupling = extracted.coupling(arguments.extracted, sections=extracted.sections(schematic.read_text(), cell))
    tubs = junctions.isolated_tubs(junctions.channel_wells(folder, cell))
    wells = junctions.wells_against_extraction(tubs, coupling, corners.signoff_like_corners(channel),
                                               folder / "wells", arguments.jobs)
    return coupling, wells


def render_views(arguments):
    channel = spec.load(arguments.spec)
    folder = BUILD / channel["block"]
    sizes = _read_sizes(channel["block"])
    netlists = {cell: render.cell_netlist(cell, _devices(sizes, cell)) for cell in render.CELLS}
    netlists["stim_channel"] = render.channel_netlist(_devices(sizes, "stim_channel"))
    written = [render.write(folder / f"{cell}.spice", text) for cell, text in netlists.items()]
    coupling = None
    if arguments.extracted:
        coupling = render.substrate_coupling(_extracted_wells(channel, folder, arguments)[1])
    cells, window = "".join(netlists.values()), _window(sizes)
    first = render.channel_benches(channel, window, coupling, cells)
    nodeset = start.nodeset(channel, first["packet.sp"], cells, folder / "start")
    pair = ()
    if coupling is not None:
        pair = start.nodeset(channel, first["crosstalk.sp"], cells, folder / "start_pair", netlist.CHANNEL_INSTANCES,
                             render.PAIR_RAILS)
    benches = render.sink_benches(channel) | render.channel_benches(channel, window, coupling, cells, nodeset, pair)
    for name, text in benches.items():
        written.append(render.write(folder / "benches" / name, text))
    for path in written:
        print(f"wrote {path}")


def layout(arguments):
    from .layout import build_cell

    channel = spec.load(arguments.spec)
    path = build_cell(channel["block"], BUILD / channel["block"])
    print(f"wrote {path}")


def predict_figures(arguments):
    from . import predict

    channel = spec.load(arguments.spec)
    folder = BUILD / channel["block"]
    sizes = _read_sizes(channel["block"])
    coupling, wells = _extracted_wells(channel, folder, arguments)
    try:
        found = predict.predictions(channel, sizes, folder, coupling, wells, arguments.jobs)
    except KeyError as error:
        raise SystemExit(f"kolpak: the sizes have no stim_channel {error}; run 'kolpak size' again") from None
    estimate, parts = found["estimate"], found["extracted"]
    print(f"C_sub estimated {estimate['c_sub_pf']:.3f} pF: bottom plates {estimate['bottom_pf']:.3f} pF, power section "
          f"{estimate['power_pf']:.3f} pF, wells by isolbox {estimate['wells_pf']:.3f} pF")
    print(f"C_sub extracted {parts['c_sub_pf']:.3f} pF: GNDI {parts['gndi_pf']:.3f} pF, VDDI {parts['vddi_pf']:.3f} pF, "
          f"other isolated nets {parts['other_pf']:.3f} pF")
    for name, value in found["corners"].items():
        print(f"{name:<5} droop {value['droop_v']:.3f} V, recharge deficit {value['recharge_deficit_mv']:.2f} mV, "
              f"wells {value['wells_ff']:.1f} fF by isolbox against {value['wells_extracted_ff']:.1f} fF extracted on VDDI, "
              f"{value['wells_added_ff']:.1f} fF added, C_sub {value['c_sub_pf']:.3f} pF, isolation "
              f"{value['isolation_db']:.1f} dB, crosstalk of the packet ramps {value['crosstalk_ramp_pct']:.2f} %")
    print(f"C_S {found['storage_pf']:.1f} pF, C_sub {found['c_sub_pf']:.3f} pF at {found['c_sub_corner']}, isolation "
          f"{found['isolation_db']:.1f} dB, crosstalk of the packet ramps {found['crosstalk_ramp_pct']:.2f} %")
    path = render.write(folder / "predictions.json", json.dumps(found, indent=1) + "\n")
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kolpak")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, text in (("size", size, "size the channel from its specification"),
                               ("render", render_views, "render the netlists and benches"),
                               ("layout", layout, "write the Magic Tcl and build the layout"),
                               ("predict", predict_figures, "predict the droop, recharge, C_sub and isolation figures")):
        command = commands.add_parser(name, help=text)
        command.add_argument("spec", help="the block's specification, e.g. specs/stim_channel.toml")
        command.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the usable cores)")
        if name == "render":
            command.add_argument("--extracted", help="the channel's extracted netlist; adds the benches of two channels "
                                                     "and of the isolation, with the well junction that it lacks")
        if name == "predict":
            command.add_argument("--extracted", required=True,
                                 help="the channel's extracted netlist, from which C_sub is read")
        command.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except spec.SpecError as error:
        print(f"kolpak: {error}", file=sys.stderr)
        return 2
    except (ValueError, batch.BatchError) as error:   # ExtractedError is a ValueError
        print(f"kolpak {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0
