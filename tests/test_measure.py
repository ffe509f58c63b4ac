# ==============================================================================
# test_measure.py : driver figures from ngspice output
# ==============================================================================

import math
import tomllib

import pytest

from kemlay import measure
from tests.conftest import CASES, ROOT

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

REAL_RAW = """\
Title: * measure test
Plotname: DC transfer characteristic
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ti(i-sweep)\tcurrent
\t1\tV(Out)\tvoltage
Values:
 0\t1.000000000000000e-06
\t2.500000000000000e+00
 1\t2.000000000000000e-06
\t2.250000000000000e+00
 2\t3.000000000000000e-06
\t-1.000000000000000e-01
"""

COMPLEX_RAW = """\
Title: * measure test
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(outp)\tvoltage
Values:
 0\t1.000000000000000e+08,0.000000000000000e+00
\t5.000000000000000e-01,-2.500000000000000e-01
 1\t1.000000000000000e+09,0.000000000000000e+00
\t-1.000000000000000e-01,3.000000000000000e-01
"""

TOP = "Xdut in out 0 measure_outer\n"


def raw_file(tmp_path, text):
    path = tmp_path / "test.raw"
    path.write_text(text)
    return path


def two_level():
    return (CASES / "measure_two_level.spice").read_text() + TOP


def hbt(name, vc, vb, ve, ic):
    """One npn13G2 on nodes of its own, with its vectors at each point."""
    nodes = {"c": f"{name}_c", "b": f"{name}_b", "e": f"{name}_e", "bn": "0"}
    vectors = {f"v({name}_c)": as_list(vc), f"v({name}_b)": as_list(vb),
               f"v({name}_e)": as_list(ve),
               f"i(@q.xdut.{name}.qnpn13g2[ic])": as_list(ic)}
    return measure.Device(f"xdut.{name}", "npn13g2", nodes), vectors


def device(name, model, **volts):
    """A kit device other than the HBT, each terminal on a node of its own."""
    nodes = {terminal: f"{name}_{terminal}" for terminal in volts}
    vectors = {f"v({name}_{terminal})": as_list(v) for terminal, v in volts.items()}
    return measure.Device(f"xdut.{name}", model, nodes), vectors


def as_list(value):
    return value if isinstance(value, list) else [value]


def run_of(parts):
    devices, vectors = [], {}
    for part_device, part_vectors in parts:
        devices.append(part_device)
        vectors.update(part_vectors)
    return devices, vectors


def both_orders(parts, reverse):
    return run_of(parts[::-1] if reverse else parts)


def halves(s):
    """One 2-port on ports 1 to 3 and the same on ports 2 to 4."""
    (s11, s12), (s21, s22) = s
    return [[s11, 0, s12, 0], [0, s11, 0, s12], [s21, 0, s22, 0], [0, s21, 0, s22]]


def single_ended(sdd, scc):
    """4 by 4 matrix of given modes and no mode conversion."""
    m = [[x / math.sqrt(2) for x in row] for row in measure.MODES]
    modal = [[sdd[0][0], sdd[0][1], 0, 0], [sdd[1][0], sdd[1][1], 0, 0],
             [0, 0, scc[0][0], scc[0][1]], [0, 0, scc[1][0], scc[1][1]]]
    return [[sum(m[k][i] * modal[k][n] * m[n][j] for k in range(4) for n in range(4))
             for j in range(4)] for i in range(4)]


def attenuator(a):
    return [[0j, a], [a, 0j]]


def assert_matrix(got, want):
    for got_row, want_row in zip(got, want):
        assert got_row == pytest.approx(want_row, abs=1e-12)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_real_raw_is_read(tmp_path):
    vectors = measure.read_raw(raw_file(tmp_path, REAL_RAW))
    assert vectors["i(i-sweep)"] == [1e-6, 2e-6, 3e-6]
    assert measure.vector(vectors, "V(Out)") == [2.5, 2.25, -0.1]


def test_complex_raw_is_read(tmp_path):
    vectors = measure.read_raw(raw_file(tmp_path, COMPLEX_RAW))
    assert vectors["frequency"] == [1e8 + 0j, 1e9 + 0j]
    assert vectors["v(outp)"] == [0.5 - 0.25j, -0.1 + 0.3j]


