"""Checks on the project's own bench files (not on signoff):

- the loop bench wires the five leaves exactly as the top cell does, but for its probes:
  g split into g (error amplifier side) and gl (M4's gate), and the two mirrors replaced
  by their opened copies, which bring out the ends of their local loops;
- the bench resonator keeps its frequency and Q when the coupling is scaled with
  Vbias - Vref (design review R6), simulated with ngspice at 1, 2 and 20 V.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from tobresonread import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402  (benches/loop.py)


def _instances(text, names):
    """Instance lines x<name> of the given names: name -> list of nodes and the cell."""
    out = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() in names:
            out[tok[0].lower()] = tok[1:]
    return out


def test_loop_bench_wiring_matches_top_cell():
    names = {"xbias", "xea", "xin", "xpm", "xnm"}
    top = open(os.path.join(ROOT, "cells", "tobresonread.spice")).read()
    body = re.search(r"^\.subckt tobresonread .*?^\.ends", top, re.S | re.M).group(0)
    want = _instances(body, names)
    got = _instances(loop.WIRING, names)
    assert set(want) == names and set(got) == names
    for name in names:
        nodes = ["0" if n == "vss" else n for n in want[name]]
        if name == "xin":      # the probe: M4's gate is gl on the load side of Vt
            nodes = ["gl" if n == "g" else n for n in nodes]
        if name == "xpm":      # opened copy: MF's gate brought out as dl
            nodes = nodes[:-1] + ["dl", "ccii_pmirror_open"]
        if name == "xnm":      # opened copy: MA's drain b and MG's gate bl brought out
            nodes = nodes[:-1] + ["b", "bl", "ccii_nmirror_open"]
        assert got[name] == nodes, name


def test_loop_bench_opens_each_mirror_at_its_follower():
    text = "".join(open(os.path.join(ROOT, "cells", f"{c}.spice")).read()
                   for c in ("ccii_pmirror", "ccii_nmirror"))
    pm = loop.open_loop(text, "ccii_pmirror", "XMF", "d", ["dl"])
    nm = loop.open_loop(text, "ccii_nmirror", "XMG", "b", ["b", "bl"])
    assert re.search(r"(?m)^\.subckt ccii_pmirror_open vdd vss d r nb dl$", pm)
    assert re.search(r"(?m)^XMF vdd dl pg ", pm)
    assert re.search(r"(?m)^\.subckt ccii_nmirror_open vdd vss r z zret ncas nb pb rb b bl$", nm)
    assert re.search(r"(?m)^XMG vdd bl ng ", nm)
    # every other line of the cell's body is kept as it is
    orig = re.search(r"(?ms)^\.subckt ccii_pmirror .*?$(.*?)^\.ends", text).group(1)
    opened = re.search(r"(?ms)^\.subckt ccii_pmirror_open .*?$(.*?)^\.ends", pm).group(1)
    diff = [(a, b) for a, b in zip(orig.splitlines(), opened.splitlines()) if a != b]
    assert len(orig.splitlines()) == len(opened.splitlines())
    assert [a.split()[0] for a, _ in diff] == ["XMF"]


def _resonance(vpol):
    """Series resonance and Q of the bench resonator's motional branch, from an ngspice
    sweep in 0.5 Hz steps across the peak (the cantilever held at AC ground)."""
    # the deck is a self-made input (tests/cases/); its output goes under build/, which
    # is not committed; both paths are relative to the project's root, where ngspice runs
    os.makedirs(CASES, exist_ok=True)
    os.makedirs(os.path.join(ROOT, "build", "tests"), exist_ok=True)
    out_rel = f"build/tests/resonator_v{vpol}.dat"
    out = os.path.join(ROOT, out_rel)
    deck = os.path.join(CASES, f"resonator_v{vpol}.sp")
    f0 = 1 / (2 * math.pi * math.sqrt(33e3 * 0.34e-18))
    with open(deck, "w") as fh:
        fh.write(f"""* bench resonator at Vbias - Vref = {vpol} V (written by tests/test_benches.py)
.include benches/resonator.spice
Vd drv 0 dc 0 ac 1
Vc cant 0 0
Xr drv cant 0 resonator vpol={vpol}
.control
set num_threads=1
set numdgt=12
ac lin 6001 {f0 - 1500:.3f} {f0 + 1500:.3f}
wrdata {out_rel} i(Vc)
.endc
.end
""")
    if os.path.exists(out):
        os.remove(out)
    subprocess.run(["ngspice", "-b", deck], cwd=ROOT, check=True, capture_output=True,
                   timeout=120)
    f, i = measure.read_complex(out)
    # the motional branch alone: the fixed 275 aF feed-through current jwC V (V = 1) is
    # taken off, since near 1 V its anti-resonance lies within a bandwidth of the peak
    y = np.abs(i - 2j * math.pi * f * 275e-18)
    k = int(np.argmax(y))
    half = y[k] / math.sqrt(2)
    lo = np.interp(half, y[:k + 1], f[:k + 1])            # rising side
    hi = np.interp(half, y[k:][::-1], f[k:][::-1])        # falling side
    return f[k], f[k] / (hi - lo)


def test_resonator_frequency_and_q_stay_put_with_bias():
    # expected from the specification's values at 2 V: f = 1/(2 pi sqrt(L C)),
    # Q = sqrt(L/C)/R, at every bias once the coupling is scaled
    f_expect = 1 / (2 * math.pi * math.sqrt(33e3 * 0.34e-18))
    q_expect = math.sqrt(33e3 / 0.34e-18) / 40e6
    results = {v: _resonance(v) for v in (1, 2, 20)}
    for v, (f, q) in results.items():
        assert f == pytest.approx(f_expect, rel=2e-4), v
        assert q == pytest.approx(q_expect, rel=0.02), v
