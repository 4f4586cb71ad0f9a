"""Decisions of the comparator at 1 mV from the threshold, read from the latch decision deck."""

import argparse
import sys
from pathlib import Path

from shoalfit import spice, waveform

PERIOD = 500e-9
P2_RISE = 245e-9
LAT_RISE = 265e-9
LAT_FALL = 490e-9
EXPECTED = ("outn", "outp", "outn", "outp")
VALID_LOW = 0.1


def decisions(time, outp, outn, vdd):
    """Per period: winner's rising crossings of vdd/2, its last crossing after p2, the loser's peak."""
    rows = []
    for period, winner in enumerate(EXPECTED):
        start = period * PERIOD + LAT_RISE
        stop = period * PERIOD + LAT_FALL
        win, lose = (outp, outn) if winner == "outp" else (outn, outp)
        edges = waveform.rising_crossings(time, win, vdd / 2, start, stop)
        peak = waveform.highest(time, lose, start, stop)
        delay = (edges[-1] - period * PERIOD - P2_RISE) * 1e9 if edges else None
        rows.append({
            "period": period,
            "winner": winner,
            "edges": len(edges),
            "decision_ns": delay,
            "loser_peak_v": peak,
            "clean": len(edges) == 1 and peak < VALID_LOW * vdd,
        })
    return rows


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
