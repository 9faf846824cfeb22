"""Power bench: the whole analog top at N = 18, started in lock, over three reference cycles."""

import sys

from benches import loop
from loupe_lock import measure
from loupe_lock.model import pump_code
from loupe_lock.spice import Context, SimulationError, cpu_seconds

RATIO = 18
# Three cycles gave 1.2845 mW at tt against 1.2816 mW over ten, in 365 s of CPU against 620 s.
CYCLES = 3


def main():
    context = Context()
    target = RATIO * loop.REFERENCE_HZ
    band, _ = loop.search_band(context, loop.PRESET * context.vdd, target)
    code = pump_code(band)
    _, vctrl = loop.lock_start(context, band, target)
    print(f"band = {band}\ncode = {code}\nvctrl_start_v = {vctrl:.6g}")

    # reference on the feedback edge after the pump's enable
    cycles_ns = CYCLES * 1e9 / loop.REFERENCE_HZ
    measures = (f"let begin = first_ref + 0.5n\nlet finish = begin + {cycles_ns:g}n\n"
                "meas tran supply avg i(vpll) from=$&begin to=$&finish\nprint supply\n")
    figures = loop.lock_run(context, band, code, vctrl, "power", 0.5 + cycles_ns + 0.1, ratio=RATIO, measures=measures,
                            offset_ps=0)
    begin = figures["first_ns"] + 0.5
    end = begin + cycles_ns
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
