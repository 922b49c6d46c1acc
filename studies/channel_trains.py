"""Long trains and offsets of the channel, run outside CI: two channels running datasheet trains in opposite
phases (S1), the crosstalk bench against a C_dl offset on channel a (T1), the one-channel train at 8 and 20
packets, and the sign-off train with its anodic phase in the slot right after the cathodic one (gap).

The decks of two channels run on the channel's extracted netlist, with the bench element for the well junction
that it lacks, and so do the gap decks, which need none. The one-channel trains run on the schematic.

Usage, from the project root: python3 -m studies.channel_trains [folder] [s1] [offset] [train] [gap]
Needs make to have sized, rendered, laid out and extracted the channel. With no group named, all four run.
"""

import copy
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from kolpak import batch, corners, extracted, junctions, predict, render, spec, start

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"
EXTRACTED = ROOT / "build" / "extracted" / "stim_channel.spice"

GROUPS = ("s1", "offset", "train", "gap")
COUPLED_GROUPS = ("s1", "offset")
EXTRACTED_GROUPS = COUPLED_GROUPS + ("gap",)
OFFSETS = (0.0, 0.3, 0.65, 1.0, 1.3)
TRAIN_COUNTS = (8, 20)
# the machine is shared, so at most two ngspice runs at a time
JOBS = 2
TIMEOUT = {"s1": 4 * 3600, "offset": 3600, "train": 3600, "gap": 1800}

# the offset source rises while the channel is still connected, long before the first hold. A source at its
# full value from the start would do nothing, because the operating point charges C_dl to cancel it.
OFFSET_RISE = (200e-9, 1.2e-6)
NODES = ("vddi", "gndi", "e1", "e2", "cdl")
CHANNELS = ("a", "b")
SECONDS_NAME = "seconds.txt"
PEAK_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s+at=\s*(\S+)")


def with_title(deck, title):
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("the deck has no title line to replace")
    if not title.startswith("*") or "\n" in title:
        raise ValueError(f"a title must be one line starting with '*', got {title!r}")
    return "\n".join([title, *lines[1:]]) + "\n"


