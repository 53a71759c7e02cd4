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


LEAVES = ("ccii_bias", "ccii_ea", "ccii_input", "ccii_pmirror", "ccii_nmirror")


def _schematic_leaves():
    return "".join(open(os.path.join(ROOT, "cells", f"{c}.spice")).read() for c in LEAVES)


def test_loop_bench_flattens_the_schematic_as_the_top_cell_wires_it():
    cells = loop.subckts(_schematic_leaves())
    ports, body = loop.flat_top(_schematic_leaves())
    assert ports == loop.PORTS
    # every device of every leaf is there once, under the instance's prefix
    top = loop.subckts(open(os.path.join(ROOT, "cells", "tobresonread.spice")).read())["tobresonread"]
    want = set()
    for line in top[1]:
        inst, nodes, model, _ = loop._nodes(line)
        leaf_ports, leaf_body = cells[model]
        conn = dict(zip(leaf_ports, nodes))
        for dev in leaf_body:
            name, dnodes, _, _ = loop._nodes(dev)
            want.add(f"{inst.lower()}_{name}")
            flat = [l for l in body if l.split()[0] == f"{inst.lower()}_{name}"]
            assert len(flat) == 1, name
            got = flat[0].split()[1:1 + len(dnodes)]
            # ports map to the top's nets, inner nets take the prefix
            assert got == [conn.get(n, f"{inst.lower()}_{n}") for n in dnodes], name
    assert {l.split()[0] for l in body} == want


def test_loop_bench_opens_each_loop_on_the_schematic():
    _, body = loop.flat_top(_schematic_leaves())
    opened = loop.open_loops(body)
    changed = [(a, b) for a, b in zip(body, opened) if a != b]
    assert sorted(a.split()[0] for a, _ in changed) == ["xbias_XMKP", "xin_XM4", "xnm_XMG", "xpm_XMF"]
    for a, b in changed:
        ta, tb = a.split(), b.split()
        assert tb[2] in ("gl", "dl", "bl", "kdl") and ta[1] == tb[1] and ta[3:] == tb[3:]


@pytest.fixture(scope="module")
def extracted_top():
    """The flat extraction of the drawn top: the GDS from layout/draw.py, extracted by
    `signoff extract` into build/tests/ (never committed): fingers renumbered, source and
    drain swapped on some, inner nets named xpm_pg and the like."""
    out = os.path.join(ROOT, "build", "tests", "extracted")
    subprocess.run([sys.executable, "layout/draw.py", "build/gds"], cwd=ROOT, check=True,
                   capture_output=True, timeout=300)
    subprocess.run(["signoff", "extract", "signoff/tobresonread_analog.toml", "tobresonread",
                    "--to", out], cwd=ROOT, check=True, capture_output=True, timeout=600)
    return open(os.path.join(out, "tobresonread.spice")).read()


def test_loop_bench_opens_each_loop_on_an_extraction(extracted_top):
    _, body = loop.flat_top(extracted_top)
    opened = loop.open_loops(body)
    moved = {"gl": 0.0, "dl": 0.0, "bl": 0.0, "kdl": 0.0}
    for line in opened:
        tok = line.split()
        if tok[0][0].lower() == "x" and len(tok) > 2 and tok[2] in moved:
            moved[tok[2]] += loop._width([t for t in tok if "=" in t])
    assert moved == pytest.approx({"gl": 80.0, "dl": 120.0, "bl": 120.0, "kdl": 10.0}, rel=0.01)


def test_loop_bench_stops_when_a_finger_is_missing(extracted_top):
    _, body = loop.flat_top(extracted_top)
    # drop one finger of M4 (gate g, x on one side)
    k = next(i for i, l in enumerate(body) if l.split()[0][0].lower() == "x"
             and l.split()[2] == "g" and "x" in l.split()[1:4:2])
    with pytest.raises(RuntimeError, match="pm_deg"):
        loop.open_loops(body[:k] + body[k + 1:])


EPS0, HGT, LEN, GAP = 8.8541878128e-12, 580e-9, 14.5e-6, 650e-9


def _first_order(v):
    """f and Q at V: k_e = eps0 H L V^2 / D^3 (Table I) lowers the spring k0, which gives
    Table IV's 0.34 aF at 2 V; mass and damping fixed, so f and Q go as sqrt(k0 - k_e)."""
    f2 = 1 / (2 * math.pi * math.sqrt(33e3 * 0.34e-18))
    q2 = math.sqrt(33e3 / 0.34e-18) / 40e6
    ke = EPS0 * HGT * LEN * v ** 2 / GAP ** 3
    ke2 = EPS0 * HGT * LEN * 4 / GAP ** 3
    k0 = (EPS0 * HGT * LEN * 2 / GAP ** 2) ** 2 / 0.34e-18 + ke2
    r = math.sqrt((k0 - ke) / (k0 - ke2))
    return f2 * r, q2 * r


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
    f0 = _first_order(vpol)[0]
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


@pytest.mark.parametrize("v", [1, 2, 10])
def test_resonator_follows_the_first_order_softening(v):
    # at 2 V the specification's values: 1/(2 pi sqrt(L C)) = 1.50253 MHz, sqrt(L/C)/R;
    # 1.448 MHz at 10 V
    f, q = _resonance(v)
    f_expect, q_expect = _first_order(v)
    assert f == pytest.approx(f_expect, abs=0.5)      # the sweep's step
    assert q == pytest.approx(q_expect, rel=0.02)
