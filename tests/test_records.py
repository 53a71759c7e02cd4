"""Tests of tobresonread.records on the model alone (no signoff, no ngspice):

- the record's resonance follows the first-order softening f_mech sqrt(1 - k_e/k0) at 1,
  2 and 10 V, computed here from Table I and the bench's values at 2 V; exactly the
  bench's values at 2 V;
- points near and past pull-in, and where the static deflection moves f, are flagged;
- the tip amplitude at 2 V and -26 dBm is what the mechanics of Table I say (about 0.18
  of the gap), computed here independently of records.py;
- the drive is cut at high bias so that the tip stays at 0.1 of the gap;
- the loader refuses a missing or garbled parameter file, and one without any one of
  the model's fields (tests/cases/model_params_without/, written here from the good case).
"""
import dataclasses
import json
import math
from pathlib import Path

import pytest

from tobresonread import model, records, resonator

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "model_params_tt.json"       # the model bench's output at tt
WITHOUT = CASES / "model_params_without"
FIELDS = [f.name for f in dataclasses.fields(model.Params)]

# the bench resonator at 2 V (benches/resonator.spice) and Table I of the original paper
R2, L2, C2 = 40e6, 33e3, 0.34e-18
EPS0 = 8.8541878128e-12
LEN, HGT, GAP = 14.5e-6, 580e-9, 650e-9
F2 = 1 / (2 * math.pi * math.sqrt(L2 * C2))
Q2 = math.sqrt(L2 / C2) / R2


def first_order(v):
    """f and Q at V from the parallel plate: k_e = eps0 H L V^2 / D^3; the bench's
    0.34 aF at 2 V is eta^2 / (k0 - k_e(2 V)); mass and damping fixed, so f and Q go as
    sqrt(k0 - k_e)."""
    ke = EPS0 * HGT * LEN * v ** 2 / GAP ** 3
    ke2 = EPS0 * HGT * LEN * 4 / GAP ** 3
    k0 = (EPS0 * HGT * LEN * 2 / GAP ** 2) ** 2 / C2 + ke2
    r = math.sqrt((k0 - ke) / (k0 - ke2))
    return F2 * r, Q2 * r


@pytest.fixture(scope="module")
def p():
    return records.load_params(GOOD, "tt")


@pytest.mark.parametrize("v", [1, 2, 10])
def test_resonance_follows_the_first_order_softening(p, v):
    row = records.resonance_point(v, p)
    f, q = first_order(v)
    assert row["f_peak_hz"] == pytest.approx(f, rel=1e-6)
    assert row["f_law_hz"] == pytest.approx(f, rel=1e-9)
    # the 50 Ohm source and Zin (under 1 kOhm) load Rres (1.6 MOhm at 10 V) lightly
    assert row["q"] == pytest.approx(q, rel=0.005)


def test_softening_in_figures(p):
    # exact at the bench's 2 V; to first order -k_e/(2 k0): 1.4908 MHz at 5 V, 1.448
    # MHz at 10 V, near 1.37 MHz at 15 V
    assert resonator.bvd(2) == pytest.approx((R2, L2, C2), rel=1e-12, abs=0)
    assert resonator.f_law(2) == pytest.approx(F2, rel=1e-12)
    assert resonator.f_law(5) / 1e6 == pytest.approx(1.4908, abs=1e-4)
    assert resonator.f_law(10) / 1e6 == pytest.approx(1.4480, abs=1e-4)
    assert resonator.f_law(15) / 1e6 == pytest.approx(1.374, abs=1e-3)
    for v in (1, 2, 10):
        ke = EPS0 * HGT * LEN * v ** 2 / GAP ** 3
        assert resonator.f_law(v) / resonator.f_mech() == pytest.approx(
            1 - ke / (2 * resonator.k0()), abs=(ke / resonator.k0()) ** 2)


def test_peak_is_measured_on_a_grid_much_finer_than_its_width(p):
    for v in (2, 15):
        fp, q, lo, hi, grid = records.find_peak(v, records.DRIVE, p)
        assert (hi - lo) / (grid[1] - grid[0]) >= 300
        assert grid[0] < lo < fp < hi < grid[-1]


def test_static_deflection_solves_the_force_balance():
    for v in (2, 10, 15):
        u = resonator.static_deflection(v)
        force = EPS0 * HGT * LEN * v ** 2 / (2 * (GAP * (1 - u)) ** 2)
        assert resonator.k0() * u * GAP == pytest.approx(force, rel=1e-9, abs=0)
        assert 0 < u < 1 / 3
    assert resonator.static_deflection(15) == pytest.approx(0.104, abs=1e-3)
    assert resonator.static_deflection(21) is None


