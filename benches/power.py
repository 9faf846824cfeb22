"""Power bench: the whole analog top at N = 18, started in lock, over ten reference cycles."""

import sys

from benches import loop
from loupe_lock import measure
from loupe_lock.model import pump_code
from loupe_lock.spice import Context, SimulationError, cpu_seconds

RATIO = 18
CYCLES = 10


def main():
    context = Context()
    target = RATIO * loop.REFERENCE_HZ
    band = loop.search_band(context, loop.PRESET * context.vdd, target)
    code = pump_code(band)
    _, vctrl = loop.lock_start(context, band, target)
    print(f"band = {band}\ncode = {code}\nvctrl_start_v = {vctrl:.6g}")
    lines, free = loop.free_running(context, band, code, vctrl, "power_free", ratio=RATIO)

    # reference on the second feedback edge, pump on after the first
    begin = free[1] + 0.5
    end = begin + CYCLES * 1e9 / loop.REFERENCE_HZ
    measures = f"meas tran supply avg i(vpll) from={begin:.6f}n to={end:.6f}n\nprint supply\n"
    figures = context.run("power", loop.transistor_deck(band, code, vctrl, "power", end + 0.1, free[1], free[0] + 1,
                                                         ratio=RATIO, measures=measures, lines=lines))
    time, _, _, _, ring_wave, _ = measure.read_columns(context.folder / "power.txt", 6)
    edges = loop.rising(time, ring_wave, context.vdd / 2, begin * 1e-9)
    edges = edges[edges <= end * 1e-9]
    print(f"fout_ghz = {(len(edges) - 1) / (edges[-1] - edges[0]) * 1e-9:.6g}")
    print(f"power_mw = {-figures['supply'] * context.vdd * 1e3:.6g}")
    print(f"cpu_s = {cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"power bench: {error}")
