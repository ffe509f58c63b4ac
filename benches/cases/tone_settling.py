# ==============================================================================
# tone_settling.py : tone bench against a settled long run
# ==============================================================================
# Why the tone bench holds IREF through its lead-in (Design review of the
# Kemlay plan, third round, T7). At tt and hot_low_r, the bench's own search
# and index on the committed netlist, then at the drives it found, the same
# index from 48-cycle transients without the hold and from transients of
# SETTLED cycles without the hold, which settle the tail mirror's 90 ns
# reference node. Header and start-up file as signoff writes them.

import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kemlay import runs, tone

ROOT     = Path(__file__).resolve().parent.parent.parent
NETLIST  = ROOT / "netlists" / "driver" / "driver.spice"
CORNERS  = ("tt", "hot_low_r")


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def compare(name, out):
    corner = runs.corners()[name]
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(runs.header(corner))
    shutil.copy(NETLIST, folder / "cells.spice")
    params = corner["params"]
    bench = tone.Bench(folder, folder / "header.spice", folder / "cells.spice",
                       params["f0"], params["rsource"], params["rload"])
    rest = tone.small_signal(bench)
    rated, small, _ = tone.compression(bench, params["pout_tone_dbm"], rest)
    index = lambda label, **run: tone.index_pct(
        tone.tone(bench, small.amplitude, f"{label}_small", rest, **run).gain,
        tone.tone(bench, rated.amplitude, f"{label}_rated", rest, **run).gain)
    held = tone.index_pct(small.gain, rated.gain)
    plain = index("plain", held=False)
    settled = index("settled", cycles=tone.SETTLED, held=False)
    return {
        f"{name}_drive_dbm":           tone.available_dbm(rated.amplitude, bench.rsource),
        f"{name}_eps_bench_pct":       held,
        f"{name}_eps_unheld_pct":      plain,
        f"{name}_eps_settled_pct":     settled,
        f"{name}_bench_bias_pct":      held - settled,
        f"{name}_unheld_bias_pct":     plain - settled,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: tone_settling.py FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[0]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    runs.spice_init(out)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(compare, name, out) for name in CORNERS]
        figures = [run.result() for run in runs]
    for found in figures:
        for name, value in found.items():
            print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