def before_endc(deck, lines):
    """The deck with lines added at the end of its control block."""
    lines_of_deck = deck.splitlines()
    ends = [index for index, line in enumerate(lines_of_deck) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise ValueError(f"the deck has {len(ends)} .endc lines, so there is no one control block to extend")
    return "\n".join(lines_of_deck[:ends[0]] + list(lines) + lines_of_deck[ends[0]:]) + "\n"


def with_offset(deck, offset, rise=OFFSET_RISE):
    """The two-channel deck with a source in series with channel a's C_dl, which lifts E2 of a above the C_dl
    plate by offset volts, the polarity that a cathodic phase of a leaves."""
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
        raise ValueError(f"the C_dl offset must be a number of volts, got {offset!r}")
    if not 0 <= rise[0] < rise[1]:
        raise ValueError(f"the offset must rise over a forward span from zero or later, got {rise!r}")
    pattern = re.compile(r"^cdl_a cdl_a e2_a (\S+)$", re.M)
    found = pattern.findall(deck)
    if len(found) != 1:
        raise ValueError(f"expected one 'cdl_a cdl_a e2_a' line for channel a's C_dl, found {len(found)}")
    replacement = (f"cdl_a cdl_a offset_a {found[0]}\n"
                   f"voffset_a e2_a offset_a pwl(0 0 {rise[0]:.6g} 0 {rise[1]:.6g} {offset:.6g})")
    return pattern.sub(lambda _: replacement, deck)


def probe_times(slots, spans, reconnect):
    """Just before reconnect, once the reconnect interval is over, and just before the next isolation."""
    if len(slots) != len(spans["reconnect"]):
        raise ValueError(f"{len(slots)} packets against {len(spans['reconnect'])} reconnect windows")
    return [{"before": slot["reconnect"] - 2e-9, "after": slot["reconnect"] + reconnect, "settled": span[1] - 10e-9}
            for slot, span in zip(slots, spans["reconnect"])]


def probe_lines(times):
    lines = ["* node voltages around each reconnect"]
    for index, moments in enumerate(times, start=1):
        for label, moment in moments.items():
            for name in CHANNELS:
                lines += [f"meas tran {label}_{node}_{name}_{index} find v({node}_{name}) at={moment:.6g}" for node in NODES]
            lines.append(f"meas tran {label}_tissue_{index} find v(tissue_c) at={moment:.6g}")
    return lines


def charge_lines(t_stop, windows):
    """Net charge through each R_s and the tissue path over the whole run, and each channel's phase charges."""
    lines = ["* net charge of each electrode and of the tissue path",
             f"meas tran q_net_a integ i(vea) from=0 to={t_stop:.6g}",
             f"meas tran q_net_b integ i(veb) from=0 to={t_stop:.6g}",
             f"meas tran q_net_tissue integ i(vtissue) from=0 to={t_stop:.6g}"]
    for index, (start, end) in enumerate(windows, start=1):
        lines += [f"meas tran q_phase_{name}_{index} integ i(ve{name}) from={start:.6g} to={end:.6g}" for name in CHANNELS]
    return lines


def _value(values, name):
    if name not in values:
        raise ValueError(f"{name} was not printed by the run")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a number: {value!r}")
    return float(value)


def charges(values):
    """Net charges in nC and in % of the channel's first phase charge; the tissue path against channel a's."""
    phase = {name: abs(_value(values, f"q_phase_{name}_1")) for name in CHANNELS}
    for name, value in phase.items():
        if value == 0:
            raise ValueError(f"q_phase_{name}_1 is zero, so no phase charge to compare against")
    found = {}
    for name, reference in (("a", phase["a"]), ("b", phase["b"]), ("tissue", phase["a"])):
        net = _value(values, f"q_net_{name}")
        found[f"q_net_{name}_nc"] = 1e9 * net
        found[f"q_net_{name}_pct"] = 100 * net / reference
    found |= {f"q_phase_{name}_nc": 1e9 * value for name, value in phase.items()}
    return found


def per_packet(values, count):
    """Tissue peaks of each packet in A: packet ramps, the larger of bridge closing and opening, and reconnect."""
    if count < 1:
        raise ValueError(f"need at least one packet, got {count}")
    rows = []
    for index in range(1, count + 1):
        closing, opening = _value(values, f"bridge_{2 * index - 1}"), _value(values, f"bridge_{2 * index}")
        rows.append({"ramp": _value(values, f"ramp_{index}"), "closing": closing, "opening": opening,
                     "bridge": max(closing, opening), "reconnect": _value(values, f"reconnect_{index}")})
    return rows


def tissue_figures(values, count):
    """Packet current of a as the mean magnitude over its packets, and the largest tissue peak of each kind over it.

    The crosstalk deck averages the signed current, which a train of both phases cancels.
    """
    rows = per_packet(values, count)
    current = sum(abs(_value(values, f"packet_{index}")) for index in range(1, count + 1)) / count
    if current == 0:
        raise ValueError("the packet current of a is zero, so no peak can be taken against it")
    found = {"i_packet_ua": 1e6 * current}
    for kind in ("ramp", "bridge", "reconnect"):
        found[f"crosstalk_{kind}_pct"] = 100 * max(row[kind] for row in rows) / current
    found["crosstalk_pct"] = max(found[f"crosstalk_{kind}_pct"] for kind in ("ramp", "bridge", "reconnect"))
    return found


def peak_times(log):
    """{name: (value, time)} of every measure that ngspice printed with the time of its extreme."""
    found = {}
    for number, line in enumerate(log.splitlines(), start=1):
        match = PEAK_LINE.match(line)
        if not match:
            continue
        name, value, moment = match.groups()
        try:
            found[name] = (float(value), float(moment))
        except ValueError:
            raise ValueError(f"line {number}: {name} has a garbled value or time: {line.strip()!r}") from None
    return found


def with_packets(channel, count):
    changed = copy.deepcopy(channel)
    changed["pulse"]["train_packets"] = count
    return changed


def two_channel_train(channel, window, coupling, packets):
    """The crosstalk deck with each channel running a biphasic train, b in the opposite phase to a throughout."""
    cathodic, anodic, flip = render.train_timing(with_packets(channel, packets), window)
    slots = cathodic + anodic
    spans = render.crosstalk_spans(channel, slots)
    drive_a = render.channel_drive(slots) | {"phase": render._pwl([(0, False), (flip, True)], "{vdd}")}
    drive_b = drive_a | {"phase": render._pwl([(0, True), (flip, False)], "{vdd}")}
    common = render.bench_common(channel)
    deck = render.render("benches/crosstalk.sp.j2", **common, coupling=coupling, drive={"a": drive_a, "b": drive_b},
                         spans=spans, packets=packets, step=1e-9, t_stop=spans["whole"][1], bench="train_two",
                         excursion=False, r_s_a=common["r_s"])
    deck = with_title(deck, f"* two-channel train: a and b in opposite phases, {packets} cathodic and {packets} "
                            "anodic packets each, joined by the tissue path")
    reconnect = channel["pulse"]["reconnect_ns"] * 1e-9
    windows = [(part[0]["isolate"], part[-1]["sample"]) for part in (cathodic, anodic)]
    extra = charge_lines(spans["whole"][1], windows) + probe_lines(probe_times(slots, spans, reconnect))
    return before_endc(deck, extra), [slot["reconnect"] for slot in slots]


def offset_crosstalk(channel, window, coupling, cells, offset):
    slots = render.channel_timing(channel, window, render.CROSSTALK_PACKETS)
    spans = render.crosstalk_spans(channel, slots)
    deck = render.crosstalk_benches(channel, window, coupling, render.bench_common(channel), cells)["crosstalk.sp"]
    deck = with_title(with_offset(deck, offset), f"* crosstalk: channels a (cathodic) and b (anodic), "
                                                 f"{render.CROSSTALK_PACKETS} packets each, {offset:g} V on the C_dl of a")
    reconnect = channel["pulse"]["reconnect_ns"] * 1e-9
    return before_endc(deck, probe_lines(probe_times(slots, spans, reconnect))), [slot["reconnect"] for slot in slots]


def one_channel_train(channel, window, packets, step_max=render.STEP_MAX):
    changed = with_packets(channel, packets)
    common = render.bench_common(changed) | {"step_max": step_max}
    return render.render("benches/train.sp.j2", **common, **render.train_values(changed, window))


def adjacent_train(channel, window, nodeset=()):
    """The sign-off train with its anodic phase in the slot right after the cathodic one, where the bench leaves
    one slot out between them. PHASE changes halfway between the last cathodic sample and the first anodic hold."""
    packets = channel["pulse"]["train_packets"]
    slots = render.channel_timing(channel, window, 2 * packets)
    cathodic, anodic = slots[:packets], slots[packets:]
    flip = (cathodic[-1]["sample"] + anodic[0]["hold"]) / 2
    drive = render.channel_drive(slots) | {"phase": render._pwl([(0, False), (flip, True)], "{vdd}")}
    windows = {name: (part[0]["isolate"], part[-1]["sample"]) for name, part in (("cathodic", cathodic), ("anodic", anodic))}
    deck = render.render("benches/train.sp.j2", **render.bench_common(channel, nodeset), drive=drive, windows=windows,
                         packets=packets, step=1e-9, t_stop=anodic[-1]["sample"] + 50e-9)
    return with_title(deck, f"* train without a gap: {packets} cathodic packets, then {packets} anodic packets in "
                            "the next slots")


def substrate_element(channel, build, extraction, folder, jobs=JOBS):
    """The bench element for the well junction that the channel's extraction lacks, as kolpak render --extracted
    makes it, with the wells' runs in folder."""
    cell = channel["block"]
    schematic = Path(build) / f"{cell}.spice"
    for path in (schematic, Path(extraction)):
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run make first")
    coupling = extracted.coupling(extraction, sections=extracted.sections(schematic.read_text(), cell))
    tubs = junctions.isolated_tubs(junctions.channel_wells(build, cell))
    wells = junctions.wells_against_extraction(tubs, coupling, corners.signoff_like_corners(channel), Path(folder),
                                               jobs)
    return render.substrate_coupling(wells)


def run_cells(group, schematic, extraction):
    """The cells that a group's decks run on: the extraction where they carry the substrate element."""
    if group not in GROUPS:
        raise ValueError(f"unknown group {group!r}; choose from {', '.join(GROUPS)}")
    return extraction if group in EXTRACTED_GROUPS else schematic


def cases(channel, window, coupling, cells, groups, nodeset=()):
    """(group, name, deck, corner, reconnect times) of every run, in the order they start."""
    tt, slow, fast = corners.signoff_like_corners(channel)
    found = []
    if "s1" in groups:
        packets = channel["pulse"]["datasheet_packets"]
        deck, marks = two_channel_train(channel, window, coupling, packets)
        found.append(("s1", f"s1_{packets}_tt", deck, tt, marks))
    if "offset" in groups:
        for offset, corner in [(offset, tt) for offset in OFFSETS] + [(OFFSETS[-1], slow), (OFFSETS[-1], fast)]:
            deck, marks = offset_crosstalk(channel, window, coupling, cells, offset)
            found.append(("offset", f"offset_{offset:g}v_{corner.name}", deck, corner, marks))
    if "train" in groups:
        # the deck of 20 packets stopped with "timestep too small" at a bridge opening of the anodic phase at the
        # benches' 5 ns step, so each count is also run at the 2 ns of the two-channel decks
        for packets in sorted(TRAIN_COUNTS, reverse=True):
            found += [("train", f"train_{packets}_tt", one_channel_train(channel, window, packets), tt, ()),
                      ("train", f"train_{packets}_tt_step_2ns",
                       one_channel_train(channel, window, packets, step_max=2e-9), tt, ())]
    if "gap" in groups:
        # the bench's own train beside each, on the same extraction
        bench = render.render("benches/train.sp.j2", **render.bench_common(channel, nodeset),
                              **render.train_values(channel, window))
        for corner in (tt, slow, fast):
            found += [("gap", f"gap_none_{corner.name}", adjacent_train(channel, window, nodeset), corner, ()),
                      ("gap", f"gap_period_{corner.name}", bench, corner, ())]
    return found


def report(group, name, result, marks, seconds):
    values = result.values
    print(f"{name} ({seconds:.0f} s, deck {result.folder / batch.DECK_NAME})")
    if group in ("train", "gap"):
        print("  " + ", ".join(f"{figure} = {_value(values, figure):.5g}"
                               for figure in ("q_cathodic_nc", "q_anodic_nc", "charge_mismatch_pct")))
        return

    if group == "s1":
        figures = tissue_figures(values, len(marks))
    else:
        figures = {figure: _value(values, figure) for figure in
                   ("i_packet_ua", "crosstalk_ramp_pct", "crosstalk_bridge_pct", "crosstalk_reconnect_pct", "crosstalk_pct")}
    current = figures["i_packet_ua"]
    print("  " + ", ".join(f"{figure} = {value:.4g}" for figure, value in figures.items()))
    if group == "s1":
        print("  " + ", ".join(f"{figure} = {value:.4g}" for figure, value in charges(values).items()))

    times = peak_times(result.log)
    print("  packet  ramp_ua  closing_ua  opening_ua  reconnect_ua  reconnect_pct  reconnect_after_ns")
    for index, (row, mark) in enumerate(zip(per_packet(values, len(marks)), marks), start=1):
        at = times.get(f"reconnect_{index}", (math.nan, math.nan))[1]
        print(f"  {index:6d}  {1e6 * row['ramp']:7.3f}  {1e6 * row['closing']:10.3f}  {1e6 * row['opening']:10.3f}  "
              f"{1e6 * row['reconnect']:12.3f}  {1e8 * row['reconnect'] / current:13.2f}  {1e9 * (at - mark):18.1f}")

    print("  packet  when      " + "  ".join(f"{node}_{name:<1}".rjust(9) for name in CHANNELS for node in NODES)
          + "  tissue_c")
    for index in range(1, len(marks) + 1):
        for label in ("before", "after", "settled"):
            shown = [_value(values, f"{label}_{node}_{name}_{index}") for name in CHANNELS for node in NODES]
            shown.append(_value(values, f"{label}_tissue_{index}"))
            print(f"  {index:6d}  {label:8s}  " + "  ".join(f"{value:9.5f}" for value in shown))


def timed(run, folder, timeout):
    """The run's result and its time in seconds, taken from an earlier good run of the same deck where there is one."""
    folder = Path(folder)
    earlier = batch.stored(run, folder)
    if earlier is not None and (folder / SECONDS_NAME).is_file():
        text = (folder / SECONDS_NAME).read_text().strip()
        try:
            seconds = float(text)
        except ValueError:
            raise ValueError(f"{folder / SECONDS_NAME}: the run time {text!r} is not a number") from None
        earlier.log = (folder / batch.LOG_NAME).read_text()
        return earlier, seconds
    start = time.monotonic()
    try:
        result = batch.run_one(run, folder, timeout=timeout)
    except batch.BatchError as problem:
        return problem, time.monotonic() - start
    seconds = time.monotonic() - start
    (folder / SECONDS_NAME).write_text(f"{seconds:.1f}\n")
    return result, seconds


def main(folder, groups=GROUPS):
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise SystemExit(f"unknown group {', '.join(unknown)}; choose from {', '.join(GROUPS)}")
    folder = Path(folder)
    channel = spec.load(ROOT / "specs" / "stim_channel.toml")
    sizes = json.loads((BUILD / "sizes.json").read_text())
    window = sizes["stim_channel"]["window"]
    cells = predict.cells_text(BUILD)
    coupling, extraction, nodeset = None, None, ()
    if any(group in COUPLED_GROUPS for group in groups):
        coupling = substrate_element(channel, BUILD, EXTRACTED, folder / "wells")
    if any(group in EXTRACTED_GROUPS for group in groups):
        if not EXTRACTED.is_file():
            raise SystemExit(f"{EXTRACTED} is missing; run make first")
        extraction = EXTRACTED.read_text()
    if "gap" in groups:
        first = render.render("benches/train.sp.j2", **render.bench_common(channel), **render.train_values(channel, window))
        nodeset = start.nodeset(channel, first, cells, folder / "start")

    failures = []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {}
        for group, name, deck, corner, marks in cases(channel, window, coupling, cells, groups, nodeset):
            text, files = predict.standalone(deck, run_cells(group, cells, extraction), corner)
            run = batch.Run(name, text, files=files)
            futures[pool.submit(timed, run, folder / name, TIMEOUT[group])] = (group, name, marks)
        for future in as_completed(futures):
            group, name, marks = futures[future]
            outcome, seconds = future.result()
            if isinstance(outcome, batch.BatchError):
                failures.append(name)
                log = outcome.folder / batch.LOG_NAME
                marker = batch.find_error(log.read_text(errors="replace")) if log.is_file() else None
                print(f"{name} FAILED after {seconds:.0f} s: {outcome.reason.splitlines()[0]}"
                      + (f", first error line {marker!r}" if marker else "") + f", log {log}")
                continue
            try:
                report(group, name, outcome, marks, seconds)
            except ValueError as problem:
                failures.append(name)
                print(f"{name} FAILED in its figures after {seconds:.0f} s: {problem}")
            sys.stdout.flush()
    if failures:
        raise SystemExit(f"failed: {', '.join(failures)}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    place = arguments.pop(0) if arguments and arguments[0] not in GROUPS else ROOT / "build" / "studies" / "channel_trains"
    main(place, tuple(arguments) or GROUPS)
