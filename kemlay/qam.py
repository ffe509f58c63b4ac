# ==============================================================================
# qam.py : 64-QAM record, matched filter and error vector
# ==============================================================================

import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy import interpolate, optimize, signal

SEED               = 2026     # the record of the specification
SYMBOLS            = 4096
SAMPLES_PER_SYMBOL = 8
SPAN               = 32       # root-raised-cosine length in symbols
RAILS              = np.arange(-7, 8, 2)
MEAN_POWER         = 42.0     # mean |I + jQ|^2 of the rails

# resample_poly's own Kaiser window of 5 leaves a floor of 0.10 % on a round
# trip to the carrier rate, and one of 10 the record's own 0.034 %
RESAMPLE_WINDOW    = ("kaiser", 10.0)


class QamError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def rrc_taps(rolloff, span, samples_per_symbol):
    """Root-raised-cosine taps of unit energy, span symbols long."""
    if not 0 < rolloff <= 1:
        raise QamError(f"roll-off {rolloff} outside (0, 1]")
    if span < 2 or span % 2 or samples_per_symbol < 2:
        raise QamError(f"span {span} and {samples_per_symbol} samples a symbol "
                       "need an even span of 2 or more and 2 samples or more")
    order = span * samples_per_symbol
    t = (np.arange(order + 1) - order / 2) / samples_per_symbol
    taps = np.empty_like(t)
    singular = 1 / (4 * rolloff)
    for k, x in enumerate(t):
        if abs(x) < 1e-12:
            taps[k] = 1 - rolloff + 4 * rolloff / math.pi
        elif abs(abs(x) - singular) < 1e-9:
            taps[k] = rolloff / math.sqrt(2) * (
                (1 + 2 / math.pi) * math.sin(math.pi / (4 * rolloff))
                + (1 - 2 / math.pi) * math.cos(math.pi / (4 * rolloff)))
        else:
            taps[k] = (math.sin(math.pi * x * (1 - rolloff))
                       + 4 * rolloff * x * math.cos(math.pi * x * (1 + rolloff))) \
                / (math.pi * x * (1 - (4 * rolloff * x) ** 2))
    return taps / math.sqrt(np.sum(taps ** 2))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

@dataclass
class Record:
    symbols:            np.ndarray   # constellation points, unit mean power
    samples:            np.ndarray   # complex envelope, filtered
    taps:               np.ndarray
    samples_per_symbol: int
    symbol_rate:        float

    @property
    def first(self):
        """Index of the first symbol's centre in samples."""
        return (len(self.taps) - 1) // 2

    def body(self):
        """Samples from the first symbol's centre to the last one's."""
        last = self.first + (len(self.symbols) - 1) * self.samples_per_symbol
        return self.samples[self.first:last + 1]

    def mean_power(self, scale=1.0):
        return float(np.mean(np.abs(scale * self.body()) ** 2))

    def papr_db(self):
        """Peak envelope power over the mean, in dB."""
        return 10 * math.log10(np.max(np.abs(self.samples)) ** 2 / self.mean_power())


def record(symbol_rate, rolloff, symbols=SYMBOLS, span=SPAN,
           samples_per_symbol=SAMPLES_PER_SYMBOL, seed=SEED):
    """Random 64-QAM symbols through the transmit filter."""
    if symbols < 1:
        raise QamError(f"{symbols} symbols")
    if not symbol_rate > 0:
        raise QamError(f"symbol rate {symbol_rate}")
    draw = np.random.default_rng(seed).integers(0, 64, symbols)
    points = (RAILS[draw % 8] + 1j * RAILS[draw // 8]) / math.sqrt(MEAN_POWER)
    taps = rrc_taps(rolloff, span, samples_per_symbol)
    samples = signal.upfirdn(taps, points, up=samples_per_symbol)
    return Record(points, samples, taps, samples_per_symbol, symbol_rate)


# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

def finite(values, what):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise QamError(f"{what}: empty or not finite")
    return values


def demodulate(samples, record):
    """Matched filter, then the symbol centres."""
    samples = finite(samples, "received samples")
    if len(samples) != len(record.samples):
        raise QamError(f"{len(samples)} samples against the record's "
                       f"{len(record.samples)}")
    filtered = np.convolve(samples, record.taps)
    centre = len(record.taps) - 1
    return filtered[centre::record.samples_per_symbol][:len(record.symbols)]


def evm_pct(received, reference):
    """rms error over rms reference after one complex gain correction."""
    received = finite(received, "received symbols")
    reference = finite(reference, "reference symbols")
    if received.shape != reference.shape:
        raise QamError(f"{received.shape} received against {reference.shape}")
    power = np.vdot(reference, reference).real
    if power == 0:
        raise QamError("the reference symbols are all zero")
    gain = np.vdot(reference, received) / power
    if abs(gain) == 0:
        raise QamError("the received symbols have no part of the reference")
    error = received / gain - reference
    return 100 * math.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(reference) ** 2))


# ------------------------------------------------------------------------------
# Amplifier curves
# ------------------------------------------------------------------------------

