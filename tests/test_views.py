"""Integration views of the macro."""

import json
import re
import subprocess

from conftest import ROOT

SYMBOL = ROOT / "views" / "digrail.sym"
BLACKBOX = ROOT / "views" / "digrail.sv"


def subcircuit_ports():
    """Port order of the top cell's subcircuit."""
    text = (ROOT / "cells" / "digrail.spice").read_text()
    match = re.search(r"^\.subckt\s+digrail\s+(.*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    assert match, "cells/digrail.spice has no .subckt digrail"
    return match.group(1).split()


def symbol_pins():
    """Pin names and centres of the symbol, in the order of its file."""
    pins = []
    for line in SYMBOL.read_text().splitlines():
        match = re.match(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\w+)", line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
            pins.append((match.group(5), (x0 + x1) / 2, (y0 + y1) / 2))
    return pins


def test_symbol_netlists_in_port_order(tmp_path):
    # Schematic with one instance and a distinct net on each pin
    lines = ["v {xschem version=3.4.7 file_version=1.2}", f"C {{{SYMBOL}}} 0 0 0 0 {{name=x1}}"]
    for index, (name, x, y) in enumerate(symbol_pins()):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab=net_{name}}}")
    schematic = tmp_path / "top.sch"
    schematic.write_text("\n".join(lines) + "\n")

    print("test_views: netlisting a schematic with the symbol in xschem", flush=True)
    subprocess.run(["xschem", "-q", "-x", "-n", "-s", "-o", str(tmp_path), "-N", "top.spice", str(schematic)],
                   check=True, capture_output=True, timeout=60)
    netlist = (tmp_path / "top.spice").read_text()
    instances = [line.split() for line in netlist.splitlines() if line.lower().startswith("x1 ")]
    assert len(instances) == 1, netlist
    assert instances[0][1:] == [f"net_{port}" for port in subcircuit_ports()] + ["digrail"]
    assert ".subckt digrail" not in netlist.lower(), "the symbol must not write an empty subcircuit"


def test_blackbox_has_the_subcircuit_ports(tmp_path):
    print("test_views: reading the blackbox in Yosys", flush=True)
    output = tmp_path / "blackbox.json"
    subprocess.run(["yosys", "-q", "-p", f"read_verilog -sv {BLACKBOX}; hierarchy -top digrail; write_json {output}"],
                   check=True, capture_output=True, timeout=60)
    module = json.loads(output.read_text())["modules"]["digrail"]
    assert int(module["attributes"]["blackbox"], 2) == 1
    assert list(module["ports"]) == subcircuit_ports()
    assert {port["direction"] for port in module["ports"].values()} == {"inout"}