@pytest.mark.parametrize("old, new", [
    ("No. Variables: 2\n", ""),
    ("2.250000000000000e+00", "2.25o0000000000000e+00"),
    ("\t-1.000000000000000e-01\n", ""),
    ("Values:\n", "Data:\n"),
])
def test_garbled_raw_fails(tmp_path, old, new):
    assert old in REAL_RAW
    with pytest.raises(measure.MeasureError):
        measure.read_raw(raw_file(tmp_path, REAL_RAW.replace(old, new)))


def test_raw_with_no_values_section_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(raw_file(tmp_path, REAL_RAW.split("Values:")[0]))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError):
        measure.vector({"v(out)": [1.0]}, "v(in)")


# ------------------------------------------------------------------------------
# Netlist of the run
# ------------------------------------------------------------------------------

def test_two_levels_give_ngspice_node_names():
    devices = {d.path: d for d in measure.flatten(two_level())}
    assert sorted(devices) == ["xdut.xinner.xc1", "xdut.xinner.xm1",
                               "xdut.xinner.xq1", "xdut.xinner.xr1"]
    assert devices["xdut.xinner.xq1"].model == "npn13g2"
    assert devices["xdut.xinner.xq1"].terminals == {
        "c": "out", "b": "in", "e": "xdut.xinner.n1", "bn": "0"}
    assert devices["xdut.xinner.xm1"].terminals == {
        "d": "out", "g": "in", "s": "xdut.xinner.n1", "b": "0"}
    assert devices["xdut.xinner.xr1"].terminals == {
        "1": "xdut.xinner.n1", "2": "xdut.mid", "bn": "0"}
    assert devices["xdut.xinner.xc1"].terminals == {"plus": "out", "minus": "xdut.mid"}


def test_continuations_join_and_parameters_are_no_ports():
    cells, top = measure.parse_netlist(two_level())
    assert cells["measure_outer"][0] == ["inp", "out", "vss"]
    assert cells["measure_inner"][1][1][:6] == ["XM1", "C", "B", "N1", "VSS",
                                                "sg13_hv_nmos"]
    assert top == [TOP.split()]


def test_continuation_with_no_line_before_fails():
    with pytest.raises(measure.MeasureError):
        measure.logical_lines("+ w=1u\nXdut a b cell\n")


def test_ground_inside_a_subcircuit_is_the_global_ground():
    text = ".subckt grounded C\nXC1 C 0 cap_cmim w=5u l=5u\n.ends\nXdut out grounded\n"
    assert measure.flatten(text)[0].terminals == {"plus": "out", "minus": "0"}


@pytest.mark.parametrize("text", [
    "Xdut in out 0 nosuchcell\n",
    ".subckt cell C B E\nXQ1 C B E npn13G2 Nx=1\n.ends\nXdut c b e cell\n",
    ".subckt cell C B E VSS\nXQ1 C B E VSS npn13G2\n.ends\nXdut c b e cell\n",
    ".subckt cell A B\nR1 A B 1k\n.ends\nXdut a b cell\n",
    "Xdut cell\n",
])
def test_unknown_cell_wrong_node_count_or_no_kit_device_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.flatten(text)


def test_run_devices_read_the_included_cells(tmp_path):
    (tmp_path / "cells.spice").write_text((CASES / "measure_two_level.spice").read_text())
    (tmp_path / "run.sp").write_text(
        "* run\n.include cells.spice\n" + TOP + ".control\nop\n.endc\n.end\n")
    paths = [d.path for d in measure.run_devices(tmp_path)]
    assert sorted(paths) == ["xdut.xinner.xc1", "xdut.xinner.xm1",
                             "xdut.xinner.xq1", "xdut.xinner.xr1"]


def test_run_without_deck_or_its_cells_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.run_devices(tmp_path)
    (tmp_path / "run.sp").write_text("* run\n.include cells.spice\n" + TOP + ".end\n")
    with pytest.raises(measure.MeasureError):
        measure.run_devices(tmp_path)


