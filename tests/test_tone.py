# ==============================================================================
# test_tone.py : compression and EVM benches against second calculations
# ==============================================================================

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from kemlay import measure, qam, tone
from tests.conftest import CASES, ROOT, spice_init
from tests.test_driver import header

F0      = 2.4e9
TARGET  = -5.0       # dBm, the corner's pout_tone_dbm
A1      = 10.0       # cubic's linear term, 20 dB transducer gain
DRIVER  = ROOT / "netlists" / "driver" / "driver.spice"
RATED   = 0.0298     # V, the driver's drive for -5 dBm at tt

# ------------------------------------------------------------------------------
# A bench folder as signoff builds it
# ------------------------------------------------------------------------------

def bench_on(folder, cells, monkeypatch, extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header(27, extra)) + "\n")
    (folder / "cells.spice").write_text(cells)
    spice_init(folder)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return tone.Bench(folder, folder / "header.spice", folder / "cells.spice",
                      F0, 100.0, 100.0)


def case(name):
    return (CASES / name).read_text()


def cubic(tmp_path, monkeypatch, a3, a1=A1):
    return bench_on(tmp_path, case("tone_cubic.spice"), monkeypatch,
                    [f".param a1={a1} a3={a3}"])


def cubic_gain(amplitude, a3, a1=A1):
    """First-harmonic Vout / Vs of the cubic, vin being half of Vs."""
    return a1 / 2 + 3 * a3 * amplitude ** 2 / 32


def amplitude_of(drive_dbm):
    return math.sqrt(8 * 100.0 * tone.watts(drive_dbm))


# ------------------------------------------------------------------------------
# Index against the behavioural cubic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [-300.0, 300.0])
def test_index_of_a_cubic_is_its_closed_form(tmp_path, monkeypatch, a3):
    figures = tone.tone_command(cubic(tmp_path, monkeypatch, a3), TARGET)
    rated = amplitude_of(figures["drive_dbm"])
    small = rated * 10 ** (-tone.BACKOFF / 20)
    exact = 100 * abs(cubic_gain(small, a3) - cubic_gain(rated, a3)) \
        / abs(cubic_gain(small, a3))
    # reltol = 1e-4 of benches/driver/tone.sp leaves 0.04 %, 1e-3 left 1.4 %
    assert figures["eps_pct"] == pytest.approx(exact, rel=2e-3)
    # 3 a3 A^2 / (4 a1) with A the input amplitude, half of the source's
    assert figures["eps_pct"] == pytest.approx(
        100 * 3 * abs(a3) * (rated / 2) ** 2 / (4 * A1), rel=4e-3)
    assert 1.0 < figures["eps_pct"] < 2.0
    assert math.copysign(1, figures["compression_db"]) == math.copysign(1, a3)
    assert abs(figures["pout_dbm"] - TARGET) <= tone.TOLERANCE
    assert figures["gain_ac_db"] == pytest.approx(20.0, abs=1e-6)


def first_error_a3(error_db, a1=A1):
    """a3 whose first step, at the .ac gain's drive, misses by error_db."""
    start = tone.amplitude_for(TARGET, a1 / 2, 100.0)
    return (10 ** (error_db / 20) - 1) * 16 * a1 / (3 * start ** 2)


@pytest.mark.parametrize("error_db, steps", [(-0.045, 1), (-0.055, 2)])
def test_search_stops_inside_its_tolerance(tmp_path, monkeypatch, error_db, steps):
    bench = cubic(tmp_path, monkeypatch, first_error_a3(error_db))
    result, taken = tone.search(bench, TARGET, A1 / 2, "rated")
    assert taken == steps
    assert abs(result.pout_dbm - TARGET) <= tone.TOLERANCE


def test_search_that_cannot_reach_the_power_fails(tmp_path, monkeypatch, capsys):
    # A cubic that turns over at -14.8 dBm
    bench = cubic(tmp_path, monkeypatch, -30000.0)
    with pytest.raises(tone.ToneError):
        tone.search(bench, TARGET, A1 / 2, "rated")
    environment(monkeypatch, bench)
    assert tone.main(["tone"]) == 1
    assert " = " not in capsys.readouterr().out


def environment(monkeypatch, bench):
    values = {"SIGNOFF_DIR": bench.folder, "SIGNOFF_HEADER": bench.header,
              "SIGNOFF_NETLIST": bench.netlist, "SIGNOFF_F0": F0,
              "SIGNOFF_RSOURCE": 100, "SIGNOFF_RLOAD": 100,
              "SIGNOFF_POUT_TONE_DBM": TARGET, "SIGNOFF_POUT_AVG_DBM": -8,
              "SIGNOFF_SYMBOL_RATE": 28e6, "SIGNOFF_ROLLOFF": 0.25}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))


