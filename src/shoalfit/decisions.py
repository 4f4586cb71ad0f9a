"""Decisions of the stage's two comparators on a full-scale sine (sim/sine_decisions.sp), judged against the MDAC's
own sample."""

import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

from shoalfit import spice
from shoalfit.latch import VALID_LOW

DECK = spice.ROOT / "sim" / "sine_decisions.sp"
INSTANCES = (("a", 1), ("b", -1))
OUTPUTS = ("outp", "outn")
SAMPLE = re.compile(r"^sample_mv_(\d+)$")
# a decision is high when outp is above vdd/2 and outn below vdd/10, as in the benches
HIGH_SHARE = 0.5


class DecisionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Decision:
    period: int
    instance: str
    threshold_mv: float
    sample_mv: float
    decided: int

    @property
    def distance_mv(self):
        return abs(self.sample_mv - self.threshold_mv)

    @property
    def wrong(self):
        return self.decided != (1 if self.sample_mv > self.threshold_mv else -1)


@dataclass(frozen=True)
class Judgement:
    decisions: tuple
    range_mv: float

    @property
    def out_of_range(self):
        return tuple(d for d in self.decisions if d.wrong and d.distance_mv > self.range_mv)

    @property
    def worst_mv(self):
        """The greatest distance from its threshold of a wrong or missing decision, 0 when every decision is right."""
        return max((d.distance_mv for d in self.decisions if d.wrong), default=0.0)


def decided(up, down, vdd):
    if up > HIGH_SHARE * vdd and down < VALID_LOW * vdd:
        return 1
    if down > HIGH_SHARE * vdd and up < VALID_LOW * vdd:
        return -1
    return 0


def judge(figures, vdd, threshold_mv, range_mv):
    """The decisions of both instances in every period from the printed figures; any missing or extra figure fails."""
    periods = figures.get("periods")
    if periods is None or periods != int(periods) or periods < 1:
        raise DecisionError(f"the deck printed no whole number of periods, got {periods!r}")
    periods = int(periods)
    found = sorted(int(m.group(1)) for m in map(SAMPLE.match, figures) if m)
    if found != list(range(1, periods + 1)):
        raise DecisionError(f"the deck printed the MDAC's sample for periods {found or 'none'}, not 1 to {periods}")
    decisions = []
    for period in found:
        sample = figures[f"sample_mv_{period}"]
        for instance, sign in INSTANCES:
            names = [f"{instance}_{output}_{period}" for output in OUTPUTS]
            missing = [name for name in names if name not in figures]
            if missing:
                raise DecisionError(f"the deck printed no {', '.join(missing)}")
            decisions.append(Decision(period, instance, sign * threshold_mv, sample,
                                      decided(*(figures[name] for name in names), vdd)))
    return Judgement(tuple(decisions), range_mv)


def corners(stage):
    """Every margin corner of the stage, with typical and with high resistors and capacitors."""
    found = []
    for setting in stage.margin_corners:
        found += [setting, dataclasses.replace(setting, name=f"{setting.name}_rc_high", res="high", cap="high")]
    if not found:
        raise DecisionError(f"{stage.path}: has no margin corner")
    return found


def parameters(stage):
    if not stage.swi.boosted or stage.swg.boosted:
        raise DecisionError(f"{stage.path}: {DECK.name} draws SWI with a boosted gate and SWG with its gate at vdd")
    for name, switch in (("swi", stage.swi), ("swg", stage.swg)):
        if switch.device != "nfet_01v8":
            raise DecisionError(f"{stage.path}: mdac.{name}: {DECK.name} draws an nfet_01v8, not {switch.device}")
    return {"amplitude": stage.full_scale, "vcm": stage.common_mode, "threshold": stage.threshold,
            "vcm1": stage.summing_common_mode, "swi_w": stage.swi.w, "swi_l": stage.swi.l,
            "swg_w": stage.swg.w, "swg_l": stage.swg.l}


def run(stage, setting, folder, netlist, seed):
    """One mismatch sample at one corner: the decisions of instances A and B over the periods of the deck."""
    if abs(stage.sampling_capacitance - 1e-12) > 1e-15:
        raise DecisionError(f"{stage.path}: {DECK.name} draws Cs of 1 pF, not {stage.sampling_capacitance * 1e12:g} pF")
    figures = spice.run(DECK, setting, folder, netlist, parameters=parameters(stage),
                        seed=seed, timing=stage.clocks)
    return judge(figures, setting.vdd, stage.threshold * 1e3, stage.correction_range * 1e3)


def sweep(stage, netlist, folder, samples, jobs=1):
    """The judgement of each mismatch sample 1 to samples at every corner of corners(stage), by (corner, sample)."""
    if samples < 1:
        raise DecisionError(f"samples: must be 1 or more, got {samples}")
    folder = Path(folder)
    tasks = [((setting.name, seed), lambda s=setting, k=seed: run(stage, s, folder / f"{s.name}_{k}", netlist, k))
             for setting in corners(stage) for seed in range(1, samples + 1)]
    return spice.run_parallel(tasks, jobs)


def table(results, range_mv):
    """One row a corner: the samples run, those with a decision out of range, and the worst distance of a wrong one."""
    lines = ["| corner | samples | out of range | worst wrong decision |", "| --- | --- | --- | --- |"]
    for name in dict.fromkeys(corner for corner, _ in results):
        judged = {seed: found for (corner, seed), found in results.items() if corner == name}
        missed = sorted(seed for seed, found in judged.items() if found.out_of_range)
        worst = max(judged.values(), key=lambda found: found.worst_mv)
        worst_seed = next(seed for seed, found in judged.items() if found is worst)
        listed = ", ".join(map(str, missed)) if missed else "none"
        farthest = f"{worst.worst_mv:.1f} mV (sample {worst_seed})" if worst.worst_mv else "none"
        lines.append(f"| {name} | {len(judged)} | {listed} | {farthest} |")
    lines.append(f"a decision is out of range when it is wrong and the MDAC's sample lies more than {range_mv:g} mV "
                 "from its threshold")
    return lines
