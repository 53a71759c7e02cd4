import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tobresonread import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "tobresonread"
PORTS = ["vdd", "vss", "ibias", "y", "x", "z", "zret"]

# a deck cannot open a net inside a cell, so the loops are opened here by connection in
# the flat netlist signoff supplies: (figure, driver side, load side, gate net, nets on the
# device's two sides, width that must move in um); tian's probe on each
LOOPS = (
    ("pm_deg", "g", "gl", "g", {"x"}, 80.0),
    ("pm_pmirror_deg", "d", "dl", "d", {"vdd", "xpm_pg"}, 120.0),
    ("pm_nmirror_deg", "xnm_b", "bl", "xnm_b", {"vdd", "xnm_ng"}, 120.0),
    ("pm_kd_deg", "xbias_kd", "kdl", "xbias_kd", {"xbias_kn", "xbias_kt"}, 10.0),
)


def lines_of(text):
    """SPICE lines with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckts(text):
    """name -> (ports, body lines) of every .subckt in the text."""
    cells, cur = {}, None
    for s in lines_of(text):
        tok = s.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = (tok[1].lower(), [t.lower() for t in tok[2:] if "=" not in t], [])
        elif key == ".ends" and cur:
            cells[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur:
            cur[2].append(s)
    return cells


def _nodes(line):
    """(name, nodes, model, params) of an X line: params are the k=v tokens."""
    tok = line.split()
    plain = [t for t in tok[1:] if "=" not in t]
    return tok[0], [t.lower() for t in plain[:-1]], plain[-1].lower(), [t for t in tok[1:] if "=" in t]


def flatten(cells, name, prefix="", conn=None):
    """The flat body of subcircuit `name`: lines of devices and elements whose nets are
    the ports as connected (conn) or prefix_net for inner ones."""
    ports, body = cells[name]
    conn = conn or {p: p for p in ports}

    def net(n):
        n = n.lower()
        if n == "0" or n in conn:
            return conn.get(n, n)
        return f"{prefix}_{n}" if prefix else n

    out = []
    for s in body:
        tok = s.split()
        kind = tok[0][0].lower()
        if kind == "x":
            inst, nodes, model, params = _nodes(s)
            mapped = [net(n) for n in nodes]
            if model in cells:
                sub_ports = cells[model][0]
                sub = f"{prefix}_{inst.lower()}" if prefix else inst.lower()
                out += flatten(cells, model, sub, dict(zip(sub_ports, mapped)))
            else:
                dev = f"{prefix}_{inst}" if prefix else inst
                out.append(" ".join([dev] + mapped + [model] + params))
        elif kind in "rcl":
            # the element letter stays first (R, C, L), the prefix follows it
            dev = f"{tok[0][0]}{prefix}_{tok[0][1:]}" if prefix else tok[0]
            out.append(" ".join([dev, net(tok[1]), net(tok[2])] + tok[3:]))
        elif kind in "vie":
            raise RuntimeError(f"{name}: source {tok[0]} in a cell: not expected")
        else:
            out.append(s)
    return out


def flat_top(netlist_text):
    """Ports and flat body of the top: the extraction's own, or the schematic's leaves joined
    as cells/tobresonread.spice joins them."""
    cells = subckts(netlist_text)
    if TOP not in cells:
        top = subckts(open(os.path.join(ROOT, "cells", f"{TOP}.spice")).read())[TOP]
        cells[TOP] = top
    ports = cells[TOP][0]
    if ports != PORTS:
        raise RuntimeError(f"{TOP} has ports {ports}, expected {PORTS}")
    return ports, flatten(cells, TOP)


def _width(params):
    for p in params:
        k, v = p.split("=", 1)
        if k.lower() == "w":
            return float(v)
    raise RuntimeError("a device with no w")


def open_loops(body):
    """The flat body with each loop opened at its device's gates; checks the moved widths.
    Returns the new body lines."""
    out, moved = [], {fig: 0.0 for fig, *_ in LOOPS}
    for s in body:
        if s[0].lower() != "x":
            out.append(s)
            continue
        inst, nodes, model, params = _nodes(s)
        if len(nodes) == 4 and "fet" in model:
            d, g, src, b = nodes
            for fig, _, load, gate, sides, _w in LOOPS:
                if g == gate and (sides <= {d, src}):
                    nodes = [d, load, src, b]
                    moved[fig] += _width(params)
                    break
        out.append(" ".join([inst] + nodes + [model] + params))
    for fig, _, _, gate, _, w in LOOPS:
        if abs(moved[fig] - w) > 0.01 * w:
            raise RuntimeError(f"{fig}: moved {moved[fig]:g} um of gates off {gate}, expected {w:g}")
    return out


def deck(header, netlist_path, vdd, cpad="1p"):
    """The loop deck: the supplied netlist, the opened flat top, the probes."""
    ports, body = flat_top(open(netlist_path).read())
    extra = []
    for _, drv, load, *_ in LOOPS:
        extra += [drv, load]
    opened = "\n".join([f".subckt {TOP}_open {' '.join(ports + extra)}", *open_loops(body),
                        f".ends {TOP}_open", ""])
    probes, runs, lets = [], [], []
    for k, (_, drv, load, *_rest) in enumerate(LOOPS):
        probes += [f"Vt{k} {load} {drv} dc 0 ac 0", f"It{k} 0 {load} dc 0 ac 0"]
        runs += [f"alter Vt{k} acmag=1", "ac dec 50 1 1e10", f"alter Vt{k} acmag=0",
                 f"alter It{k} acmag=1", "ac dec 50 1 1e10", f"alter It{k} acmag=0"]
        a, b = f"ac{2 * k + 1}", f"ac{2 * k + 2}"
        lets += [f"let tv{k} = -{a}.v({drv})/{a}.v({load})",
                 f"let iy{k} = {b}.i(Vt{k})",
                 f"let ti{k} = iy{k}/(1 - iy{k})",
                 f"let t{k} = (tv{k}*ti{k} - 1)/(tv{k} + ti{k} + 2)",
                 f"wrdata loop_{k}.dat t{k}"]
    return "\n".join([
        "* loop bench (written by benches/loop.py)",
        f".include {header}", f".include {netlist_path}", opened,
        f"Vdd vdd 0 {vdd}", "Iref vdd ibias 10u", "Vy y 0 0.5", "Vzr vdd zret 0",
        f"X1 vdd 0 ibias y x z zret {' '.join(extra)} {TOP}_open", *probes,
        f".include {os.path.join(ROOT, 'benches', 'resonator.spice')}",
        "Vdrv vd 0 dc 2.5", "Rs vd drv 50", "Xres drv x 0 resonator vpol=2",
        f"Cpad x 0 {cpad}", "Cl z 0 2p",
        ".control", "set num_threads=1", "set numdgt=12", *runs, *lets, ".endc", ".end", ""])


def main():
    work = os.environ["SIGNOFF_DIR"]
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"],
                os.environ.get("SIGNOFF_CPAD", "1p"))
    path = os.path.join(work, "loop.sp")
    with open(path, "w") as fh:
        fh.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "loop.log"), "w") as fh:
        fh.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*error", run.stdout + run.stderr):
        raise RuntimeError("ngspice failed; see loop.log")
    for k, (fig, *_rest) in enumerate(LOOPS):
        pm, ugf = measure.phase_margin(*measure.read_complex(os.path.join(work, f"loop_{k}.dat")))
        print(f"{fig} = {pm:.6g}")
        if fig == "pm_deg":
            print(f"ugf_mhz = {ugf / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.MeasureError, OSError, KeyError, ValueError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        sys.exit(1)
