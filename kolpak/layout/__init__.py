import os
import re
import subprocess
from pathlib import Path

from .canvas import LayoutError
from . import channel, marks, sink, table

CELLS = {sink.CELL: sink.build, "stim_ramp": channel.ramp, "stim_bridge": channel.bridge, "stim_power": channel.power}
MAGIC_MINUTES = 5
DONE = "kolpak: layout written"
FAILED = "kolpak: layout failed:"
# lines of a good run that still carry an alarming word
BENIGN = (re.compile(r"^Cell \S+ couldn't be read$"), re.compile(r"^No such file or directory$"))
ALARMS = re.compile(r"error|unrecognized|unknown|can't|cannot|couldn't|invalid|not found", re.IGNORECASE)


# cells drawn from the layouts of others, which are built first
PARTS = {"stim_channel": ("stim_sink", "stim_ramp", "stim_bridge", "stim_power")}


def _wrap(cell, canvas):
    return "\n".join([
        "drc off",
        "crashbackups stop",
        "if {[catch {",
        f"load {cell}",
        canvas.tcl(),
        f"save {cell}",
        f"gds write {cell}",
        f'}} message]}} {{puts "{FAILED} $message"; quit -noprompt}}',
        f'puts "{DONE}"',
        "quit -noprompt",
        "",
    ])


def _ports_match(cell, canvas, ports):
    drawn = sorted(canvas.ports())
    if drawn != sorted(ports):
        raise LayoutError(f"{cell}: the layout labels {', '.join(drawn)}, the netlist's ports are {', '.join(ports)}")


def script(cell, devices):
    """The Magic Tcl that draws cell from its devices, as table.read gives them."""
    if cell not in CELLS:
        raise LayoutError(f"no layout writer for the cell {cell}")
    return _wrap(cell, CELLS[cell](devices)[0])


def drawn(cell, folder):
    """(canvas, details) of cell, drawn from folder/<cell>.spice and, for a cell of parts, theirs. details is what
    the channel's writer reports of its floorplan, such as the guard ring's inner edge, or {} for a cell."""
    ports, devices = table.load(folder, cell)
    details = {}
    if cell in PARTS:
        blocks = {part: canvas_of(part, folder) for part in PARTS[cell]}
        text = (Path(folder) / f"{cell}.spice").read_text()
        cell_ports = {part: table.load(folder, part)[0] for part in PARTS[cell]}
        canvas, details = channel.channel(devices, blocks, table.instances(text, cell), ports, cell_ports)
    elif cell in CELLS:
        canvas = CELLS[cell](devices)[0]
    else:
        raise LayoutError(f"no layout writer for the cell {cell}")
    _ports_match(cell, canvas, ports)
    return canvas, details


def canvas_of(cell, folder):
    """The canvas of cell, drawn from folder/<cell>.spice and, for a cell of parts, theirs."""
    return drawn(cell, folder)[0]


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's Magic set-up can't be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise LayoutError(f"the kit's Magic set-up {path} is missing")
    return path


def alarms(log_text):
    return [line for line in log_text.splitlines()
            if ALARMS.search(line) and not any(pattern.match(line.strip()) for pattern in BENIGN)]


def flat_canvas(cell, folder):
    """The canvas of cell with the shapes of every cell that it places merged in at their places."""
    from .canvas import Canvas
    top = canvas_of(cell, folder)
    flat = Canvas()
    flat.merge(top, 0, 0)
    flat.labels = list(top.labels)
    for part, x, y in top.uses:
        flat.merge(flat_canvas(part, folder), x, y)
    return flat


def build_cell(cell: str, outdir: Path) -> Path:
    """Draws cell from its rendered netlist outdir/<cell>.spice, after the cells that it places: writes
    outdir/tcl/<cell>.tcl, runs Magic on it in outdir and returns outdir/<cell>.gds."""
    outdir = Path(outdir).resolve()
    for part in PARTS.get(cell, ()):
        build_cell(part, outdir)
    text = _wrap(cell, canvas_of(cell, outdir))
    rc = magicrc()
    (outdir / "tcl").mkdir(parents=True, exist_ok=True)
    tcl = outdir / "tcl" / f"{cell}.tcl"
    tcl.write_text(text)
    gds, mag, log = outdir / f"{cell}.gds", outdir / f"{cell}.mag", outdir / "tcl" / f"{cell}.log"
    for stale in (gds, mag):
        stale.unlink(missing_ok=True)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd=outdir, env=environment,
                             stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             timeout=MAGIC_MINUTES * 60)
    except FileNotFoundError:
        raise LayoutError(f"{cell}: magic is not on PATH") from None
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise LayoutError(f"{cell}: Magic took more than {MAGIC_MINUTES} minutes; see {log}") from None
    log.write_text(run.stdout)

    if run.returncode != 0:
        raise LayoutError(f"{cell}: Magic exited with {run.returncode}; see {log}")
    failed = [line for line in run.stdout.splitlines() if line.startswith(FAILED)]
    if failed:
        raise LayoutError(f"{cell}: {failed[0]}; see {log}")
    found = alarms(run.stdout)
    if found:
        raise LayoutError(f"{cell}: Magic printed {found[0]!r}; see {log}")
    if DONE not in run.stdout.splitlines():
        raise LayoutError(f"{cell}: Magic stopped before the end of the script; see {log}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"{cell}: Magic wrote no GDS; see {log}")
    marks.add_extraction_block(gds)
    return gds