# ------------------------------------------------------------------------------
# Device stresses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_largest_hbt_stress_of_each_kind_in_both_orders(reverse):
    devices, vectors = both_orders([hbt("q1", 2.0, 0.9, 0.8, 1e-3),
                                    hbt("q2", 1.0, 0.2, 0.3, 1e-3)], reverse)
    found = measure.stresses(devices, vectors)
    assert found["npn_vce_on_v"] == (pytest.approx(1.2), "xdut.q1", 0)
    assert found["npn_vcb_v"] == (pytest.approx(1.1), "xdut.q1", 0)
    assert found["npn_veb_v"] == (pytest.approx(0.1), "xdut.q2", 0)


@pytest.mark.parametrize("vc, point", [([1.0, 1.3, 1.1], 1), ([1.3, 1.0, 1.1], 0)])
def test_largest_point_of_a_sweep(vc, point):
    devices, vectors = run_of([hbt("q1", vc, [0.8] * 3, [0.0] * 3, [1e-3] * 3)])
    assert measure.stresses(devices, vectors)["npn_vce_on_v"] \
        == (pytest.approx(1.3), "xdut.q1", point)


@pytest.mark.parametrize("reverse", [False, True])
def test_hbt_just_under_carrying_is_left_out_of_vce(reverse):
    for current, expected in ((measure.CARRYING * 0.99, 0.7),
                              (measure.CARRYING * 1.01, 1.2)):
        devices, vectors = both_orders([hbt("q1", 2.0, 0.9, 0.8, -current),
                                        hbt("q2", 1.0, 0.2, 0.3, 1e-3)], reverse)
        found = measure.stresses(devices, vectors)
        assert found["npn_vce_on_v"][0] == pytest.approx(expected)
        assert found["npn_vcb_v"][0] == pytest.approx(1.1)


def test_no_carrying_hbt_gives_no_vce():
    devices, vectors = run_of([hbt("q1", 2.0, 0.0, 0.0, 0.0)])
    assert "npn_vce_on_v" not in measure.stresses(devices, vectors)


@pytest.mark.parametrize("volts", [
    dict(d=3.4, g=0.5, s=0.0, b=0.0),
    dict(d=1.0, g=3.0, s=0.5, b=-0.4),
    dict(d=0.0, g=0.0, s=-1.7, b=1.7),
])
def test_hv_nmos_largest_pair(volts):
    devices, vectors = run_of([device("m1", "sg13_hv_nmos", **volts)])
    assert measure.stresses(devices, vectors)["hv_nmos_v"][0] == pytest.approx(3.4)


@pytest.mark.parametrize("reverse", [False, True])
def test_cmim_and_rppd_largest_in_both_orders(reverse):
    devices, vectors = both_orders([
        device("c1", "cap_cmim", plus=1.0, minus=16.5),
        device("c2", "cap_cmim", plus=3.0, minus=0.0),
        device("r1", "rppd", **{"1": 2.0, "2": 0.5, "bn": 0.0}),
        device("r2", "rppd", **{"1": 0.4, "2": 1.5, "bn": 1.0}),
    ], reverse)
    found = measure.stresses(devices, vectors)
    assert found["cmim_v"] == (pytest.approx(15.5), "xdut.c1", 0)
    assert found["rppd_v"] == (pytest.approx(2.0), "xdut.r1", 0)


def rated(kind, volts):
    """One device whose figure of the kind is volts."""
    if kind == "npn_vce_on_v":
        return hbt("q1", volts, volts - 0.5, 0.0, 1e-3)
    if kind == "npn_vcb_v":
        return hbt("q1", volts, 0.0, 0.0, 0.0)
    if kind == "npn_veb_v":
        return hbt("q1", 0.0, 0.0, volts, 0.0)
    if kind == "hv_nmos_v":
        return device("m1", "sg13_hv_nmos", d=volts, g=0.0, s=0.0, b=0.0)
    return device("c1", "cap_cmim", plus=volts, minus=0.0)


@pytest.mark.parametrize("kind", sorted(measure.RATINGS))
def test_stress_just_past_and_under_its_rating(kind):
    rating = measure.RATINGS[kind]
    past  = measure.stresses(*run_of([rated(kind, rating * 1.001)]))[kind][0]
    under = measure.stresses(*run_of([rated(kind, rating * 0.999)]))[kind][0]
    assert past > rating > under


