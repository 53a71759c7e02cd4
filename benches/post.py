import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tobresonread import measure  # noqa: E402


def ac(d):
    # v(z) with Ix = 1 A is the transimpedance: its bandwidth against its value at
    # 100 kHz; for the datasheet, its value at 1.5 MHz and its largest rise over 100 kHz
    f, y = measure.read_complex(os.path.join(d, "ac_z.dat"))
    bw = measure.bandwidth_3db(f, y, 1e5)
    print(f"bw_mhz = {bw / 1e6:.6g}")
    print(f"zt_kohm = {abs(measure.value_at(f, y, 1.5e6)) / 1e3:.6g}")
    ref = abs(measure.value_at(f, y, 1e5))
    print(f"peaking_db = {20 * np.log10(np.max(np.abs(y[f >= 1e5])) / ref):.6g}")


def thd(d):
    t = measure.read_table(os.path.join(d, "thd_z.dat"), 2)
    print(f"thd_db = {measure.thd_db(t[:, 0], t[:, 1], 1.5e6, nharm=9, periods=10):.6g}")


def mirror(d, name):
    # -3 dB point of a mirror's current transfer against its value at 10 kHz
    f, y = measure.read_complex(os.path.join(d, "blk_mirror.dat"))
    print(f"{name}_pole_mhz = {measure.bandwidth_3db(f, y, 1e4) / 1e6:.6g}")


if __name__ == "__main__":
    bench = sys.argv[1]
    try:
        {"ac": ac, "thd": thd,
         "blk_pmirror": lambda d: mirror(d, "pm"),
         "blk_nmirror": lambda d: mirror(d, "nm")}[bench](os.environ["SIGNOFF_DIR"])
    except measure.MeasureError as exc:
        print(f"post {bench}: {exc}", file=sys.stderr)
        sys.exit(1)