@dataclass
class Curves:
    amplitudes: np.ndarray   # drive amplitude of each level
    gains:      np.ndarray   # complex first-harmonic gain at each level

    def __post_init__(self):
        self.amplitudes = finite(self.amplitudes, "curve amplitudes").astype(float)
        self.gains = finite(self.gains, "curve gains").astype(complex)
        if len(self.amplitudes) < 2 or len(self.amplitudes) != len(self.gains):
            raise QamError("curves need two or more levels, a gain each")
        if np.any(np.diff(self.amplitudes) <= 0) or self.amplitudes[0] <= 0:
            raise QamError("curve amplitudes must rise from above zero")
        self.magnitude = interpolate.PchipInterpolator(self.amplitudes,
                                                       np.abs(self.gains))
        self.phase = interpolate.PchipInterpolator(self.amplitudes,
                                                   np.unwrap(np.angle(self.gains)))

    def gain(self, amplitude):
        """Complex gain at each amplitude, the lowest level's below it."""
        amplitude = np.asarray(amplitude, dtype=float)
        if not np.all(np.isfinite(amplitude)):
            raise QamError("drive amplitudes not finite")
        if np.any(amplitude > self.amplitudes[-1] * (1 + 1e-12)):
            raise QamError(f"drive {np.max(amplitude):.4g} beyond the highest "
                           f"level {self.amplitudes[-1]:.4g}")
        held = np.maximum(amplitude, self.amplitudes[0])
        return self.magnitude(held) * np.exp(1j * self.phase(held))

    def apply(self, samples):
        samples = np.asarray(samples)
        return samples * self.gain(np.abs(samples))


def drive_for_power(record, curves, power):
    """Scale of the record whose output has the given mean |v|^2."""
    if not power > 0:
        raise QamError(f"mean output power {power}")
    body = record.body()
    peak = np.max(np.abs(record.samples))
    top = curves.amplitudes[-1] / peak

    def excess(scale):
        return np.mean(np.abs(curves.apply(scale * body)) ** 2) / power - 1

    if excess(top) < 0:
        raise QamError("the highest level does not reach the mean output power "
                       "with the record's peak inside the curves")
    # At zero drive the excess is exactly -1, so the bracket holds any power
    return optimize.brentq(excess, 0.0, top, xtol=1e-300, rtol=1e-12)


# ------------------------------------------------------------------------------
# Carrier
# ------------------------------------------------------------------------------

def rate_ratio(carrier, record):
    """Carrier cycles over record samples, as a fraction."""
    if not 0 < carrier < math.inf:
        raise QamError(f"carrier {carrier}")
    ratio = Fraction(carrier / (record.symbol_rate * record.samples_per_symbol))
    ratio = ratio.limit_denominator(1000)
    if abs(float(ratio) * record.symbol_rate * record.samples_per_symbol
           - carrier) > 1e-9 * carrier:
        raise QamError(f"carrier {carrier} is no simple multiple of the sample rate")
    return ratio


def to_cycles(samples, carrier, record):
    """Envelope at one sample a carrier cycle, band-limited."""
    ratio = rate_ratio(carrier, record)
    return signal.resample_poly(samples, ratio.numerator, ratio.denominator,
                                window=RESAMPLE_WINDOW)


def from_cycles(samples, carrier, record):
    """Envelope at one sample a carrier cycle back to the record's rate."""
    ratio = rate_ratio(carrier, record)
    back = signal.resample_poly(samples, ratio.denominator, ratio.numerator,
                                window=RESAMPLE_WINDOW)
    count = len(record.samples)
    if len(back) < count:
        raise QamError(f"{len(back)} samples back against the record's {count}")
    return back[:count]


def envelope(waveform, points_per_cycle):
    """Complex envelope of a carrier sampled from a cycle's start, one value a
    cycle, by a DFT over each whole cycle."""
    if points_per_cycle < 3:
        raise QamError(f"{points_per_cycle} points a cycle, 3 or more needed")
    waveform = finite(waveform, "waveform")
    cycles = len(waveform) // points_per_cycle
    if cycles < 1:
        raise QamError(f"{len(waveform)} points hold no whole cycle")
    phase = np.exp(-2j * np.pi * np.arange(points_per_cycle) / points_per_cycle)
    shaped = waveform[:cycles * points_per_cycle].reshape(cycles, points_per_cycle)
    return 2 * shaped @ phase / points_per_cycle


# ------------------------------------------------------------------------------
# Alignment
# ------------------------------------------------------------------------------
# An amplifier delays the envelope by its group delay, tens of picoseconds,
# which a memoryless AM/AM and AM/PM model does not. A receiver takes it out
# with its symbol timing, as here, before the one gain correction.

def delay(received, sent, record):
    """Delay of received behind sent in samples, from the phase slope of
    their cross-spectrum inside the signal's band."""
    received = finite(received, "received samples")
    sent = finite(sent, "sent samples")
    if received.shape != sent.shape:
        raise QamError(f"{received.shape} received against {sent.shape} sent")
    frequencies = np.fft.fftfreq(len(sent))
    band = np.abs(frequencies) <= 0.5 / record.samples_per_symbol
    omega = 2 * np.pi * frequencies[band]
    reference = np.conj(np.fft.fft(sent))
    total = 0.0
    # The slope is exact for a small residual, so three passes converge
    for _ in range(3):
        cross = (np.fft.fft(received) * np.exp(2j * np.pi * frequencies * total)
                 * reference)[band]
        weight = np.abs(cross)
        if not np.sum(weight) > 0:
            raise QamError("received and sent share no power in the band")
        phase = np.angle(cross / cross[np.argmax(weight)])
        total -= np.sum(weight * omega * phase) / np.sum(weight * omega ** 2)
    return total


def advance(samples, count):
    """Samples moved earlier by a fractional count, through the spectrum."""
    samples = finite(samples, "samples")
    frequencies = np.fft.fftfreq(len(samples))
    return np.fft.ifft(np.fft.fft(samples) * np.exp(2j * np.pi * frequencies * count))