def test_power_up_rows_hold_the_ratings():
    with open(ROOT / "signoff" / "driver.toml", "rb") as handle:
        rows = {s["figure"]: s["max"] for s in tomllib.load(handle)["spec"] if "max" in s}
    for kind, rating in measure.RATINGS.items():
        assert rows[f"power_up.{kind}"] == rating
        if kind != "npn_vce_on_v":
            assert rows[f"power_up.off_{kind}"] == rating


def rating_rows(skip=None, extra=""):
    """Power-up rows of a configuration, each max its figure's index."""
    rows = []
    for index, kind in enumerate(measure.RATED):
        if kind == skip:
            continue
        rows.append(f'[[spec]]\nname = "row_{kind}"\nfigure = "power_up.{kind}"\n'
                    f"max = {index + 1}.5\n")
    return "\n".join(rows) + extra


def test_ratings_are_read_from_the_rows(tmp_path):
    config = tmp_path / "driver.toml"
    config.write_text(rating_rows(extra='[[spec]]\nname = "off"\n'
                                        'figure = "power_up.off_cmim_v"\nmax = 99\n'))
    assert measure.ratings(config) == {kind: index + 1.5
                                       for index, kind in enumerate(measure.RATED)}


@pytest.mark.parametrize("text", [
    None,
    "[[spec]\nname = 1\n",
    rating_rows(skip="npn_veb_v"),
    rating_rows(extra='[[spec]]\nname = "again"\nfigure = "power_up.cmim_v"\nmax = 15\n'),
    rating_rows().replace("max = 4.5", "min = 4.5"),
    rating_rows().replace("max = 1.5", 'max = "1.4 V"'),
])
def test_a_missing_or_garbled_rating_row_fails(tmp_path, text):
    config = tmp_path / "driver.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.ratings(config)


def test_ratings_of_the_project_are_its_rows():
    assert measure.ratings() == measure.RATINGS
    assert set(measure.RATINGS) == set(measure.RATED)


# ------------------------------------------------------------------------------
# Figures at rest
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_rest_figures_in_both_orders(reverse):
    devices, vectors = both_orders([hbt("q1", 1.5, 0.9, 0.1, 1e-3),
                                    hbt("q2", 0.6, 0.85, 0.0, 1e-3),
                                    hbt("q3", 2.4, 2.9, 0.0, 1e-7)], reverse)
    figures = measure.rest_figures(devices, vectors)
    assert figures["vce_max_v"] == pytest.approx(1.4)
    assert figures["vbc_max_v"] == pytest.approx(0.25)


def test_rest_figures_without_a_carrying_hbt_fail():
    devices, vectors = run_of([hbt("q1", 1.5, 0.9, 0.1, measure.CARRYING * 0.99)])
    with pytest.raises(measure.MeasureError):
        measure.rest_figures(devices, vectors)


# ------------------------------------------------------------------------------
# Tail headroom
# ------------------------------------------------------------------------------
# Blocks as ngspice's show prints them, names cut to 21 characters. The
# first block holds xmout1_1 and xmout1_10, whose device names print alike.

SHOW_LOG = """\
idd_ma = 1.9820258458e+01
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xtail.xmout1_1 n.xdut.xtail.xmdummy_ n.xdut.xtail.xmout1_1
      model xdut.xtail.xmout1_10: xdut.xtail.xmdummy_1: xdut.xtail.xmout1_1:s
       vdss                  0.19              0.101183                  0.17

 r3_cmc: A simulator independent device loaded with OSDI
     device n.xdut.xload1.xr1_1.n n.xdut.xload1.xr2_1.n
      model xdut.xload1.xr1_1:res xdut.xload1.xr2_1:res
       vdss             ?????????             ?????????

 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xtail.xmout2_1
      model xdut.xtail.xmout2_1:s
       vdss              0.170913
"""

SHOW_COLUMNS = [
    ("n.xdut.xtail.xmout1_1", "xdut.xtail.xmout1_10:", 0.19),
    ("n.xdut.xtail.xmdummy_", "xdut.xtail.xmdummy_1:", 0.101183),
    ("n.xdut.xtail.xmout1_1", "xdut.xtail.xmout1_1:s", 0.17),
    ("n.xdut.xtail.xmout2_1", "xdut.xtail.xmout2_1:s", 0.170913),
]

