# ==============================================================================
# tone.py : compression and EVM bench commands of the driver
# ==============================================================================

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
from scipy import interpolate

from kemlay import measure, qam

ROOT       = Path(__file__).resolve().parent.parent
TEMPLATES  = ROOT / "benches" / "driver"
CYCLES     = 48       # carrier cycles of a tone transient
POINTS     = 32       # points a carrier cycle
WINDOW     = 16       # last cycles, taken as settled, in the DFT
HOLD       = 24       # cycles with the mirror's reference node held
RELEASE    = 32       # cycle by which the hold has ramped to nothing
HELD_OHMS  = 10.0     # of the hold, 1 ns on the node's 97 pF
START      = 1e-9     # A in the hold at the start, 0.9 uV on the node
SETTLED    = 1440     # carrier cycles of a settled run, benches/cases
TOLERANCE  = 0.05     # dB of delivered power, drive search
STEPS      = 5        # transients of one drive search, at most
BACKOFF    = 30.0     # dB below the rated drive, small-signal gain
LEVELS     = 12       # drive levels of the AM/AM and AM/PM curves
HEADROOM   = 1.15     # top level over the record's peak at the .ac gain
FAULTS     = ("simulation(s) aborted", "timestep too small", "no such vector")


class ToneError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Conditions of a run
# ------------------------------------------------------------------------------

@dataclass
class Bench:
    folder:  Path
    header:  Path
    netlist: Path
    f0:      float
    rsource: float
    rload:   float

    @classmethod
    def from_environment(cls):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise ToneError(f"{name} not set; run under signoff")
        number = measure.environment_number
        return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), number("SIGNOFF_F0"),
                   number("SIGNOFF_RSOURCE"), number("SIGNOFF_RLOAD"))

    def devices(self):
        """Kit devices of the driver as the decks instantiate it."""
        if not self.netlist.is_file():
            raise ToneError(f"no netlist {self.netlist}")
        top = "\nXdut inp inn outp outn iref vdd 0 driver\n"
        return measure.flatten(self.netlist.read_text(errors="replace") + top)


def dbm(watts):
    if not watts > 0:
        raise ToneError(f"no power to give in dBm: {watts} W")
    return 10 * math.log10(watts / 1e-3)


def watts(power_dbm):
    return 1e-3 * 10 ** (power_dbm / 10)


def amplitude_for(power_dbm, gain, rload):
    """Source amplitude that delivers the power at the given gain."""
    if not abs(gain) > 0:
        raise ToneError("a gain of zero delivers no power")
    return math.sqrt(2 * rload * watts(power_dbm)) / abs(gain)


def available_dbm(amplitude, rsource):
    """Available power of a source of open-circuit amplitude across rsource."""
    return dbm(amplitude ** 2 / (8 * rsource))


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_deck(bench, name, template, **fields):
    """One deck from a template of benches/driver, run in the bench folder."""
    text = Template((TEMPLATES / template).read_text()).substitute(
        header=bench.header, netlist=bench.netlist, name=name, **fields)
    deck = bench.folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=bench.folder,
                            env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (bench.folder / f"{name}.log").write_text(log)
    faults = failures(log)
    if result.returncode != 0 or faults:
        raise ToneError(f"{deck.name}: ngspice exit {result.returncode}"
                        + (f", {faults[0]}" if faults else ""))
    return log


def failures(log):
    """Lines of an ngspice log that void its run. A singular matrix is only
    a warning, on the way to gmin stepping."""
    return [line.strip() for line in log.splitlines()
            if line.lower().lstrip().startswith("error")
            or any(words in line.lower() for words in FAULTS)]


def on_grid(vectors, name, grid):
    """A vector at the grid's times, by a cubic spline on the run's points."""
    times = np.array(measure.vector(vectors, "time"), dtype=float)
    values = np.array(measure.vector(vectors, name), dtype=float)
    if len(times) < 4 or times[-1] < grid[-1] * (1 - 1e-9):
        raise ToneError(f"the run ends at {times[-1] if len(times) else 0:.4g} s, "
                        f"before {grid[-1]:.4g} s")
    keep = np.concatenate(([True], np.diff(times) > 0))
    return interpolate.CubicSpline(times[keep], values[keep])(grid)


