"""Channel benches at crossings beyond the three sign-off corners, run outside CI on the schematic.

Usage: python3 studies/channel_crossings.py [folder]
Needs make to have sized and rendered the channel.
"""

import sys
from pathlib import Path

from kolpak import batch, corners, predict, render, spec

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"

# the droop bench where the recharge deficit is worst, the compliance bench where the sink's headroom is worst
CASES = (
    ("droop", corners.Corner("ss", 3.0, 85.0, res="typ", cap="wcs", name="ss_3v_85c_cap_wcs")),
    ("compliance", corners.Corner("ss", 3.0, -20.0, res="typ", cap="typ", name="ss_3v_-20c")),
)


def runs(channel, sizes_window, cells):
    benches = render.channel_benches(channel, sizes_window)
    found = []
    for bench, corner in CASES:
        deck, files = predict.standalone(benches[f"{bench}.sp"], cells, corner)
        found.append(batch.Run(f"{bench}_{corner.name}", deck, files=files))
    return found


def main(folder):
    import json

    channel = spec.load(ROOT / "specs" / "stim_channel.toml")
    sizes = json.loads((BUILD / "sizes.json").read_text())
    results = batch.run_many(runs(channel, sizes["stim_channel"]["window"], predict.cells_text(BUILD)), Path(folder),
                             timeout=3600)
    for (bench, corner), result in zip(CASES, results):
        shown = ", ".join(f"{name} = {value:.4g}" for name, value in result.values.items()
                          if name in ("droop_v", "recharge_deficit_mv", "i_low_ua", "i_dev_pct"))
        print(f"{bench} at {corner.name}: {shown}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "studies" / "channel_crossings")