TAIL_VOLTS = {"v(xdut.tail1)": [0.6], "v(xdut.tail2)": [0.5], "v(xdut.ref)": [0.9]}


def unit(path, drain, source="0"):
    """An sg13_hv_nmos from drain to source, gate on the mirror's reference."""
    return measure.Device(f"xdut.{path}", "sg13_hv_nmos",
                          {"d": drain, "g": "xdut.ref", "s": source, "b": "0"})


def schematic_tail():
    return [unit("xtail.xmout1_1", "xdut.tail1"), unit("xtail.xmout1_10", "xdut.tail1"),
            unit("xtail.xmdummy_1", "0"), unit("xtail.xmout2_1", "xdut.tail2")]


def test_columns_of_each_block_are_read_and_resistors_left():
    assert measure.saturation_voltages(SHOW_LOG) == SHOW_COLUMNS


@pytest.mark.parametrize("old, new", [
    ("       vdss                  0.19              0.101183                  0.17\n", ""),
    ("0.101183                  0.17", "0.101183"),
    ("0.101183", "0.1o1183"),
    ("0.170913", "---------"),
    ("0.170913", "<<NAN, error = 1>>"),
    ("      model xdut.xtail.xmout2_1:s\n", ""),
    ("     device n.xdut.xtail.xmout2_1\n", ""),
    ("       vdss              0.170913\n", ""),
])
def test_missing_or_garbled_show_lines_fail(old, new):
    assert old in SHOW_LOG
    with pytest.raises(measure.MeasureError):
        measure.saturation_voltages(SHOW_LOG.replace(old, new))


def test_a_log_without_vdss_fails():
    with pytest.raises(measure.MeasureError, match="no vdss"):
        measure.saturation_voltages("idd_ma = 1.98e+01\n")


def test_the_model_line_tells_units_of_like_device_names_apart():
    saturation = measure.unit_saturation(SHOW_COLUMNS, schematic_tail())
    assert saturation == {"xdut.xtail.xmout1_10": 0.19, "xdut.xtail.xmdummy_1": 0.101183,
                          "xdut.xtail.xmout1_1": 0.17, "xdut.xtail.xmout2_1": 0.170913}


def test_flat_names_are_read_whole_or_cut():
    columns = [("n.xdut.x3.nsg13_hv_nm", "xdut.x3:sg13g2_hv_nmo", 0.18),
               ("n.xdut.x325.nsg13_hv_", "xdut.x325:sg13g2_hv_n", 0.17)]
    devices = [unit("x3", "xdut.tail1"), unit("x32", "xdut.tail1"),
               unit("x325", "0", "xdut.tail1")]
    assert measure.unit_saturation(columns, devices) == {"xdut.x3": 0.18, "xdut.x325": 0.17}


@pytest.mark.parametrize("columns", [
    [("n.xdut.xtail.xmout3_1", "xdut.xtail.xmout3_1:s", 0.17)],
    [("n.xdut.xtail.xmout2_1", "xdut.xtail.xmout2_100", 0.17)],
    [("n.xdut.xtail.xmout2_1", "xdut.xtail.xmout2_1:s", 0.17),
     ("n.xdut.xtail.xmout2_1", "xdut.xtail.xmout2_1:s", 0.18)],
])
def test_a_column_of_no_device_two_devices_or_a_device_twice_fails(columns):
    devices = [unit("xtail.xmout2_1", "xdut.tail2"), unit("xtail.xmout2_100", "xdut.tail2"),
               unit("xtail.xmout2_1000", "xdut.tail2")]
    with pytest.raises(measure.MeasureError):
        measure.unit_saturation(columns, devices)


def test_headroom_of_the_schematic_log():
    devices = schematic_tail()
    saturation = measure.unit_saturation(measure.saturation_voltages(SHOW_LOG), devices)
    assert measure.headroom(TAIL_VOLTS, devices, saturation, 1) == pytest.approx(0.6 - 0.19)
    assert measure.headroom(TAIL_VOLTS, devices, saturation, 2) == pytest.approx(0.5 - 0.170913)