def test_points_near_and_past_pull_in_and_deflected_are_flagged(p):
    vpi = resonator.pull_in_v()
    assert vpi == pytest.approx(20.0, abs=0.1)
    for v in (vpi, 21.0):
        assert "pull-in (V >= V_PI" in records.resonance_point(v, p)["flag"]
    assert "near pull-in" in records.resonance_point(19, p)["flag"]
    # the static deflection moves f by 1.2 % at 12 V (0.8 % at 11 V)
    assert "static deflection" in records.resonance_point(12, p)["flag"]
    assert "static deflection" in records.resonance_point(15, p)["flag"]
    rows = records.resonance_record(p)
    assert [r["V"] for r in rows if r["flag"] != "ok"] == [float(v) for v in range(12, 21)]


def test_tip_at_2v_and_minus_26_dbm_matches_the_mechanics(p):
    # eta = eps0 H L V / D^2; the motional current at series resonance is drive / Rres
    # (the 50 Ohm and Zin add under 1 kOhm to 40 MOhm); x = i / (eta w)
    eta = EPS0 * HGT * LEN * 2.0 / GAP ** 2
    tip = (15.8e-3 / R2) / (eta * 2 * math.pi * F2)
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
        # the tip goes as V x drive / f (damping fixed): the drive falls as f / V
        want = 15.8 * 0.1 / (0.1826 * v / 2) * first_order(v)[0] / F2
        assert row["drive_mv"] == pytest.approx(want, rel=5e-3), v
    assert records.resonance_point(10, p)["flag"] == "ok"


def test_peak_output_at_2v_and_minus_26_dbm_is_the_transimpedance_times_the_current(p):
    # 15.8 mV / 40 MOhm = 0.395 nA (plus feed-through) through |Zt(1.5 MHz)|
    row = records.resonance_point(2, p, drive=15.8e-3)
    zt = abs(complex(model.transimpedance(F2, p)))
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
    _edited(extra=3.0),
    _edited(corner="ff_hot"),
])
def test_loader_fails_on_garbled_parameters(tmp_path, text):
    with pytest.raises(records.RecordsError, match="garbled"):
        records.load_params(_case(tmp_path, text), "tt")


@pytest.fixture(scope="module")
def without():
    """tests/cases/model_params_without/FIELD.json: the good case less FIELD, one a field."""
    good = json.loads(GOOD.read_text())
    assert list(good) == FIELDS                  # the good case holds every field, in order
    WITHOUT.mkdir(exist_ok=True)
    for old in WITHOUT.glob("*.json"):
        if old.stem not in FIELDS:
            old.unlink()
    for name in FIELDS:
        case = {k: v for k, v in good.items() if k != name}
        (WITHOUT / f"{name}.json").write_text(json.dumps(case, indent=1) + "\n")
    return WITHOUT


@pytest.mark.parametrize("name", FIELDS)
def test_loader_refuses_a_file_without_a_field(without, name):
    with pytest.raises(records.RecordsError, match=f"garbled.*missing {name}\\b"):
        records.load_params(without / f"{name}.json", "tt")


def test_loader_refuses_an_unknown_field(tmp_path):
    with pytest.raises(records.RecordsError, match="garbled.*unknown gain"):
        records.load_params(_case(tmp_path, _edited(gain=100.0)), "tt")


@pytest.mark.parametrize("name", ["h_pm", "h_nm", "h_pm2", "h_nm2"])
def test_loader_refuses_a_distortion_run_without_its_harmonics(tmp_path, name):
    with pytest.raises(records.RecordsError, match=f"garbled: {name} holds 0 harmonics"):
        records.load_params(_case(tmp_path, _edited(**{name: []})), "tt")


def test_bench_params_fail_when_the_bench_left_nothing(tmp_path):
    with pytest.raises(records.RecordsError, match="missing"):
        records.bench_params(("tt",), run=False, out=str(tmp_path))


def test_main_exits_1_on_garbled_parameters(tmp_path, capsys):
    rc = records.main(["--params", str(CASES / "model_params_garbled.json"),
                       "--docs", str(tmp_path), "--no-transistor"])
    assert rc == 1
    assert "garbled" in capsys.readouterr().err


def test_loader_takes_zero_noise(tmp_path):
    p = records.load_params(_case(tmp_path, _edited(en_ea=0.0)), "tt")
    assert p.en_ea == 0.0
