# ==============================================================================
# test_bench.py : characterisation figures and their failures
# ==============================================================================

import os
import tomllib

import pytest

from kemlay import bench
from kemlay.primitives.bias_mirror import bias_mirror
from kemlay.primitives.hbt_array import DEFAULT_CURRENT
from tests.conftest import CASES, ROOT, spice_init

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def limit(row):
    with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
        config = tomllib.load(handle)
    return next(s for s in config["spec"] if s["name"] == row)["max"]


def typical_header(folder):
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ",
             f".lib {models}/cornerHBT.lib hbt_typ",
             ".temp 27",
             ".param vdd=2.5"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def signoff_run(monkeypatch, tmp_path):
    """A run folder as signoff sets it up, for one test netlist."""
    def setup(case):
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(spice_init(tmp_path)))
        monkeypatch.setenv("SIGNOFF_RES", "typ")
        monkeypatch.setenv("SIGNOFF_CAP", "typ")
        monkeypatch.setenv("SIGNOFF_TEMP", "27")
        monkeypatch.setenv("SIGNOFF_HEADER", str(typical_header(tmp_path)))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / case))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        return tmp_path
    return setup


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

def test_spread_by_hand():
    assert bench.spread_pct([1.0e-3, 1.1e-3, 0.9e-3]) == pytest.approx(20.0)


def test_spread_in_both_orders():
    assert bench.spread_pct([2.0, 1.0]) == bench.spread_pct([1.0, 2.0])
    assert bench.spread_pct([-2.0, -1.0]) == pytest.approx(200.0 / 3)


def test_spread_just_past_and_inside_its_limit():
    row = limit("hbt_current_spread")
    def around_one(spread):
        return [1.0 - spread / 2, 1.0 + spread / 2]
    past = bench.spread_pct(around_one(row / 100 + 0.0002))
    inside = bench.spread_pct(around_one(row / 100 - 0.0002))
    assert past > row > inside


@pytest.mark.parametrize("currents", [[], [1.0], [0.0, 0.0], [1.0, float("nan")]])
def test_spread_refuses(currents):
    with pytest.raises(bench.BenchError):
        bench.spread_pct(currents)


def test_tail_is_the_rated_current_of_each_side():
    assert bench.tail_current(["C", "B", "E", "VSS"], {"current": 2e-3}) == 2e-3
    pair = ["CA", "BA", "EA", "CB", "BB", "EB", "VSS", "NW"]
    assert bench.tail_current(pair, {"current": 8e-3}) == 16e-3
    assert bench.tail_current(["C", "B", "E", "VSS"], {}) == DEFAULT_CURRENT


@pytest.mark.parametrize("ports, params", [
    (["C", "B", "E", "VSS"], {"current": 0.0}),
    (["C", "B", "E", "VSS"], {"current": -1e-3}),
    (["C", "B", "E", "VSS"], {"current": "8mA"}),
    (["C", "B", "E", "VSS"], {"current": float("inf")}),
    (["C", "B", "VSS"], {"current": 1e-3}),
])
def test_tail_refuses(ports, params):
    with pytest.raises(bench.BenchError):
        bench.tail_current(ports, params)


def test_dummies_and_their_extracted_pieces_are_no_devices():
    body = ["X14 VSS VSS VSS VSS npn13g2 nx=4",
            "X15 VSS__2 vss__7 VSS VSS npn13g2 nx=4",
            "X16 CB BB emitter_ VSS npn13g2 nx=4",
            "X17 VSSX BB emitter VSS npn13g2 nx=2"]
    assert bench.npn_devices(body) == [("x16", 4), ("x17", 2)]


# ------------------------------------------------------------------------------
# Ratio error
# ------------------------------------------------------------------------------

def test_ratio_error_by_hand():
    errors = bench.ratio_errors_pct(100e-6, [404e-6, 990e-6], [1, 4, 10])
    assert errors == pytest.approx([1.0, -1.0])


def test_worst_in_both_orders():
    assert bench.worst([1.0, -3.0]) == 3.0
    assert bench.worst([-3.0, 1.0]) == 3.0
    assert bench.worst([0.5, 2.0]) == bench.worst([2.0, 0.5]) == 2.0


def test_ratio_error_just_past_and_inside_its_limit():
    row = limit("mirror_ratio_error")
    past = bench.worst(bench.ratio_errors_pct(1.0, [4 * (1 + row / 100 + 1e-4)], [1, 4]))
    inside = bench.worst(bench.ratio_errors_pct(1.0, [4 * (1 - row / 100 + 1e-4)], [1, 4]))
    assert past > row > inside