@pytest.mark.parametrize("reverse", [False, True])
def test_headroom_is_the_least_over_the_units_in_both_orders(reverse):
    devices = [unit("x1", "xdut.tail1"), unit("x2", "xdut.tail1")]
    saturation = {"xdut.x1": 0.17, "xdut.x2": 0.21}
    if reverse:
        devices, saturation = devices[::-1], {"xdut.x1": 0.21, "xdut.x2": 0.17}
    assert measure.headroom(TAIL_VOLTS, devices, saturation, 1) == pytest.approx(0.6 - 0.21)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_unit_written_source_first_counts(reverse):
    devices = [unit("x1", "xdut.tail1"), unit("x2", "0", "xdut.tail1")]
    values = [0.17, 0.21][::-1] if reverse else [0.17, 0.21]
    saturation = {"xdut.x1": values[0], "xdut.x2": values[1]}
    assert measure.headroom(TAIL_VOLTS, devices, saturation, 1) == pytest.approx(0.6 - 0.21)


@pytest.mark.parametrize("devices", [
    [],
    [unit("x1", "xdut.tail2")],
    [unit("x1", "xdut.tail1", "xdut.ref")],
    [unit("x1", "xdut.tail1", "xdut.tail1")],
    [measure.Device("xdut.x1", "sg13_lv_nmos",
                    {"d": "xdut.tail1", "g": "xdut.ref", "s": "0", "b": "0"})],
])
def test_no_unit_on_the_tail_net_fails(devices):
    saturation = {d.path: 0.17 for d in devices}
    with pytest.raises(measure.MeasureError, match="no sg13_hv_nmos"):
        measure.headroom(TAIL_VOLTS, devices, saturation, 1)


def test_a_unit_without_vdss_fails():
    devices = [unit("x1", "xdut.tail1"), unit("x2", "xdut.tail1")]
    with pytest.raises(measure.MeasureError, match="no vdss"):
        measure.headroom(TAIL_VOLTS, devices, {"xdut.x1": 0.17}, 1)


# ------------------------------------------------------------------------------
# Gain, bandwidth and noise
# ------------------------------------------------------------------------------

def test_transducer_gain_by_hand():
    # 2 x |0.5 - (-0.5)| / 1 V is 2
    assert measure.transducer_gain(0.5, -0.5) == pytest.approx(20 * math.log10(2))
    assert measure.transducer_gain(0.25j, -0.25j, 2.0) \
        == pytest.approx(-20 * math.log10(2))


@pytest.mark.parametrize("outp, outn, source", [(0.5, -0.5, 0.0), (0.3, 0.3, 1.0),
                                                (0.0, 0.0, 1.0)])
def test_transducer_gain_of_no_source_or_no_output_fails(outp, outn, source):
    with pytest.raises(measure.MeasureError):
        measure.transducer_gain(outp, outn, source)


SWEEP = [10 ** (8 + k / 40) for k in range(161)]     # ac dec 40 100meg 100g


def single_pole(f, pole):
    return 20.0 - 10 * math.log10(1 + (f / pole) ** 2)


def test_single_pole_bandwidth_within_one_percent():
    pole = 5e9
    gains = [single_pole(f, pole) for f in SWEEP]
    exact = pole * math.sqrt(10 ** 0.3 * (1 + (SWEEP[0] / pole) ** 2) - 1)
    assert measure.bandwidth(SWEEP, gains, gains[0], SWEEP[0]) \
        == pytest.approx(exact, rel=0.01)


def test_rising_crossing_below_above_is_not_taken():
    # A high-pass corner at 200 MHz under the single pole at 5 GHz
    zero, pole, above = 2e8, 5e9, 1e9
    gains = [single_pole(f, pole)
             + 10 * math.log10((f / zero) ** 2 / (1 + (f / zero) ** 2)) for f in SWEEP]
    reference = single_pole(above, pole)
    found = measure.bandwidth(SWEEP, gains, reference, above)
    assert 4e9 < found < 6e9


def test_dip_below_above_is_not_taken():
    pole, above = 5e9, 1e9
    gains = [single_pole(f, pole) - 10 * math.exp(-(math.log10(f / 2e8) / 0.1) ** 2)
             for f in SWEEP]
    assert min(gains[:40]) < 15
    assert 4e9 < measure.bandwidth(SWEEP, gains, 20.0, above) < 6e9


