# kolpak

kolpak turns the specification of an implantable stimulator channel into device sizes on IHP SG13G2. It
renders ngspice netlists and testbenches from Jinja2 templates, runs ngspice in batch, and writes Magic Tcl
for the layout. The channel is power-isolated: every packet of a chopped pulse is drawn from a storage
capacitor on its own rails. This release holds the whole channel's schematic (`stim_channel`, with the cells
`stim_sink`, `stim_ramp`, `stim_bridge` and `stim_power`), its packet, compliance, droop, switch-leakage and
train benches, the crosstalk bench of two channels with its excursion case, the isolation bench, and the layout
of the whole channel inside its guard ring, which sign-off extracts and simulates. Everything not built or not
met yet is listed in `signoff/pending`.

## Commands

On a fresh machine of the project's kind (the kit in `$PDK_ROOT/ihp-sg13g2`, with ngspice, Magic, KLayout
and `signoff` on the path), from the top of the repository:

| command | what it does |
|---|---|
| `make` | installs the Python packages, sizes the channel from `specs/stim_channel.toml`, renders its netlists and benches, builds the channel's layout (its cells first), extracts it with `signoff extract` for the benches that add its well junctions, and writes the predictions into `build/` |
| `make test` | prints `signoff/pending`, runs pytest, runs the guard-ring check on the channel's GDS, then `signoff run signoff/stim_channel.toml` |

`make test` fails when pytest fails, when the guard-ring check finds a fault, or when signoff ends in SIGNOFF FAIL
or ERROR.

The Makefile sets `PDK=ihp-sg13g2`, because the machine's default kit is another one. Each ngspice run gets
its own folder with a copy of the kit's `.spiceinit` and runs on one thread.

## Sign-off

`signoff` is the project's sign-off tool and is needed to run `make test`. The guard-ring check
(`python3 -m kolpak.guard_ring GDS --cell stim_channel`) is the project's own, because signoff has no such
check; it reads the GDS with KLayout's Python module and the kit's layer table. It judges DRC, LVS, extraction,
the specification table after extraction at the corners of `signoff/stim_channel.limits.toml`, and the
planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is an open row of `signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| `kolpak/` | the package: specification reader, equations, corners, batch runner, device tables, sizing, rendering, the benches' starting operating points, layout writers |
| `kolpak/sizing/` | the channel's sizing, one module a cell (sink, ramp generator, bridge, power section, storage) and `budget.py` for the fixed point of window, storage and coupling; `kolpak/stimulator.py` runs them in order for `kolpak size` |
| `templates/` | netlist, bench, probe and layout templates |
| `specs/stim_channel.toml` | the user's inputs for the channel |
| `signoff/` | sign-off configuration, the locked limits files and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs written here, `tests/faults/` the planted bugs |
| `doc/` | block descriptions, the design review table and the CI budget |
| `studies/` | short studies behind design decisions, and the channel's runs outside CI (`python3 -m studies.channel_trains FOLDER` from the top of the repository) |
