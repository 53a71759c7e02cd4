import os
import sys

import numpy as np

FULL_SCALE_MV = (10.0, 2.0, 0.33)
STEP_CODES = (1023, 900, 700, 668, 512)


def amplitudes(path, codes):
    """Amplitudes at the codes of each sweep written to path, in order. wrdata writes the
    sweep's scale, twice as long as the amplitude (i low, then high), so each block holds
    the codes twice and only its first half is read."""
    data = np.loadtxt(path, ndmin=2)
    out, row = [], 0
    for block in codes:
        if row + 2 * len(block) > len(data):
            raise ValueError(f"{path}: {len(data)} rows, too few for the sweeps")
        scale = data[row:row + len(block), 0]
        if not np.array_equal(scale, np.array(block, dtype=float)):
            raise ValueError(f"{path}: codes {scale} where {block} were swept")
        out += list(data[row:row + len(block), 1])
        row += 2 * len(block)
    if row != len(data):
        raise ValueError(f"{path}: {len(data) - row} rows left over")
    return np.array(out)


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    full = amplitudes(os.path.join(work, "sweep_0.dat"), [list(range(1024))])
    lsb = (full[1023] - full[0]) / 1023
    steps = np.diff(full) / lsb
    dnl = steps - 1
    inl = (full - full[0]) / lsb - np.arange(1024)
    print(f"fs0_mv = {1e3 * full[1023]:.6g}")
    print(f"dnl0_lsb = {np.max(np.abs(dnl)):.6g}")
    print(f"inl0_lsb = {np.max(np.abs(inl)):.6g}")
    print(f"step_min0_lsb = {np.min(steps):.6g}")
    for code in STEP_CODES:
        print(f"step_{code}_pct = {100 * (full[code] - full[code - 1]) / full[code]:.6g}")

    # codes 0, 31 and 32, ..., 991 and 992, 1023
    blocks = [[0]] + [[32 * k - 1, 32 * k] for k in range(1, 32)] + [[1023]]
    codes = [c for block in blocks for c in block]
    for rng in (1, 2):
        amp = amplitudes(os.path.join(work, f"sweep_{rng}.dat"), blocks)
        lsb = (amp[-1] - amp[0]) / 1023
        edge = (amp[2:-1:2] - amp[1:-1:2]) / lsb
        inl = (amp[1:-1] - amp[0]) / lsb - np.array(codes[1:-1])
        print(f"fs{rng}_mv = {1e3 * amp[-1]:.6g}")
        print(f"dnl{rng}_lsb = {np.max(np.abs(edge - 1)):.6g}")
        print(f"inl{rng}_lsb = {np.max(np.abs(inl)):.6g}")
        print(f"step_min{rng}_lsb = {np.min(edge):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as exc:
        print(f"blk_osc_dac: {exc}", file=sys.stderr)
        sys.exit(1)
