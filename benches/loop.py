"""loop bench: phase margins of the x loop and of the two mirrors' local loops, by Tian's
method, with the pad and the resonator (driver behind 50 Ohm, Vbias - Vref = 2 V) attached.

A deck cannot open a net inside a cell, so this command writes its own deck from the
netlist that signoff supplies ($SIGNOFF_NETLIST, after $SIGNOFF_HEADER):
- the five leaves are wired as cells/tobresonread.spice wires them (tests/test_benches.py
  compares the two), with g split into g (EA output) and gl (M4's gate);
- copies of ccii_pmirror and ccii_nmirror with their local loop opened at a follower's gate
  (MF's gate from d, MG's gate from b), the two ends brought out as ports.
Each loop gets Tian's probe: Vt in series (driver side -, load side +) and It into the load
side. Tv = -v(driver)/v(load) with Vt alone; Ti = i_y/(It - i_y) with It alone, i_y the
current back through Vt; T = (Tv Ti - 1)/(Tv + Ti + 2); PM = 180 + angle(T) at |T| = 1.
Prints pm_deg, ugf_mhz, pm_pmirror_deg, pm_nmirror_deg; exits 1 if any step fails.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tobresonread import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the top cell's wiring, vss = 0, with the three loops opened (kept alike with the top cell)
WIRING = """\
xbias vdd 0 ibias x r nb ncas pb rb ia ccii_bias
xea   vdd 0 y x g pb nb ncas ccii_ea
xin   0 x gl d ccii_input
xpm   vdd 0 d r nb dl ccii_pmirror_open
xnm   vdd 0 r z zret ncas nb ia rb b bl ccii_nmirror_open
"""

# (figure, driver-side node, load-side node)
PROBES = (("pm_deg", "g", "gl"), ("pm_pmirror_deg", "d", "dl"), ("pm_nmirror_deg", "b", "bl"))


def open_loop(netlist, cell, device, gate, extra):
    """A copy of `cell` named CELL_open in which `device`'s gate net `gate` becomes
    `gate`l, with `extra` ports (the two ends) added to the subcircuit line."""
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends\b[^\n]*", netlist)
    if not m:
        raise RuntimeError(f"no subcircuit {cell} in the netlist")
    ports, body = m.group(1).split(), m.group(2)
    line = re.search(rf"(?im)^{device}\s+(\S+)\s+(\S+)\s+(.*)$", body)
    if not line or line.group(2).lower() != gate:
        raise RuntimeError(f"{cell}: no device {device} with its gate on {gate} to open")
    body = body[:line.start()] + f"{device} {line.group(1)} {gate}l {line.group(3)}" + body[line.end():]
    return f".subckt {cell}_open {' '.join(ports + extra)}{body}.ends {cell}_open\n"


def deck(header, netlist_path, vdd):
    """The loop deck: the supplied netlist, the opened mirrors, the wiring and the probes."""
    netlist = open(netlist_path).read()
    opened = open_loop(netlist, "ccii_pmirror", "XMF", "d", ["dl"])
    opened += open_loop(netlist, "ccii_nmirror", "XMG", "b", ["b", "bl"])
    probes, runs, lets = [], [], []
    for k, (_, drv, load) in enumerate(PROBES):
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
        WIRING, *probes,
        f".include {os.path.join(ROOT, 'benches', 'resonator.spice')}",
        "Vdrv vd 0 dc 2.5", "Rs vd drv 50", "Xres drv x 0 resonator vpol=2",
        "Cpad x 0 1p", "Cl z 0 2p",
        ".control", "set num_threads=1", "set numdgt=12", *runs, *lets, ".endc", ".end", ""])


def main():
    work = os.environ["SIGNOFF_DIR"]
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"])
    path = os.path.join(work, "loop.sp")
    with open(path, "w") as fh:
        fh.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "loop.log"), "w") as fh:
        fh.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*error", run.stdout + run.stderr):
        raise RuntimeError("ngspice failed; see loop.log")
    for k, (fig, _, _) in enumerate(PROBES):
        pm, ugf = measure.phase_margin(*measure.read_complex(os.path.join(work, f"loop_{k}.dat")))
        print(f"{fig} = {pm:.6g}")
        if fig == "pm_deg":
            print(f"ugf_mhz = {ugf / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.MeasureError, OSError, KeyError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        sys.exit(1)
