"""Tests of tobresonread.records on the model alone (no signoff, no ngspice):

- the record's resonance keeps its frequency and Q at 1, 2 and 20 V (design review R6);
- a point at or past pull-in is flagged;
- the tip amplitude at 2 V and -26 dBm is what the mechanics of Table I say (about 0.18
  of the gap), computed here independently of records.py;
- the drive is cut at high bias so that the tip stays at 0.1 of the gap;
- a missing or garbled model-parameter JSON stops the loader.
"""
import json
import math
from pathlib import Path

import pytest

from tobresonread import model, records

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "model_params_tt.json"       # hand-written, plausible tt figures

# the bench resonator at 2 V (benches/resonator.spice) and Table I of the original paper
R2, L2, C2 = 40e6, 33e3, 0.34e-18
EPS0 = 8.8541878128e-12
LEN, HGT, GAP = 14.5e-6, 580e-9, 650e-9
F_EXPECT = 1 / (2 * math.pi * math.sqrt(L2 * C2))
Q_EXPECT = math.sqrt(L2 / C2) / R2


@pytest.fixture(scope="module")
def p():
    return records.load_params(GOOD, "tt")


def test_resonance_stays_put_with_bias(p):
    for v in (1, 2, 20):
        row = records.resonance_point(v, p)
        assert row["f_peak_hz"] == pytest.approx(F_EXPECT, rel=1e-5), v
        # the 50 Ohm source and Zin (under 1 kOhm) load Rres (400 kOhm at 20 V) lightly
        assert row["q"] == pytest.approx(Q_EXPECT, rel=0.005), v


def test_peak_is_measured_on_a_grid_much_finer_than_its_width(p):
    fp, q, lo, hi, grid = records.find_peak(2, records.DRIVE, p)
    assert (hi - lo) / (grid[1] - grid[0]) >= 300
    assert grid[0] < lo < fp < hi < grid[-1]


def test_points_at_and_past_pull_in_are_flagged(p):
    vpi = records.pull_in_v()
    assert vpi == pytest.approx(20.0, abs=0.1)
    for v in (vpi, 21.0):
        assert "pull-in" in records.resonance_point(v, p)["flag"]
    assert records.resonance_point(19, p)["flag"] == "ok"
    rows = records.resonance_record(p)
    assert [r["V"] for r in rows if r["flag"] != "ok"] == [20.0]


def test_tip_at_2v_and_minus_26_dbm_matches_the_mechanics(p):
    # eta = eps0 H L V / D^2; the motional current at series resonance is drive / Rres
    # (the 50 Ohm and Zin add under 1 kOhm to 40 MOhm); x = i / (eta w)
    eta = EPS0 * HGT * LEN * 2.0 / GAP ** 2
    tip = (15.8e-3 / R2) / (eta * 2 * math.pi * F_EXPECT)
    assert tip / GAP == pytest.approx(0.1826, abs=5e-4)
    row = records.resonance_point(2, p, drive=15.8e-3)
    assert row["drive_mv"] == pytest.approx(15.8)
    assert row["tip_over_gap"] == pytest.approx(tip / GAP, rel=1e-3)
    assert "tip" in row["flag"]                   # past 0.1 of the gap: flagged


def test_drive_is_cut_to_hold_the_tip_at_a_tenth_of_the_gap(p):
    low = records.resonance_point(1, p)
    assert low["drive_mv"] == pytest.approx(15.8)  # 0.09 of the gap at -26 dBm: kept
    assert low["tip_over_gap"] < 0.1
    for v in (2, 10, 19):
        row = records.resonance_point(v, p)
        assert row["tip_over_gap"] == pytest.approx(0.1, rel=1e-4), v
        # the tip goes as V x drive at a fixed Q: the drive falls as 1/V
        assert row["drive_mv"] == pytest.approx(15.8 * 0.1 / (0.1826 * v / 2), rel=5e-3), v
        assert row["flag"] == "ok"


def test_peak_output_at_2v_and_minus_26_dbm_is_the_transimpedance_times_the_current(p):
    # 15.8 mV / 40 MOhm = 0.395 nA (plus feed-through) through |Zt(1.5 MHz)|
    row = records.resonance_point(2, p, drive=15.8e-3)
    zt = abs(complex(model.transimpedance(F_EXPECT, p)))
    assert row["peak_uv"] == pytest.approx(15.8e-3 / R2 * zt * 1e6, rel=0.03)


def test_loader_reads_the_good_case():
    p = records.load_params(GOOD, "tt")
    assert isinstance(p, model.Params) and p.corner == "tt"
    assert p.c_x >= records.C_PAD + records.C_CANT


def _case(tmp_path, text):
    path = tmp_path / "model_params.json"
    path.write_text(text)
    return path


def _edited(**change):
    d = json.loads(GOOD.read_text())
    d.update(change)
    return json.dumps(d)


def test_loader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(records.RecordsError, match="missing"):
        records.load_params(tmp_path / "model_params.json", "tt")


@pytest.mark.parametrize("text", [
    (CASES / "model_params_garbled.json").read_text(),   # cut mid-object
    "",
    "[1, 2, 3]",
    _edited(a0="high"),
    _edited(gm4=float("nan")),
    _edited(m_ratio=-10.0),
    _edited(pm=[1e9, 0.7]),
    _edited(nosuch=1.0),
    _edited(corner="ff_hot"),
])
def test_loader_fails_on_garbled_parameters(tmp_path, text):
    with pytest.raises(records.RecordsError, match="garbled"):
        records.load_params(_case(tmp_path, text), "tt")


def test_loader_fails_on_a_missing_field(tmp_path):
    d = json.loads(GOOD.read_text())
    del d["pm"]
    with pytest.raises(records.RecordsError, match="garbled"):
        records.load_params(_case(tmp_path, json.dumps(d)), "tt")


def test_bench_params_fail_when_the_bench_left_nothing(tmp_path):
    with pytest.raises(records.RecordsError, match="missing"):
        records.bench_params(("tt",), run=False, out=str(tmp_path))


def test_main_exits_1_on_garbled_parameters(tmp_path, capsys):
    rc = records.main(["--params", str(CASES / "model_params_garbled.json"),
                       "--docs", str(tmp_path), "--no-transistor"])
    assert rc == 1
    assert "garbled" in capsys.readouterr().err


def test_loader_takes_zero_noise_and_defaults_for_absent_optional_fields(tmp_path):
    d = json.loads(GOOD.read_text())
    d["en_ea"] = 0.0
    p = records.load_params(_case(tmp_path, json.dumps(d)), "tt")
    assert p.en_ea == 0.0
