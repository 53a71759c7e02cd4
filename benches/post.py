"""Post scripts of the ac, thd and loop benches: read what the deck wrote in $SIGNOFF_DIR
and print the remaining figures with tobresonread.measure. Any MeasureError exits 1, so a
broken or short record never gives a figure."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tobresonread import measure  # noqa: E402


def _complex(path, ncols):
    t = measure.read_table(path, ncols)
    return t[:, 0], t[:, 1::3] + 1j * t[:, 2::3]


def ac(d):
    # bandwidth of the transimpedance v(z)/Ix against its value at 100 kHz
    f, y = _complex(os.path.join(d, "ac_z.dat"), 3)
    bw = measure.bandwidth_3db(f, y[:, 0], 1e5)
    print(f"bw_mhz = {bw / 1e6:.6g}")


def thd(d):
    t = measure.read_table(os.path.join(d, "thd_z.dat"), 2)
    print(f"thd_db = {measure.thd_db(t[:, 0], t[:, 1], 1.5e6, nharm=9, periods=10):.6g}")


def _local_loop(f, v):
    """A loop closed through an integrating node: the injected current returns
    H = T/(1 + T) with H(0) = 1; H is the controlling voltage normalised at the first
    (1 Hz) point, so T = H/(1 - H) from the second point on."""
    h = v / v[0]
    return f[1:], h[1:] / (1.0 - h[1:])


def loop(d):
    f, t = _complex(os.path.join(d, "loop_ea.dat"), 3)
    pm, ugf = measure.phase_margin(f, t[:, 0])
    print(f"pm_deg = {pm:.6g}")
    print(f"ugf_mhz = {ugf / 1e6:.6g}")
    f, v = _complex(os.path.join(d, "loop_pm.dat"), 3)
    pm, _ = measure.phase_margin(*_local_loop(f, v[:, 0]))
    print(f"pm_pmirror_deg = {pm:.6g}")
    f, t = _complex(os.path.join(d, "loop_nm.dat"), 3)
    pm, _ = measure.phase_margin(f, t[:, 0])
    print(f"pm_nmirror_deg = {pm:.6g}")


if __name__ == "__main__":
    bench = sys.argv[1]
    try:
        {"ac": ac, "thd": thd, "loop": loop}[bench](os.environ["SIGNOFF_DIR"])
    except measure.MeasureError as exc:
        print(f"post {bench}: {exc}", file=sys.stderr)
        sys.exit(1)