def phasor(samples):
    """First harmonic of whole cycles sampled at POINTS a cycle."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) == 0 or len(samples) % POINTS:
        raise ToneError(f"{len(samples)} samples are no whole number of cycles")
    return complex(qam.envelope(samples, POINTS).mean())


# ------------------------------------------------------------------------------
# One drive
# ------------------------------------------------------------------------------

@dataclass
class Tone:
    amplitude: float     # V, open-circuit source
    gain:      complex   # first-harmonic Vout over Vs
    pout_dbm:  float     # first harmonic delivered
    vbc_peak:  float     # V, largest forward base-collector, carrying HBTs
    vce_peak:  float     # V, largest collector-emitter, carrying HBTs


@dataclass
class Rest:
    gain:      complex   # Vout / Vs at f0 from .ac
    hbts:      list      # npn13G2 carrying current at the operating point
    reference: float     # V at IREF, the operating point


def small_signal(bench):
    """Operating point and .ac gain at f0, with no transient."""
    analyses = ("op\nwrite small_signal_op.raw\n"
                f"ac lin 1 {bench.f0} {bench.f0}\n"
                "write small_signal_ac.raw v(outp) v(outn)")
    run_deck(bench, "small_signal", "tone.sp", half=0, f0=bench.f0,
             options="savecurrents", lead_in="", analyses=analyses)
    spot = measure.read_raw(bench.folder / "small_signal_ac.raw")
    op = measure.read_raw(bench.folder / "small_signal_op.raw")
    gain = measure.vector(spot, "v(outp)")[0] - measure.vector(spot, "v(outn)")[0]
    return Rest(gain, measure.carrying_hbts(bench.devices(), op),
                float(measure.vector(op, "v(iref)")[0]))


def lead_in(reference, f0):
    """Deck lines that hold IREF at its operating point through the first
    HOLD cycles and ramp the hold to nothing by RELEASE."""
    if not math.isfinite(reference):
        raise ToneError(f"no operating point to hold IREF at: {reference}")
    return (f"Vheld     iref_held 0      {reference:.17g}\n"
            f"Vlead     lead_in   0      pwl(0 1 {HOLD / f0:.9g} 1 {RELEASE / f0:.9g} 0)\n"
            f"Bheld     iref   iref_held i = v(lead_in) * (v(iref) - v(iref_held)) "
            f"/ {HELD_OHMS}")


def hbt_nodes(devices):
    nodes = []
    for device in devices:
        if device.model == "npn13g2":
            for terminal in ("c", "b", "e"):
                node = device.terminals[terminal]
                if node not in ("0", "gnd") and node not in nodes:
                    nodes.append(node)
    return nodes


def tone(bench, amplitude, name, rest=None, cycles=CYCLES, held=True):
    """One transient at the given drive, and its first harmonics over the
    last WINDOW cycles. Held, the lead-in holds IREF before the window."""
    if cycles < (RELEASE if held else 0) + WINDOW:
        raise ToneError(f"{name}: {cycles} cycles leave no {WINDOW}-cycle window "
                        f"after the lead-in")
    rest = small_signal(bench) if rest is None else rest
    step = 1 / (POINTS * bench.f0)
    stop = cycles / bench.f0
    probes = " ".join(f"v({n})" for n in hbt_nodes(rest.hbts))
    hold = "i(vheld)" if held else ""
    analyses = (f"tran {step:.9g} {stop:.9g} 0 {step:.9g}\n"
                f"write {name}.raw v(outp) v(outn) v(sp) v(sn) {hold} {probes}")
    run_deck(bench, name, "tone.sp", half=f"{amplitude / 2:.9g}", f0=bench.f0,
             options="", analyses=analyses,
             lead_in=lead_in(rest.reference, bench.f0) if held else "")
    vectors = measure.read_raw(bench.folder / f"{name}.raw")
    if held:
        # A hold off the operating point would kick the node it settles
        current = measure.vector(vectors, "i(vheld)")[0]
        if not abs(current) <= START:
            raise ToneError(f"{name}: the hold of IREF carries {current:.3g} A at "
                            f"the start, so {rest.reference:.9g} V is not its "
                            f"operating point")
    grid = (cycles - WINDOW) / bench.f0 + np.arange(WINDOW * POINTS) * step
    out = on_grid(vectors, "v(outp)", grid) - on_grid(vectors, "v(outn)", grid)
    source = on_grid(vectors, "v(sp)", grid) - on_grid(vectors, "v(sn)", grid)
    vout, vs = phasor(out), phasor(source)
    if not abs(vs) > 0:
        raise ToneError(f"{name}: the source has no first harmonic")

    # Peaks over the settled cycles, on the run's own points
    times = np.array(measure.vector(vectors, "time"))
    settled = times >= grid[0]
    at = lambda node: np.zeros(settled.sum()) if node in ("0", "gnd") else \
        np.array(measure.vector(vectors, f"v({node})"))[settled]
    vbc = max(np.max(at(d.terminals["b"]) - at(d.terminals["c"])) for d in rest.hbts)
    vce = max(np.max(at(d.terminals["c"]) - at(d.terminals["e"])) for d in rest.hbts)
    return Tone(amplitude, vout / vs, dbm(abs(vout) ** 2 / (2 * bench.rload)),
                float(vbc), float(vce))


def search(bench, target_dbm, gain, label, rest=None):
    """Drive whose first harmonic delivers the target, by a secant on the
    delivered power in dB against the drive in dB, started at the gain."""
    amplitude = amplitude_for(target_dbm, gain, bench.rload)
    tried = []
    for step in range(1, STEPS + 1):
        result = tone(bench, amplitude, f"{label}_{step}", rest)
        tried.append(result)
        error = result.pout_dbm - target_dbm
        if abs(error) <= TOLERANCE:
            return result, step
        if len(tried) == 1:
            slope = 1.0
        else:
            last, before = tried[-1], tried[-2]
            slope = (last.pout_dbm - before.pout_dbm) / \
                (20 * math.log10(last.amplitude / before.amplitude))
            if not slope > 0:
                raise ToneError(f"{label}: delivered power falls with drive, "
                                f"slope {slope:.3g} dB/dB")
        amplitude *= 10 ** (-error / slope / 20)
    raise ToneError(f"{label}: no drive within {TOLERANCE} dB of {target_dbm} dBm "
                    f"in {STEPS} steps, last {tried[-1].pout_dbm:.3f} dBm")


def index_pct(small, large):
    """Complex gain-compression index |H - Hhat| / |H|."""
    return 100 * abs(small - large) / abs(small)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def peak_gain(small, rated, target_dbm, rload):
    """Gain at the drive that delivers the target, from a cubic through the
    small-signal and the rated drive."""
    loss = 1 - abs(rated.gain) / abs(small.gain)
    gain = rated.gain
    for _ in range(20):
        amplitude = amplitude_for(target_dbm, gain, rload)
        gain = small.gain * (1 - loss * (amplitude / rated.amplitude) ** 2)
    return gain


def compression(bench, pout_dbm, rest):
    """Rated and small-signal tones, and the steps of the search."""
    rated, steps = search(bench, pout_dbm, rest.gain, "rated", rest)
    small = tone(bench, rated.amplitude * 10 ** (-BACKOFF / 20), "small", rest)
    return rated, small, steps


def tone_command(bench, pout_dbm, peak_dbm=None):
    rest = small_signal(bench)
    rated, small, steps = compression(bench, pout_dbm, rest)
    ratio = rated.gain / small.gain
    figures = {
        "eps_pct":        index_pct(small.gain, rated.gain),
        "compression_db": 20 * math.log10(abs(ratio)),
        "phase_deg":      math.degrees(np.angle(ratio)),
        "gain_db":        20 * math.log10(2 * abs(small.gain)),
        "gain_ac_db":     20 * math.log10(2 * abs(rest.gain)),
        "drive_dbm":      available_dbm(rated.amplitude, bench.rsource),
        "pout_dbm":       rated.pout_dbm,
        "steps":          steps,
    }
    if peak_dbm is not None:
        start = peak_gain(small, rated, peak_dbm, bench.rload)
        peak, peak_steps = search(bench, peak_dbm, start, "peak", rest)
        figures.update({"pep_dbm":    peak.pout_dbm,
                        "vbc_peak_v": peak.vbc_peak,
                        "vce_peak_v": peak.vce_peak,
                        "peak_steps": peak_steps})
    return figures


def levels(top):
    """The small-signal level, then levels even in power up to the top."""
    return [top * 10 ** (-BACKOFF / 20)] + \
        [top * math.sqrt(k / (LEVELS - 1)) for k in range(1, LEVELS)]


def curves_of(bench, top, rest=None):
    rest = small_signal(bench) if rest is None else rest
    tones = [tone(bench, a, f"level_{k + 1}", rest)
             for k, a in enumerate(levels(top))]
    return qam.Curves([t.amplitude for t in tones], [t.gain for t in tones]), tones


def qam_command(bench, pout_avg_dbm, symbol_rate, rolloff):
    record = qam.record(symbol_rate, rolloff)
    rest = small_signal(bench)
    linear = math.sqrt(2 * bench.rload * watts(pout_avg_dbm) / record.mean_power()) \
        / abs(rest.gain)
    top = HEADROOM * linear * np.max(np.abs(record.samples))
    curves, tones = curves_of(bench, top, rest)
    scale = qam.drive_for_power(record, curves, 2 * bench.rload * watts(pout_avg_dbm))
    out = curves.apply(scale * record.samples)
    received = qam.demodulate(out, record)
    peak = scale * np.max(np.abs(record.samples))
    relative = curves.gain(peak) / curves.gain(curves.amplitudes[0])
    write_curves(bench.folder / "qam_curves.csv", tones, bench)
    write_symbols(bench.folder / "qam_symbols.csv", record.symbols, received)
    delivered = np.mean(np.abs(curves.apply(scale * record.body())) ** 2) \
        / (2 * bench.rload)
    return {
        "evm_pct":    qam.evm_pct(received, record.symbols),
        "pout_dbm":   dbm(delivered),
        "papr_db":    record.papr_db(),
        "am_am_db":   20 * math.log10(abs(relative)),
        "am_pm_deg":  math.degrees(np.angle(relative)),
        "drive_dbm":  dbm(record.mean_power(scale) / (8 * bench.rsource)),
    }


def write_curves(path, tones, bench):
    lines = ["# kemlay.tone qam: first-harmonic gain at each drive level",
             "amplitude_v,drive_dbm,pout_dbm,gain_db,phase_deg"]
    for t in tones:
        lines.append(f"{t.amplitude:.6g},{available_dbm(t.amplitude, bench.rsource):.4f},"
                     f"{t.pout_dbm:.4f},{20 * math.log10(2 * abs(t.gain)):.4f},"
                     f"{math.degrees(np.angle(t.gain)):.4f}")
    path.write_text("\n".join(lines) + "\n")


def write_symbols(path, reference, received):
    gain = np.vdot(reference, received) / np.vdot(reference, reference)
    lines = ["# kemlay.tone qam: symbols after the matched filter and the gain correction",
             "reference_i,reference_q,received_i,received_q"]
    for s, r in zip(reference, received / gain):
        lines.append(f"{s.real:.6f},{s.imag:.6f},{r.real:.6f},{r.imag:.6f}")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Modulated carrier
# ------------------------------------------------------------------------------

def pwl(times, values):
    pairs = [f"{t:.9g} {v:.9g}" for t, v in zip(times, values)]
    return "\n+ ".join(" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4))


def modulated(bench, record, scale, name="modulated"):
    """Source and output envelopes of one transient of the record on the
    carrier, at the record's rate, demodulated alike."""
    cycles = qam.to_cycles(scale * record.samples, bench.f0, record)
    times = np.arange(len(cycles)) / bench.f0
    step = 1 / (POINTS * bench.f0)
    stop = len(cycles) / bench.f0
    run_deck(bench, name, "qam.sp", f0=bench.f0, step=f"{step:.9g}",
             stop=f"{stop:.9g}", in_phase=pwl(times, cycles.real),
             quadrature=pwl(times, cycles.imag))
    vectors = measure.read_raw(bench.folder / f"{name}.raw")
    grid = np.arange(len(cycles) * POINTS) * step
    out = on_grid(vectors, "v(outp)", grid) - on_grid(vectors, "v(outn)", grid)
    source = on_grid(vectors, "v(sp)", grid) - on_grid(vectors, "v(sn)", grid)
    return (qam.from_cycles(qam.envelope(source, POINTS), bench.f0, record),
            qam.from_cycles(qam.envelope(out, POINTS), bench.f0, record))


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemlay.tone")
    commands = parser.add_subparsers(dest="command", required=True)
    single = commands.add_parser("tone", help="compression index at one power")
    single.add_argument("--pout-dbm", type=float,
                        help="delivered power, default the corner's pout_tone_dbm")
    single.add_argument("--peak", action="store_true",
                        help="device voltages at the QAM record's peak power")
    commands.add_parser("qam", help="AM/AM, AM/PM and EVM of the record")
    args = parser.parse_args(argv)
    try:
        bench = Bench.from_environment()
        number = measure.environment_number
        if args.command == "tone":
            pout = number("SIGNOFF_POUT_TONE_DBM") if args.pout_dbm is None \
                else args.pout_dbm
            peak = None
            if args.peak:
                record = qam.record(number("SIGNOFF_SYMBOL_RATE"),
                                    number("SIGNOFF_ROLLOFF"))
                peak = number("SIGNOFF_POUT_AVG_DBM") + record.papr_db()
            figures = tone_command(bench, pout, peak)
        else:
            figures = qam_command(bench, number("SIGNOFF_POUT_AVG_DBM"),
                                  number("SIGNOFF_SYMBOL_RATE"),
                                  number("SIGNOFF_ROLLOFF"))
    except (ToneError, measure.MeasureError, qam.QamError, OSError,
            ValueError) as error:
        print(f"kemlay.tone: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
