import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOPS = ["tobresonread"]


def subckt_ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    assert m, f"no .subckt {cell}"
    return m.group(1).split()


def symbol_pins(cell):
    text = (ROOT / "xschem" / f"{cell}.sym").read_text()
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) ", text, re.M)


@pytest.mark.parametrize("cell", TOPS)
def test_symbol_pins_follow_the_subckt(cell):
    assert symbol_pins(cell) == subckt_ports(cell)


@pytest.mark.parametrize("cell", TOPS)
def test_a_schematic_instancing_the_symbol_netlists_to_the_subckt(cell, tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    ports = subckt_ports(cell)
    nets = [f"n_{p}" for p in ports]
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell}.sym}} 0 0 0 0 {{name=xtop}}"]
    text = (ROOT / "xschem" / f"{cell}.sym").read_text()
    for k, (port, net) in enumerate(zip(ports, nets)):
        m = re.search(rf"^B 5 (\S+) (\S+) (\S+) (\S+) \{{name={port} ", text, re.M)
        x = (float(m.group(1)) + float(m.group(3))) / 2
        y = (float(m.group(2)) + float(m.group(4))) / 2
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{k} lab={net}}}")
    (tmp_path / "chip.sch").write_text("\n".join(lines) + "\n")
    (tmp_path / "xschemrc").write_text(f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}\n")
    r = subprocess.run([xschem, "--rcfile", "xschemrc", "-n", "-s", "-q", "-x", "-o", str(tmp_path),
                        "-N", "chip.spice", "chip.sch"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    # xschem 3.4.7 exits with 10 after a batch netlist that it wrote in full
    assert r.returncode in (0, 10), r.stdout + r.stderr
    assert "error" not in (r.stdout + r.stderr).lower(), r.stdout + r.stderr
    netlist = (tmp_path / "chip.spice").read_text()
    call = re.search(r"^xtop\s+(.*)$", netlist, re.M | re.I)
    assert call, netlist
    assert call.group(1).split() == nets + [cell]
    assert f".include {ROOT / 'cells' / cell}.spice" in netlist
    assert not re.search(rf"^\.subckt\s+{cell}\b", netlist, re.M | re.I)