def test_crossing_does_not_move_with_above_inside_its_segment():
    # The line from 0 dB at 1 GHz to -4 dB at 10 GHz falls 3 dB at 10^9.75 Hz
    frequencies, gains = [1e9, 1e10], [0.0, -4.0]
    assert measure.bandwidth(frequencies, gains, 0.0, 2e9) == pytest.approx(10 ** 9.75)


@pytest.mark.parametrize("frequencies, gains", [
    (SWEEP, [20.0] * len(SWEEP)),
    ([1e9], [20.0]),
    ([1e9, 1e10], [20.0]),
])
def test_bandwidth_that_never_falls_or_of_too_few_points_fails(frequencies, gains):
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(frequencies, gains, 20.0, 1e8)


@pytest.mark.parametrize("temp_c, kelvin", [(27.0, 300.15), (125.0, 398.15)])
def test_noise_figure_by_hand(temp_c, kelvin):
    by_hand = 10 * math.log10((2e-9) ** 2 / (4 * 1.380649e-23 * kelvin * 100))
    assert measure.noise_figure_db(2e-9, temp_c, 100) == pytest.approx(by_hand)


@pytest.mark.parametrize("noise, temp_c, rsource", [
    (0.0, 27.0, 100), (-2e-9, 27.0, 100), (2e-9, 27.0, 0), (2e-9, 27.0, -100),
    (float("nan"), 27.0, 100), (2e-9, -300.0, 100),
])
def test_noise_figure_of_non_positive_input_fails(noise, temp_c, rsource):
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(noise, temp_c, rsource)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

HALF = [[0.2 + 0.1j, 0.05 - 0.02j], [3.0 - 1.0j, 0.3 + 0.2j]]


def test_identical_halves_give_their_own_s_in_both_modes():
    sdd, scc = measure.mixed_mode(halves(HALF))
    assert_matrix(sdd, HALF)
    assert_matrix(scc, HALF)


def test_input_coupling_splits_the_modes():
    s = halves(HALF)
    s[0][1] = s[1][0] = 0.1
    sdd, scc = measure.mixed_mode(s)
    assert sdd[0][0] == pytest.approx(HALF[0][0] - 0.1)
    assert scc[0][0] == pytest.approx(HALF[0][0] + 0.1)


def test_mixed_mode_of_a_wrong_size_fails():
    with pytest.raises(measure.MeasureError):
        measure.mixed_mode(HALF)


@pytest.mark.parametrize("a", [0.5, 0.9 + 0j, 0.6j])
def test_matched_attenuator_mu_is_one_over_a_squared(a):
    assert measure.edwards_sinsky(attenuator(a)) == pytest.approx(1 / abs(a) ** 2)


def test_unilateral_with_no_output_reflection_fails():
    with pytest.raises(measure.MeasureError):
        measure.edwards_sinsky([[0.3 + 0j, 0j], [2.0 + 0j, 0j]])


@pytest.mark.parametrize("reverse", [False, True])
def test_least_mu_of_each_mode_in_both_orders(reverse):
    points = [single_ended(attenuator(0.8), attenuator(0.5)),
              single_ended(attenuator(0.5), attenuator(0.7))]
    differential, common = measure.least_mu(points[::-1] if reverse else points)
    assert differential == pytest.approx(1 / 0.64)
    assert common == pytest.approx(1 / 0.49)


def test_least_mu_of_no_point_fails():
    with pytest.raises(measure.MeasureError):
        measure.least_mu([])


def test_s_matrices_from_vectors():
    vectors = {f"s_{i}_{j}": [10 * i + j, -(10 * i + j)] for i in range(1, 5)
               for j in range(1, 5)}
    vectors["frequency"] = [1e8, 1e9]
    matrices = measure.s_matrices(vectors)
    assert len(matrices) == 2
    assert matrices[0][2][3] == 34 and matrices[1][3][0] == -41
    del vectors["s_2_3"]
    with pytest.raises(measure.MeasureError):
        measure.s_matrices(vectors)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_unknown_bench_is_a_usage_error(capsys):
    assert measure.main(["nosuchbench"]) == 2
    assert measure.main([]) == 2
    assert "usage" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["dc"]) == 1
    assert "SIGNOFF_DIR not set" in capsys.readouterr().err


