"""The guard-ring rule deck, run in KLayout batch mode, and its marker report."""

import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CATEGORIES = ("ring", "tap", "licon", "li", "mcon", "met1")
RULES = "rules/guard_ring.drc"

# A run of the deck on the comparator takes about 3 s; the limit only
# catches a hung KLayout.
TIMEOUT = 600


class GuardRingError(RuntimeError):
    pass


def run_deck(layout, report, rules=RULES, klayout="klayout"):
    layout, report, rules = Path(layout), Path(report), Path(rules)
    if not rules.is_file():
        raise GuardRingError(f"{rules}: no such rule deck")
    if not layout.is_file():
        raise GuardRingError(f"{layout}: no such layout")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    command = [
        klayout, "-b", "-r", str(rules.resolve()),
        "-rd", f"input={layout.resolve()}",
        "-rd", f"report={report.resolve()}",
    ]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise GuardRingError(f"{klayout}: not found") from None
    except subprocess.TimeoutExpired:
        raise GuardRingError(f"klayout did not finish {rules} on {layout} within {TIMEOUT} s") from None

    output = (result.stdout + result.stderr).splitlines()
    errors = [line.removeprefix("ERROR: ") for line in output if line.startswith("ERROR")]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else (output[-1] if output else "no output")
        raise GuardRingError(f"klayout stopped with exit status {result.returncode} on {layout}: {reason}")
    return read_report(report)


def read_report(path):
    """Return the marker values of each category of a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no report was written")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise GuardRingError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise GuardRingError(f"{path}: not a report database (root element {root.tag})")

    names = [category.findtext("name", "").strip() for category in root.iterfind("categories/category")]
    missing = [name for name in CATEGORIES if name not in names]
    if missing:
        raise GuardRingError(f"{path}: no category {', '.join(missing)}, so the deck did not finish")
    items = root.find("items")
    if items is None:
        raise GuardRingError(f"{path}: no items section")

    markers = {name: [] for name in CATEGORIES}
    for number, item in enumerate(items.iterfind("item"), 1):
        category = item.findtext("category", "").strip().strip("'\"")
        if category not in markers:
            raise GuardRingError(f"{path}: item {number} has the unknown category {category!r}")
        values = [value.text.strip() for value in item.iterfind("values/value") if value.text and value.text.strip()]
        if not values:
            raise GuardRingError(f"{path}: item {number} ({category}) has no shape")
        markers[category].append(values[0])
    return markers