@pytest.mark.parametrize("reference, outputs, ratios", [
    (100e-6, [400e-6], [1, 4, 10]),
    (0.0, [400e-6], [1, 4]),
    (100e-6, [-400e-6], [1, 4]),
])
def test_ratio_error_refuses(reference, outputs, ratios):
    with pytest.raises(bench.BenchError):
        bench.ratio_errors_pct(reference, outputs, ratios)


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst([])


# ------------------------------------------------------------------------------
# Reading ngspice
# ------------------------------------------------------------------------------

def test_printed_values_are_read():
    log = "i(vsense_out1) = 4.0e-04\n@q.xdut.x2.qnpn13g2[ie] = -2.00000e-03\n"
    assert bench.printed(log, ["i(vsense_out1)", "@q.xdut.x2.qnpn13g2[ie]"]) \
        == [4.0e-4, -2.0e-3]


@pytest.mark.parametrize("log", [
    "",
    "i(vsense_out1) = 4.0e-04x\n",
    "i(vsense_out1) = nan\n",
    "i(vsense_out1) =\n",
])
def test_missing_or_garbled_values_fail(log):
    with pytest.raises(bench.BenchError):
        bench.printed(log, ["i(vsense_out1)"])


def test_subcircuits_and_devices_are_read():
    cells = bench.subcircuits((CASES / "hand_spread.spice").read_text())
    ports, body = cells["hand_spread"]
    assert ports == ["C", "B", "E", "VSS"]
    assert bench.npn_devices(body) == [("xq1", 1), ("xq2", 2)]


def test_template_with_a_placeholder_left_fails():
    with pytest.raises(bench.BenchError):
        bench.fill("Xdut @NODES@ @CELL@", {"CELL": "x"})


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_ngspice("* broken\nR1 a 0 nosuchmodel\n.op\n.end\n", tmp_path, "broken")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["spread"]) == 1
    assert "not set" in capsys.readouterr().err
    assert bench.main(["nosuchbench"]) == 2


def test_mirror_without_its_parameter_set_fails(signoff_run):
    signoff_run("hand_mirror.spice")
    with pytest.raises(bench.BenchError, match="not a sign-off parameter set"):
        bench.mirror_ratio()


# ------------------------------------------------------------------------------
# Hand calculations against ngspice
# ------------------------------------------------------------------------------

def test_spread_bench_against_hand_calculation(signoff_run):
    folder = signoff_run("hand_spread.spice")
    [(figure, value, cell)] = bench.hbt_spread({"hand_spread": {"current": 1.5e-3}})
    assert (figure, cell) == ("spread_pct", "hand_spread")
    assert value == pytest.approx(200.0 / 3, rel=0.05)
    assert "Itail     e    0    0.0015" in (folder / "spread_hand_spread.sp").read_text()


def test_spread_without_its_parameter_set_fails(signoff_run):
    signoff_run("hand_spread.spice")
    with pytest.raises(bench.BenchError, match="not a sign-off parameter set"):
        bench.hbt_spread()


@pytest.mark.parametrize("reference", [100e-6, 40e-6])
def test_mirror_bench_against_hand_calculation(signoff_run, reference):
    folder = signoff_run("hand_mirror.spice")
    sets = {"hand_mirror": {"ratios": "1:4", "current": reference}}
    [(figure, value, cell)] = bench.mirror_ratio(sets)
    assert (figure, cell) == ("ratio_error_pct", "hand_mirror")
    assert value == pytest.approx(25.0, abs=0.5)
    deck = (folder / "mirror_hand_mirror.sp").read_text()
    assert f"Iref      vdd  ref  {reference:.6g}" in deck


# ------------------------------------------------------------------------------
# Reference current of a mirror set
# ------------------------------------------------------------------------------

def test_reference_current_is_the_sets_own():
    assert bench.rated_current({"ratios": "1:4", "current": 2e-4}, bias_mirror) == 2e-4


def test_reference_current_defaults_to_the_primitives():
    assert bench.rated_current({"ratios": "1:4"}, bias_mirror) == pytest.approx(100e-6)


@pytest.mark.parametrize("value", ["100u", 0.0, -1e-6, float("nan"), True, None])
def test_garbled_reference_current_fails(value):
    with pytest.raises(bench.BenchError):
        bench.rated_current({"ratios": "1:4", "current": value}, bias_mirror)


