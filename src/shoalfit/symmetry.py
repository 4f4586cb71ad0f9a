"""Wiring of twin nets in an extracted netlist: each net's total capacitance and its couplings against its twin's."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

TWINS = (("vinp", "vinn"), ("refp", "refn"), ("ap", "an"), ("bp", "bn"), ("xp", "xn"), ("dp", "dn"), ("qp", "qn"),
         ("sp", "sn"), ("sp_b", "sn_b"), ("op_m", "on_m"), ("outp", "outn"))
CLOCKS = ("p1", "p1e", "p2", "lat")
# the input and the reference plates, whose clock couplings must match each other as well as their twins'
MATCHED = (("ap", "an"), ("bp", "bn"))
CLOCK_LIMIT_FF = 0.1
TOTAL_LIMIT = 0.02

CAPACITOR = re.compile(r"^c\S*$", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?([fpnum]?)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class SymmetryError(RuntimeError):
    pass


@dataclass(frozen=True)
class Difference:
    """The coupling of one net to a twin against the coupling of its own twin (or itself) to the other twin, in fF."""

    pair: tuple
    net: str
    coupling_ff: tuple
    total_ff: float

    @property
    def difference_ff(self):
        return abs(self.coupling_ff[0] - self.coupling_ff[1])

    @property
    def share(self):
        return self.difference_ff / self.total_ff


@dataclass(frozen=True)
class Report:
    totals_ff: dict
    differences: list
    clocks: tuple
    balance: tuple = ()
    matched: tuple = ()

    def is_clock(self, net):
        return is_clock(net, self.clocks)

    def worst(self, clock_only=False):
        """The largest coupling difference; ties keep the first pair and net in order."""
        chosen = None
        for difference in self.differences:
            if clock_only and not self.is_clock(difference.net):
                continue
            if chosen is None or difference.difference_ff > chosen.difference_ff:
                chosen = difference
        return chosen

    def total_shares(self):
        """Each pair's total capacitances and their difference over the smaller of the two."""
        return {pair: (self.totals_ff[pair[0]], self.totals_ff[pair[1]],
                       abs(self.totals_ff[pair[0]] - self.totals_ff[pair[1]])
                       / min(self.totals_ff[pair[0]], self.totals_ff[pair[1]]))
                for pair in dict.fromkeys(difference.pair for difference in self.differences)}

    def worst_total(self):
        shares = self.total_shares()
        chosen = None
        for pair, (first, second, share) in shares.items():
            if chosen is None or share > shares[chosen][2]:
                chosen = pair
        return chosen, shares[chosen]

    @property
    def met(self):
        return self.clock_difference_ff <= CLOCK_LIMIT_FF and self.worst_total()[1][2] <= TOTAL_LIMIT

    @property
    def clock_difference_ff(self):
        worst = self.worst(clock_only=True)
        return 0.0 if worst is None else worst.difference_ff

    def worst_balance(self):
        """The clock net whose summed coupling to the first matched pair differs most from that to the second, as
        (net, first, second) in fF; ties keep the first net in order."""
        chosen = None
        for net, first, second in self.balance:
            if chosen is None or abs(first - second) > abs(chosen[1] - chosen[2]):
                chosen = (net, first, second)
        return chosen

    def lines(self):
        worst, clock = self.worst(), self.worst(clock_only=True)
        pair, (first, second, share) = self.worst_total()
        found = ["| figure | value | pair | net | couplings |", "| --- | --- | --- | --- | --- |"]
        for label, difference in (("largest coupling difference", worst), ("largest clock coupling difference", clock)):
            if difference is None:
                found.append(f"| {label} | none | | | |")
                continue
            found.append(f"| {label} | {difference.difference_ff:.3f} fF ({100 * difference.share:.2f}% of the "
                         f"net's total) | {'/'.join(difference.pair)} | {difference.net} | "
                         f"{difference.coupling_ff[0]:.3f} and {difference.coupling_ff[1]:.3f} fF |")
        found.append(f"| largest difference of totals | {100 * share:.2f}% | {'/'.join(pair)} | | "
                     f"{first:.3f} and {second:.3f} fF |")
        balance = self.worst_balance()
        if balance is not None:
            net, summed, other = balance
            found.append(f"| largest clock coupling difference between matched pairs | {abs(summed - other):.3f} fF | "
                         f"{' and '.join('/'.join(pair) for pair in self.matched)} | {net} | {summed:.3f} and {other:.3f} fF |")
        return found


def is_clock(net, clocks=CLOCKS):
    """A clock net or one of its buffered phases, such as p1_b for p1."""
    return any(net == clock or net.startswith(f"{clock}_") for clock in clocks)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise SymmetryError(f"{where}: cannot read the value {text!r}")
    number = float(text[:len(text) - len(match.group(1))]) * SCALE[match.group(1).lower()]
    if not math.isfinite(number) or number < 0:
        raise SymmetryError(f"{where}: capacitance {text} is negative or not finite")
    return number


def couplings(path):
    """The capacitance between each pair of nets of an extracted netlist, in fF, keyed by the sorted pair."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SymmetryError(f"{path}: cannot read the extracted netlist ({error})") from None
    found = {}
    subcircuits = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subcircuits += 1
        if not CAPACITOR.match(words[0]):
            continue
        where = f"{path}:{number}"
        if len(words) != 4:
            raise SymmetryError(f"{where}: a capacitor needs two nets and a value, got {line.strip()!r}")
        first, second = words[1].lower(), words[2].lower()
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        found[key] = found.get(key, 0.0) + 1e15 * value(words[3], where)
    if subcircuits != 1:
        raise SymmetryError(f"{path}: holds {subcircuits} subcircuits, and the report reads one extracted cell")
    if not found:
        raise SymmetryError(f"{path}: holds no wiring capacitance")
    return found


def report(path, twins=TWINS, clocks=CLOCKS, matched=MATCHED):
    found = couplings(path)
    nets = sorted({net for key in found for net in key})
    mate = {}
    for first, second in twins:
        mate[first], mate[second] = second, first
    missing = [net for pair in twins for net in pair if net not in nets]
    if missing:
        raise SymmetryError(f"{path}: no wiring capacitance on {', '.join(missing)}")

    def coupling(net, other):
        return found.get(tuple(sorted((net, other))), 0.0)

    totals = {net: sum(capacitance for key, capacitance in found.items() if net in key) for net in nets}
    differences = []
    for first, second in twins:
        for net in nets:
            if net in (first, second):
                continue
            image = mate.get(net, net)
            differences.append(Difference((first, second), net, (coupling(first, net), coupling(second, image)),
                                          min(totals[first], totals[second])))
    balance = []
    if matched:
        first, second = matched
        for net in nets:
            if is_clock(net, clocks):
                balance.append((net, sum(coupling(twin, net) for twin in first),
                                sum(coupling(twin, net) for twin in second)))
    return Report(totals, differences, tuple(clocks), tuple(balance), tuple(matched or ()))
