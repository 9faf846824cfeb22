"""End bands bench: band 0 at the bottom and band 15 at the top of the control range, with the
oscillator bench's bias, ring, buffer and prescaler load."""

import argparse
import sys

from benches import vco
from loupe_lock.spice import Context, SimulationError, cpu_seconds

BOTTOM = (vco.BANDS[0], vco.VOLTS[0])
TOP = (vco.BANDS[-1], vco.VOLTS[-1])


def ends(context):
    """Band 0 at 0.2 V and band 15 at 0.5 V, each as the oscillator bench's window of one control voltage."""
    band, vctrl = BOTTOM
    bottom = vco.sweep(context, f"range_band{band}", band, (vctrl,))[0]
    band, vctrl = TOP
    # band 15 at the top runs faster than band 0 at the bottom at every point of the box
    top = vco.sweep(context, f"range_band{band}", band, (vctrl,), below_hz=bottom["hz"])[0]
    if not top["hz"] > bottom["hz"]:
        raise SimulationError(f"band 15 at 0.5 V ({top['hz'] / 1e9:.4g} GHz) is not above band 0 at 0.2 V")
    return {"fmin_ghz": bottom["hz"] / 1e9, "fmax_ghz": top["hz"] / 1e9, "unit_ua": bottom["unit_ua"],
            "ring_mw_top": top["ring_mw"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run by hand; signoff sets it otherwise")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="a corner parameter changed for a run by hand, such as temp=-40 or vdd=0.735")
    arguments = parser.parse_args()
    overrides = {name: float(value) for name, _, value in (item.partition("=") for item in arguments.at)}
    context = Context(corner=arguments.corner, overrides=overrides or None)

    for name, value in ends(context).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"range_ends bench failed: {error}", file=sys.stderr)
        sys.exit(1)
