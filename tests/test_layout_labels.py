import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
GDS = ROOT / "build" / "gds" / "comparator.gds"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

PORTS = "vinp vinn refp refn p1 p1e p2 lat outp outn ibias vdd vss".split()
INTERNAL_NETS = "xp xn dp dn ap an bp bn tail sp sn".split()
METALS = {"metal1", "metal2", "metal3", "metal4", "metal5"}

# Magic prints each selected label as "text layer cell"; the cell is empty
# for a label drawn in the top cell itself.
LABEL_SCRIPT = """\
crashbackups stop
drc off
if {{[catch {{
    gds read {gds}
    load comparator
    select top cell
    select area labels
    set labels [lindex [what -list] 1]
    foreach item $labels {{
        lassign $item text layer cell
        if {{$cell eq ""}} {{
            set cell -
        }}
        puts "LABEL $text $layer $cell"
    }}
    puts "LABELS [llength $labels]"
}} err]}} {{
    puts stderr $err
    exit 1
}}
quit -noprompt
"""


def read_labels(gds, folder):
    script = folder / "labels.tcl"
    script.write_text(LABEL_SCRIPT.format(gds=gds))
    home = folder / "home"
    home.mkdir()
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
        cwd=folder, env=dict(os.environ, HOME=str(home)), timeout=600,
    )
    assert result.returncode == 0, result.stderr
    labels = []
    count = None
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["LABEL"]:
            assert len(words) == 4, f"unparsed label line {line!r}"
            labels.append((words[1], words[2], "" if words[3] == "-" else words[3]))
        elif words[:1] == ["LABELS"]:
            count = int(words[1])
    assert count is not None, "Magic stopped before listing the labels"
    assert count == len(labels)
    return labels


def unlabelled_ports(labels, ports):
    found = {text for text, layer, cell in labels if layer in METALS and cell == ""}
    return [port for port in ports if port not in found]


def test_every_port_is_labelled_on_metal_in_the_top_cell(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing; run make layout first"
    labels = read_labels(GDS, tmp_path)
    assert unlabelled_ports(labels, PORTS) == []


def test_internal_nets_carry_labels_for_probes(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing; run make layout first"
    labels = read_labels(GDS, tmp_path)
    assert unlabelled_ports(labels, INTERNAL_NETS) == []


def test_a_missing_port_is_reported():
    labels = [(port, "metal2", "") for port in PORTS if port != "p1e"]
    assert unlabelled_ports(labels, PORTS) == ["p1e"]


def test_a_port_on_local_interconnect_is_reported():
    labels = [(port, "metal2", "") for port in PORTS if port != "vss"]
    labels.append(("vss", "locali", ""))
    assert unlabelled_ports(labels, PORTS) == ["vss"]
