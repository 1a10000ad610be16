#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from calgray.ladder import measure, reference_pins  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set, so there is no run to read")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise SystemExit("SIGNOFF_VDD is not set")
    try:
        ladder = measure(folder, float(vdd))
        pins = reference_pins(folder)
    except (OSError, ValueError) as error:
        raise SystemExit(f"ladder: {error}") from None

    peak = ladder.disturbance
    print(f"disturbance_lsb = {abs(peak.value):.4f}")
    print(f"disturbance_signed_lsb = {peak.value:.4f}")
    print(f"disturbance_tap = {peak.tap}")
    print(f"disturbance_edge = {peak.edge}")
    print(f"disturbance_ns = {ladder.disturbance_time * 1e9:.3f}")

    # vin held at mid-scale, and the operating point before the clock starts
    print(f"static_lsb = {abs(ladder.static.value):.4f}")
    print(f"static_tap = {ladder.static.tap}")
    print(f"dc_lsb = {abs(ladder.dc.value):.4f}")

    # kick-back with vin held, left at the next sampling edge
    print(f"kickback_lsb = {abs(ladder.kickback.value):.4f}")
    print(f"kickback_signed_lsb = {ladder.kickback.value:.4f}")
    print(f"kickback_tap = {ladder.kickback.tap}")
    print(f"kickback_edge = {ladder.kickback.edge}")
    print(f"kickback_peak_lsb = {ladder.excursion:.4f}")

    # reference pins at the operating point, vin held
    print(f"reference_resistance_ohm = {pins.resistance:.3f}")
    print(f"reference_current_ma = {pins.current * 1e3:.3f}")
    print(f"vrefp_v = {pins.vrefp:.4f}")
    print(f"vrefn_v = {pins.vrefn:.4f}")


if __name__ == "__main__":
    main()