def test_mirror_port_that_fits_no_ratio_fails(signoff_run, monkeypatch):
    folder = signoff_run("hand_mirror.spice")
    case = folder / "odd_port.spice"
    case.write_text((CASES / "hand_mirror.spice").read_text()
                    .replace(".subckt hand_mirror REF OUT1 VSS",
                             ".subckt hand_mirror REF OUT1 VSS SUB"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(case))
    with pytest.raises(bench.BenchError, match="unknown port SUB"):
        bench.mirror_ratio({"hand_mirror": {"ratios": "1:4"}})


# ------------------------------------------------------------------------------
# Resistance and capacitance
# ------------------------------------------------------------------------------

HAND_RESISTOR  = {"w": 1.0, "l": 4.0, "series": 2, "parallel": 2}
HAND_CAPACITOR = {"w": 10.0, "l": 10.0, "rows": 2, "columns": 1}


def test_nominal_values_by_hand():
    assert bench.nominal_resistance(HAND_RESISTOR, "typ", 27.0) \
        == pytest.approx(1110.0, rel=1e-6)
    assert bench.nominal_resistance(HAND_RESISTOR, "wcs", 27.0) \
        == pytest.approx(286.0 * 4 + 70.0, rel=1e-6)
    assert bench.nominal_capacitance(HAND_CAPACITOR, "typ", 27.0) \
        == pytest.approx(303.2e-15, rel=1e-6)
    assert bench.nominal_capacitance(HAND_CAPACITOR, "bcs", 27.0) \
        == pytest.approx(2 * (0.9 * 150.0 + 1.6) * 1e-15, rel=1e-6)


def test_nominal_resistance_rises_with_temperature():
    cold = bench.nominal_resistance(HAND_RESISTOR, "typ", -40.0)
    hot = bench.nominal_resistance(HAND_RESISTOR, "typ", 125.0)
    assert cold < 1110.0 < hot


def test_error_and_matching_by_hand():
    assert bench.error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert bench.error_pct(99.0, 100.0) == pytest.approx(1.0)
    assert bench.matching_pct([100.0, 101.0, 97.0]) == pytest.approx(3.0)
    assert bench.matching_pct([100.0, 97.0, 101.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("row, figure", [
    ("resistor_value", lambda e: bench.error_pct(100.0 + e, 100.0)),
    ("capacitor_value", lambda e: bench.error_pct(100.0 - e, 100.0)),
    ("resistor_matching", lambda e: bench.matching_pct([100.0, 100.0 + e])),
    ("capacitor_matching", lambda e: bench.matching_pct([100.0, 100.0 - e])),
])
def test_value_rows_just_past_and_inside_their_limits(row, figure):
    bound = limit(row)
    assert figure(bound * 1.001) > bound > figure(bound * 0.999)


@pytest.mark.parametrize("measured, nominal", [
    (1.0, 0.0), (0.0, 1.0), (-1.0, 1.0), (float("inf"), 1.0)])
def test_error_refuses(measured, nominal):
    with pytest.raises(bench.BenchError):
        bench.error_pct(measured, nominal)


def test_matching_of_one_value_fails():
    with pytest.raises(bench.BenchError):
        bench.matching_pct([1.0])


def test_port_pairs():
    assert bench.pairs(["A1", "B1", "A2", "B2", "VSS"], "A", "B") \
        == [("A1", "B1"), ("A2", "B2")]
    with pytest.raises(bench.BenchError):
        bench.pairs(["A1", "B2", "VSS"], "A", "B")
    with pytest.raises(bench.BenchError):
        bench.pairs(["X", "VSS"], "T", "B")


def test_corner_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RES", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_RES"):
        bench.corner()


def test_garbled_temperature_fails(monkeypatch):
    for name, value in (("SIGNOFF_RES", "typ"), ("SIGNOFF_CAP", "typ"),
                        ("SIGNOFF_TEMP", "hot")):
        monkeypatch.setenv(name, value)
    with pytest.raises(bench.BenchError, match="SIGNOFF_TEMP"):
        bench.corner()


def test_resistance_bench_against_hand_calculation(signoff_run):
    signoff_run("hand_resistor.spice")
    measured, _ = bench.measure("resistance", {"hand_resistor": HAND_RESISTOR})
    assert measured["hand_resistor"] == [pytest.approx(1110.0, rel=0.02)]
    [(figure, value, cell)] = bench.resistance({"hand_resistor": HAND_RESISTOR})
    assert (figure, cell) == ("error_pct", "hand_resistor") and value < 2.0


def test_capacitance_bench_against_hand_calculation(signoff_run):
    signoff_run("hand_capacitor.spice")
    sets = {"hand_capacitor": HAND_CAPACITOR}
    measured, _ = bench.measure("capacitance", sets)
    assert measured["hand_capacitor"] == [pytest.approx(303.2e-15, rel=0.01)] * 2
    assert [v for _, v, _ in bench.capacitor_ratio(sets)] == [pytest.approx(0.0, abs=1e-6)]