def test_bench_of_an_empty_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["dc"]) == 1


@pytest.mark.parametrize("text", [None, "hot"])
def test_missing_or_garbled_temperature_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(measure.MeasureError):
        measure.environment_number("SIGNOFF_TEMP")


# ------------------------------------------------------------------------------
# Figures just past and inside the rows of signoff/driver.toml
# ------------------------------------------------------------------------------

def row_limit(name, bound):
    with open(ROOT / "signoff" / "driver.toml", "rb") as handle:
        rows = {r["name"]: r for r in tomllib.load(handle)["spec"]}
    return rows[name][bound]


@pytest.mark.parametrize("step, past", [(0.002, True), (-0.002, False)])
def test_rest_figures_just_past_and_inside_their_rows(step, past):
    vce = row_limit("vce_max", "max") + step
    vbc = row_limit("vbc_max", "max") + step
    devices, vectors = run_of([hbt("q1", vce, 0.8, 0.0, 1e-3),
                               hbt("q2", 1.0, 1.0 + vbc, 0.2, 1e-3)])
    figures = measure.rest_figures(devices, vectors)
    assert (figures["vce_max_v"] > row_limit("vce_max", "max")) is past
    assert (figures["vbc_max_v"] > row_limit("vbc_max", "max")) is past


@pytest.mark.parametrize("step, past", [(-0.002, True), (0.002, False)])
def test_headroom_just_past_and_inside_its_row(step, past):
    devices = [unit("xtail.xmout1_1", "xdut.tail1")]
    limit = row_limit("tail1_headroom", "min")
    saturation = {"xdut.xtail.xmout1_1": 0.6 - limit - step}
    figure = measure.headroom(TAIL_VOLTS, devices, saturation, 1)
    assert (figure < limit) is past


@pytest.mark.parametrize("step, past", [(-0.002, True), (0.002, False)])
def test_mu_just_past_and_inside_its_row(step, past):
    limit = row_limit("mu_min", "min")
    # A matched attenuator's factor is 1 / a^2
    a = complex(1 / math.sqrt(limit + step))
    s = [[0, 0, a, 0], [0, 0, 0, a], [a, 0, 0, 0], [0, a, 0, 0]]
    assert (min(measure.least_mu([s])) < limit) is past


# ------------------------------------------------------------------------------
# Power-up figures over the sweep and the off point
# ------------------------------------------------------------------------------

def power_up_runs(monkeypatch, sweep_vce, off_vce, off_current):
    q_sweep, sweep = hbt("q1", sweep_vce, 0.8, 0.0, 1e-3)
    _, off = hbt("q1", off_vce, 0.8, 0.0, off_current)
    runs = {"power_corner.raw": sweep, "power_high.raw": sweep,
            "off_corner.raw": off, "off_high.raw": off}
    monkeypatch.setattr(measure, "run_devices", lambda run: [q_sweep])
    monkeypatch.setattr(measure, "read_raw", lambda path: runs[path.name])


@pytest.mark.parametrize("sweep_vce, off_vce", [(1.0, 1.2), (1.2, 1.0)])
def test_hbt_carrying_current_with_iref_off_counts_in_the_sweep(monkeypatch, tmp_path,
                                                                 sweep_vce, off_vce):
    power_up_runs(monkeypatch, sweep_vce, off_vce, 1e-3)
    figures = measure.power_up_figures(tmp_path)
    assert figures["npn_vce_on_v"] == pytest.approx(1.2)
    assert "off_npn_vce_on_v" not in figures


def test_hbt_off_without_current_leaves_the_sweep_vce(monkeypatch, tmp_path):
    power_up_runs(monkeypatch, 1.0, 2.0, 0.0)
    figures = measure.power_up_figures(tmp_path)
    assert figures["npn_vce_on_v"] == pytest.approx(1.0)
    assert figures["off_npn_vcb_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_collector_to_substrate_largest_in_both_orders(reverse):
    devices, vectors = both_orders([hbt("q1", 2.0, 0.9, 0.8, 1e-3),
                                    hbt("q2", 1.0, 0.2, 0.3, 1e-3)], reverse)
    assert measure.stresses(devices, vectors)["npn_vcs_v"] == \
        (pytest.approx(2.0), "xdut.q1", 0)