# ------------------------------------------------------------------------------
# AM/PM sense against a known phase lead
# ------------------------------------------------------------------------------

LEAD_K = 8.0e4      # of the phase-lead network, a lead near 1 degree


def test_phase_lead_is_positive_and_its_size(tmp_path, monkeypatch):
    bench = bench_on(tmp_path, case("tone_phase_lead.spice"), monkeypatch,
                     [f".param a1={A1} k={LEAD_K}"])
    figures = tone.tone_command(bench, TARGET)
    rated = amplitude_of(figures["drive_dbm"]) / 2
    lead = LEAD_K * 1e-12 * 2 * math.pi * F0 * rated ** 2 / (4 * A1)
    assert figures["phase_deg"] > 0
    assert figures["phase_deg"] == pytest.approx(math.degrees(math.atan(lead)), rel=0.02)
    assert figures["eps_pct"] == pytest.approx(100 * lead, rel=0.02)


def test_qam_curves_see_the_lead(tmp_path, monkeypatch):
    bench = bench_on(tmp_path, case("tone_phase_lead.spice"), monkeypatch,
                     [f".param a1={A1} k={LEAD_K}"])
    figures = tone.qam_command(bench, -8.0, 28e6, 0.25)
    # The gain a1 (1 + j x) rises as 1 / cos of its lead
    assert figures["am_pm_deg"] > 0
    assert figures["am_am_db"] == pytest.approx(
        -20 * math.log10(math.cos(math.radians(figures["am_pm_deg"]))), rel=0.02)
    assert figures["pout_dbm"] == pytest.approx(-8.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Floors on a linear network
# ------------------------------------------------------------------------------

@pytest.fixture
def linear(tmp_path, monkeypatch):
    return bench_on(tmp_path, case("tone_linear.spice"), monkeypatch)


def test_index_floor_on_a_linear_network(linear):
    figures = tone.tone_command(linear, TARGET)
    assert figures["eps_pct"] < 0.05
    assert figures["steps"] == 1
    # The transient's DFT against .ac, and the available power by hand
    assert figures["gain_db"] == pytest.approx(figures["gain_ac_db"], abs=0.01)
    assert figures["drive_dbm"] + figures["gain_db"] == \
        pytest.approx(figures["pout_dbm"], abs=0.01)


def test_evm_floor_on_a_linear_network(linear):
    figures = tone.qam_command(linear, -8.0, 28e6, 0.25)
    assert figures["evm_pct"] < 0.05
    assert figures["pout_dbm"] == pytest.approx(-8.0, abs=1e-6)


def test_modulated_transient_floor_on_a_linear_network(linear):
    record = qam.record(28e6, 0.25, symbols=16, span=6)
    source, out = tone.modulated(linear, record, 0.5)
    aligned = qam.advance(out, qam.delay(out, source, record))
    sent = qam.demodulate(source, record)
    assert qam.evm_pct(qam.demodulate(aligned, record), sent) < 0.05


@pytest.mark.xfail(strict=True, reason="the modulated source realises the 16-symbol "
                   "record to 0.134 % EVM, above the 0.05 % floor; the cross-check "
                   "feeds its model from the demodulated source, so this does not "
                   "enter it")
def test_modulated_source_realises_the_record(linear):
    record = qam.record(28e6, 0.25, symbols=16, span=6)
    source, _ = tone.modulated(linear, record, 0.5)
    ideal = qam.demodulate(record.samples, record)
    sent = qam.demodulate(qam.advance(source, qam.delay(source, record.samples,
                                                        record)), record)
    assert qam.evm_pct(sent, ideal) < 0.05


# ------------------------------------------------------------------------------
# Lead-in against a slow node that the drive kicks
# ------------------------------------------------------------------------------

KICK_KS = 133.0     # of the square node, a settled index near 1 %


def kicked_index(rated, small, k):
    """Settled index of the kicked gain a1 (1 + 5 k ks A^2 / 420)."""
    gain = lambda amplitude: 1 + 5 * k * KICK_KS * (amplitude / 2) ** 2 / 420
    return 100 * abs(gain(small) - gain(rated)) / abs(gain(small))


def kicked(tmp_path, monkeypatch, k):
    return bench_on(tmp_path, case("tone_kicked.spice"), monkeypatch,
                    [f".param a1={A1} k={k} ks={KICK_KS}"])


@pytest.mark.parametrize("k", [-10.0, 10.0])
def test_lead_in_settles_a_kicked_node(tmp_path, monkeypatch, k):
    bench = kicked(tmp_path, monkeypatch, k)
    rest = tone.small_signal(bench)
    rated, small, _ = tone.compression(bench, TARGET, rest)
    exact = kicked_index(rated.amplitude, small.amplitude, k)
    index = lambda label, **run: tone.index_pct(
        tone.tone(bench, small.amplitude, f"{label}_small", rest, **run).gain,
        tone.tone(bench, rated.amplitude, f"{label}_rated", rest, **run).gain)
    settled = index("settled", cycles=tone.SETTLED, held=False)
    plain = index("plain", held=False)
    assert settled == pytest.approx(exact, rel=0.005)
    assert tone.index_pct(small.gain, rated.gain) == pytest.approx(exact, rel=0.01)
    # Without the hold the kick is still on IREF in the window
    assert plain > 2 * exact


@pytest.mark.parametrize("offset, fails", [(-1.5e-6, True), (1.5e-6, True),
                                           (-0.5e-6, False), (0.5e-6, False)])
def test_hold_off_the_operating_point_fails(linear, offset, fails):
    # IREF of the linear network sits on 1 kohm, so 1 uV off draws 1 nA
    rest = tone.small_signal(linear)
    rest.reference += offset
    if fails:
        with pytest.raises(tone.ToneError, match="not its operating point"):
            tone.tone(linear, 0.05, "probe", rest)
    else:
        tone.tone(linear, 0.05, "probe", rest)


def test_hold_is_gone_before_the_window(tmp_path, monkeypatch):
    bench = kicked(tmp_path, monkeypatch, 10.0)
    tone.tone(bench, 0.05, "probe")
    vectors = measure.read_raw(bench.folder / "probe.raw")
    times = np.array(measure.vector(vectors, "time"))
    current = np.array(measure.vector(vectors, "i(vheld)"))
    assert np.abs(current[times < tone.HOLD / F0]).max() > 0
    assert np.all(np.abs(current[times >= tone.RELEASE / F0]) < 1e-15)


def test_transient_too_short_for_the_lead_in_fails(linear):
    rest = tone.small_signal(linear)
    with pytest.raises(tone.ToneError, match="window"):
        tone.tone(linear, 0.05, "short", rest, cycles=tone.RELEASE + tone.WINDOW - 1)
    tone.tone(linear, 0.05, "shortest", rest, cycles=tone.RELEASE + tone.WINDOW)


# ------------------------------------------------------------------------------
# Peak probes
# ------------------------------------------------------------------------------

SECOND = """Rcollect2 VCC    c2     1.2k
Rbase2    VCC    b2     1meg
XQsecond  c2 b2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
"""


def with_second(text, first):
    """The cubic with a second HBT, before or after the first one."""
    lines = text.splitlines(keepends=True)
    probe = next(k for k, line in enumerate(lines) if line.startswith("XQprobe"))
    if first:
        lines.insert(probe, SECOND)
    else:
        lines.insert(probe + 1, SECOND)
    return "".join(lines)


@pytest.mark.parametrize("first", [True, False])
def test_peak_probes_take_the_greatest_of_the_carrying(tmp_path, monkeypatch, first):
    bench = bench_on(tmp_path, with_second(case("tone_cubic.spice"), first),
                     monkeypatch, [f".param a1={A1} a3=0"])
    result = tone.tone(bench, 0.05, "probe")
    op = measure.read_raw(tmp_path / "small_signal_op.raw")
    node = lambda name: op[f"v(xdut.{name})"][0]
    assert result.vbc_peak == pytest.approx(
        max(node("b") - node("c"), node("b2") - node("c2")), abs=1e-6)
    assert result.vce_peak == pytest.approx(max(node("c"), node("c2")), abs=1e-6)
    # The 1.2 kohm collector sits nearer saturation, the 1 kohm one higher
    assert result.vbc_peak == pytest.approx(node("b2") - node("c2"), abs=1e-6)
    assert result.vce_peak == pytest.approx(node("c"), abs=1e-6)


def test_peak_drive_delivers_the_record_peak(tmp_path, monkeypatch):
    bench = cubic(tmp_path, monkeypatch, -300.0)
    figures = tone.tone_command(bench, TARGET, peak_dbm=-1.4)
    assert abs(figures["pep_dbm"] + 1.4) <= tone.TOLERANCE
    assert figures["vbc_peak_v"] < 0 < figures["vce_peak_v"]


def test_no_carrying_hbt_fails(tmp_path, monkeypatch):
    # Base and collector both to VSS, since a base held only by 1 Mohm lets
    # the model's avalanche current turn the HBT on at 2.5 V
    text = case("tone_cubic.spice").replace("Rbase     VCC", "Rbase     VSS") \
        .replace("Rcollect  VCC", "Rcollect  VSS")
    bench = bench_on(tmp_path, text, monkeypatch, [f".param a1={A1} a3=0"])
    with pytest.raises(measure.MeasureError, match="carries"):
        tone.tone(bench, 0.05, "probe")


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_unknown_subcircuit_fails(tmp_path, monkeypatch):
    bench = bench_on(tmp_path, case("tone_linear.spice").replace(".subckt driver",
                                                                 ".subckt other"),
                     monkeypatch)
    with pytest.raises((tone.ToneError, measure.MeasureError)):
        tone.small_signal(bench)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    bench = bench_on(tmp_path, case("tone_linear.spice"), monkeypatch)
    bench.netlist.unlink()
    with pytest.raises(tone.ToneError):
        tone.tone(bench, 0.05, "probe")


def test_truncated_run_fails(linear):
    tone.tone(linear, 0.05, "probe")
    raw = linear.folder / "probe.raw"
    raw.write_text(raw.read_text()[: len(raw.read_text()) // 2])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(raw)


@pytest.mark.parametrize("reference", [float("nan"), float("inf")])
def test_garbled_operating_point_fails(linear, reference):
    rest = tone.small_signal(linear)
    rest.reference = reference
    with pytest.raises(tone.ToneError):
        tone.tone(linear, 0.05, "probe", rest)


def test_partial_cycles_fail():
    with pytest.raises(tone.ToneError):
        tone.phasor(np.zeros(tone.POINTS * 3 + 5))


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tone.main(["tone"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Driver at low drive
# ------------------------------------------------------------------------------

def test_driver_index_floor_at_low_drive(tmp_path, monkeypatch):
    # Design review, DR7: two drives 30 dB and 40 dB below the rated one
    bench = bench_on(tmp_path, DRIVER.read_text(), monkeypatch)
    rest = tone.small_signal(bench)
    high = tone.tone(bench, RATED * 10 ** (-30 / 20), "high", rest)
    low = tone.tone(bench, RATED * 10 ** (-40 / 20), "low", rest)
    assert tone.index_pct(low.gain, high.gain) < 0.05


# ------------------------------------------------------------------------------
# EVM of the modulated transient against the curves
# ------------------------------------------------------------------------------
# Kemlay architecture, section 4: the 16-symbol record with a span of 6
# symbols, on the driver schematic at tt. Both paths use the same record,
# filter and demodulation, and the model takes the source's own envelope,
# so the short span's ISI and the source's realisation cancel. The scale
# puts the record's peak at 0.098 V of source, where the curves of the sized
# driver give about 3 % of EVM, well above the floors of either path.

CROSS_TOP   = 0.12     # V, highest level of the curves
CROSS_SCALE = 0.175    # of the record, about 3 % of EVM on the curves


def test_evm_of_the_transient_agrees_with_the_curves(tmp_path, monkeypatch):
    bench = bench_on(tmp_path, DRIVER.read_text(), monkeypatch)
    record = qam.record(28e6, 0.25, symbols=16, span=6)
    rest = tone.small_signal(bench)
    with ThreadPoolExecutor(max_workers=2) as pool:
        curves = pool.submit(tone.curves_of, bench, CROSS_TOP, rest)
        transient = pool.submit(tone.modulated, bench, record, CROSS_SCALE)
        curves, _ = curves.result()
        source, out = transient.result()
    ideal = qam.demodulate(record.samples, record)
    aligned = qam.advance(out, qam.delay(out, source, record))
    simulated = qam.demodulate(aligned, record)
    modelled = qam.demodulate(curves.apply(source), record)
    evm_simulated = qam.evm_pct(simulated, ideal)
    evm_modelled = qam.evm_pct(modelled, ideal)
    apart = qam.evm_pct(simulated, modelled)
    print(f"evm simulated {evm_simulated:.4f} %, modelled {evm_modelled:.4f} %, "
          f"symbol by symbol {apart:.4f} %")
    assert 2.0 < evm_modelled < 4.0
    assert evm_simulated == pytest.approx(evm_modelled, rel=0.1)
    assert apart < evm_modelled / 4
