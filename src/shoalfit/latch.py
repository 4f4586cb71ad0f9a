"""Decisions of the comparator, one a period, read from the outputs of the latch decision deck or of a bench."""

import argparse
import sys
from pathlib import Path

from shoalfit import clocks, spice, waveform

EXPECTED = ("outn", "outp", "outn", "outp")
VALID_LOW = 0.1


def decisions(time, outp, outn, vdd, expected=EXPECTED, timing=None):
    """Per period while lat is high: winner's rising crossings of vdd/2, its last crossing after p2, the loser's peak."""
    timing = timing or clocks.read()
    rows = []
    for period, winner in enumerate(expected):
        start = period * timing.period + timing.lat_rise
        stop = period * timing.period + timing.lat_fall
        win, lose = (outp, outn) if winner == "outp" else (outn, outp)
        edges = waveform.rising_crossings(time, win, vdd / 2, start, stop)
        peak = waveform.highest(time, lose, start, stop)
        delay = (edges[-1] - period * timing.period - timing.p2_rise) * 1e9 if edges else None
        rows.append({
            "period": period,
            "winner": winner,
            "edges": len(edges),
            "decision_ns": delay,
            "loser_peak_v": peak,
            "clean": len(edges) == 1 and peak < VALID_LOW * vdd,
        })
    return rows


def winners(time, outp, outn, vdd, periods, timing=None):
    """The output that decided in each period, or None where neither or both left a valid low."""
    found = []
    for guess in ("outp", "outn"):
        rows = decisions(time, outp, outn, vdd, (guess,) * periods, timing)
        found.append([row["clean"] for row in rows])
    return [("outp" if up else "outn") if up != down else None for up, down in zip(*found)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default="build/netlist/comparator.spice")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder or f"build/sim/latch_decision_{args.corner}")
    spice.run("sim/latch_decision.sp", args.corner, folder, args.netlist)
    time, (outp, outn) = waveform.read_wrdata(folder / "outputs.txt", 2)
    rows = decisions(time, outp, outn, spice.corner(args.corner).vdd)
    print("| period | winner | rising edges | decision (ns) | loser peak (V) | clean |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        delay = "none" if row["decision_ns"] is None else f"{row['decision_ns']:.2f}"
        print(f"| {row['period']} | {row['winner']} | {row['edges']} | {delay} | {row['loser_peak_v']:.3f} | {'yes' if row['clean'] else 'no'} |")
    return 0 if all(row["clean"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
