import os
import re
import subprocess
from pathlib import Path

from .canvas import LayoutError
from . import sink

CELLS = {sink.CELL: sink.build}
MAGIC_MINUTES = 5
DONE = "kolpak: layout written"
FAILED = "kolpak: layout failed:"
# lines of a good run that still carry an alarming word
BENIGN = (re.compile(r"^Cell \S+ couldn't be read$"), re.compile(r"^No such file or directory$"))
ALARMS = re.compile(r"error|unrecognized|unknown|can't|cannot|couldn't|invalid|not found", re.IGNORECASE)


def script(cell, sizes):
    """The Magic Tcl that draws cell from the sizes dict."""
    if cell not in CELLS:
        raise LayoutError(f"no layout writer for the cell {cell}")
    canvas = CELLS[cell](sizes)[0]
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


def build_cell(cell: str, sizes: dict, outdir: Path) -> Path:
    """Writes outdir/tcl/<cell>.tcl, runs Magic on it in outdir and returns outdir/<cell>.gds."""
    outdir = Path(outdir).resolve()
    text = script(cell, sizes)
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
    return gds
