"""Tests of the device tables, their reader and the sweep's measurements."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"


def _module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


read = _module("tables_read", ROOT / "tables" / "read.py")
sweep = _module("tables_sweep", ROOT / "tables" / "sweep.py")


# Reader on a known table

def test_known_table_reads_back():
    table = read.load(CASES / "known.csv")
    assert table.columns == ("nx", "ic_ma", "ft_ghz", "gm_ms")
    assert len(table) == 5
    assert table.value("ft_ghz", nx=2, ic_ma=2) == 300
    assert table.value("gm_ms", nx=1, ic_ma=1) == 15
    assert table.select(nx=2).column("ic_ma") == [1, 2, 4]


def test_interpolation_known_values():
    table = read.load(CASES / "known.csv").select(nx=2)
    assert table.interpolate("ic_ma", "ft_ghz", 1.5) == pytest.approx(250)
    assert table.interpolate("ic_ma", "ft_ghz", 3) == pytest.approx(275)
    assert table.interpolate("ic_ma", "gm_ms", 4) == pytest.approx(50)
    assert table.interpolate("ic_ma", "ft_ghz", 2, log_x=True) == pytest.approx(300)
    assert table.interpolate("ic_ma", "ft_ghz", 2 ** 0.5, log_x=True) == pytest.approx(250)


def test_interpolation_refuses_what_it_cannot_answer():
    table = read.load(CASES / "known.csv")
    with pytest.raises(read.TableError):
        table.interpolate("ic_ma", "ft_ghz", 1.5)
    with pytest.raises(read.TableError):
        table.select(nx=2).interpolate("ic_ma", "ft_ghz", 5)
    with pytest.raises(read.TableError):
        table.select(nx=2).interpolate("ic_ma", "ft_ghz", 0.5)


def test_highest_in_both_orders():
    table = read.load(CASES / "known.csv").select(nx=2)
    assert table.highest("ft_ghz")["ic_ma"] == 2
    reverse = read.Table("reverse", table.columns, table.rows[::-1])
    assert reverse.highest("ft_ghz")["ic_ma"] == 2
    assert reverse.highest("gm_ms")["ic_ma"] == 4


def test_missing_row_and_column_raise():
    table = read.load(CASES / "known.csv")
    with pytest.raises(read.TableError):
        table.select(nx=3)
    with pytest.raises(read.TableError):
        table.column("cpi_ff")
    with pytest.raises(read.TableError):
        table.value("ft_ghz", nx=2)


# Missing and garbled tables

def test_missing_table_raises():
    with pytest.raises(read.TableError):
        read.load("no_such_table", folder=CASES)
    with pytest.raises(read.TableError):
        read.load(CASES / "no_such_table.csv")


@pytest.mark.parametrize("case", [
    "text_field", "short_row", "no_comment", "repeated_column", "header_only",
    "not_finite", "empty",
])
def test_garbled_table_raises(case):
    with pytest.raises(read.TableError):
        read.load(CASES / f"{case}.csv")


def test_command_line(capsys):
    assert read.main([str(CASES / "known.csv"), "nx=1", "ic_ma=2"]) == 0
    assert capsys.readouterr().out.splitlines()[1] == "1,2,120,25"
    assert read.main([str(CASES / "short_row.csv")]) == 1
    assert read.main([]) == 2


# Sweep measurements on a hybrid-pi with known elements

def _hybrid_pi(freq, gm, cpi, cmu, ccs, gpi):
    s = 2j * math.pi * freq
    y11 = gpi + s * (cpi + cmu)
    y12 = -s * cmu
    y21 = gm - s * cmu
    y22 = s * (cmu + ccs)
    return y11, y12, y21, y22


def test_hbt_figures_known_answer():
    figures = sweep.hbt_figures(2e9, *_hybrid_pi(2e9, 0.1, 40e-15, 15e-15, 10e-15, 1e-4))
    assert figures["gm"] == pytest.approx(0.1)
    assert figures["cpi"] == pytest.approx(40e-15)
    assert figures["cmu"] == pytest.approx(15e-15)
    assert figures["ccs"] == pytest.approx(10e-15)
    assert figures["ft"] == pytest.approx(0.1 / (2 * math.pi * 55e-15))


def test_hbt_figures_refuse_dead_device():
    with pytest.raises(sweep.SweepError):
        sweep.hbt_figures(2e9, *_hybrid_pi(2e9, 0.0, 40e-15, 15e-15, 10e-15, 1e-4))
    with pytest.raises(sweep.SweepError):
        sweep.hbt_figures(2e9, *_hybrid_pi(2e9, float("nan"), 40e-15, 15e-15, 10e-15, 1e-4))


def test_input_resistance_known_answer():
    s = 2j * math.pi * 100e9
    assert sweep.input_resistance(1 / (10 + 1 / (s * 50e-15))) == pytest.approx(10)
    with pytest.raises(sweep.SweepError):
        sweep.input_resistance(0j)


def test_mos_figures_known_answer():
    s = 2j * math.pi * 10e6
    figures = sweep.mos_figures(10e6, s * 20e-15, 1e-4, 2e-6 + s * 5e-15, 1e-5)
    assert figures["gm_id"] == pytest.approx(10)
    assert figures["gm_gds"] == pytest.approx(50)
    assert figures["ft"] == pytest.approx(1e-4 / (2 * math.pi * 20e-15))
    with pytest.raises(sweep.SweepError):
        sweep.mos_figures(10e6, s * 20e-15, 1e-4, 2e-6, -1e-5)


def _good_op(**change):
    point = dict(name="case", ic=3e-3, ic_target=3e-3, ib=4e-6, vbe=0.833, nx=8)
    point.update(change)
    power = point["ic"] * sweep.VCE + point["ib"] * point["vbe"]
    point.setdefault("dt", sweep.RTH_K_PER_W * (4 / point["nx"]) ** 0.9 * power)
    return point


def test_operating_point_checks():
    sweep.check_hbt_op(**_good_op())
    for change in (dict(dt=0.0), dict(dt=2 * 4.2), dict(ic=2.97e-3), dict(ib=-4e-6),
                   dict(vbe=0.3), dict(vbe=float("nan"))):
        with pytest.raises(sweep.SweepError):
            sweep.check_hbt_op(**_good_op(**change))


def test_junction_check():
    auto, hand, none = -7.31e-15j, -7.31e-15j, -4.50e-15j
    sweep.check_junctions("case", auto, hand, none)
    with pytest.raises(sweep.SweepError):
        sweep.check_junctions("case", none, hand, none)
    with pytest.raises(sweep.SweepError):
        sweep.check_junctions("case", auto, hand, hand)


# ngspice output

def test_wrdata_reads_back():
    scale, vectors = sweep.single_row(CASES / "wrdata_complex.out", 2, True)
    assert scale == 2e9
    assert vectors[1] == complex(-7.33454979e-02, 7.62929373e-04)
    scale, vectors = sweep.single_row(CASES / "wrdata_real.out", 3, False)
    assert vectors == [-8.32913228e-01, -3.99017728e-06, 4.19858153e+00]


@pytest.mark.parametrize("case, count, is_complex", [
    ("wrdata_short.out", 3, False),
    ("wrdata_nan.out", 3, False),
    ("wrdata_real.out", 3, True),
    ("wrdata_missing.out", 3, False),
    ("empty.csv", 1, False),
])
def test_wrdata_garbled_raises(case, count, is_complex):
    with pytest.raises(sweep.SweepError):
        sweep.read_wrdata(CASES / case, count, is_complex)


def test_log_check():
    sweep.check_log(CASES / "log_clean.log")
    with pytest.raises(sweep.SweepError):
        sweep.check_log(CASES / "log_transient_op.log")
    with pytest.raises(sweep.SweepError):
        sweep.check_log(CASES / "no_such.log")


# Generated tables

TABLES = sorted((ROOT / "tables").glob("*.csv"))


def test_every_table_is_there():
    names = {path.stem for path in TABLES}
    for corner in sweep.HBT_CORNERS:
        assert f"npn13g2_{corner}" in names
    for corner in sweep.MOS_CORNERS:
        for device in sweep.MOS_TYPES:
            assert f"{device}_{corner}" in names


@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_generated_table(path):
    assert path.read_text().startswith(sweep.HEADER)
    table = read.load(path)
    expected = sweep.HBT_COLUMNS if path.stem.startswith("npn13g2") else sweep.MOS_COLUMNS
    assert table.columns == expected


def test_npn13g2_typical_physics():
    table = read.load("npn13g2_tt")

    # Low current approaches q/(nf k T), less the emitter resistance
    thermal = 1 / (1.018 * 8.617e-5 * 300.15)
    assert 0.9 * thermal < table.value("gm_ic", nx=10, ic_ma=0.1) < thermal

    # Equal current per Nx gives equal fT
    assert table.value("ft_ghz", nx=1, ic_ma=1) == pytest.approx(
        table.value("ft_ghz", nx=8, ic_ma=8), rel=0.02)
    assert 250 < table.select(nx=2).highest("ft_ghz")["ft_ghz"] < 450
    assert table.value("cpi_ff", nx=8, ic_ma=3) > table.value("cpi_ff", nx=4, ic_ma=3)
