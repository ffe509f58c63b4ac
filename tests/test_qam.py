# ==============================================================================
# test_qam.py : 64-QAM record, receiver, EVM and amplifier curves
# ==============================================================================

import math
from fractions import Fraction

import numpy as np
import pytest
from scipy import signal

from kemlay import qam

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

SYMBOL_RATE = 28e6
ROLLOFF     = 0.25
CARRIER     = 2.4e9
SAMPLES     = 8


@pytest.fixture(scope="module")
def specified():
    """The specification's record, made once."""
    return qam.record(SYMBOL_RATE, ROLLOFF)


def general(t, rolloff):
    """Root-raised-cosine pulse away from its special points."""
    return (math.sin(math.pi * t * (1 - rolloff))
            + 4 * rolloff * t * math.cos(math.pi * t * (1 + rolloff))) \
        / (math.pi * t * (1 - (4 * rolloff * t) ** 2))


def limit(t, rolloff, hair=1e-6):
    """General formula a hair either side, averaged."""
    return (general(t - hair, rolloff) + general(t + hair, rolloff)) / 2


def cascade(span):
    """Filter with itself, at the centre and the other symbol instants."""
    taps = qam.rrc_taps(ROLLOFF, span, SAMPLES)
    pulse = np.convolve(taps, taps)
    centre = len(taps) - 1
    instants = np.arange(centre % SAMPLES, len(pulse), SAMPLES)
    return pulse[centre], pulse[instants[instants != centre]]


def floor(record):
    return qam.evm_pct(qam.demodulate(record.samples, record), record.symbols)


def spoilt(values):
    values = np.array(values)
    values[len(values) // 2] = np.nan
    return values


def orthogonal(reference, seed=7):
    """A fixed pattern of the reference's norm, orthogonal to it."""
    draw = np.random.default_rng(seed)
    pattern = draw.normal(size=reference.shape) + 1j * draw.normal(size=reference.shape)
    pattern -= np.vdot(reference, pattern) / np.vdot(reference, reference) * reference
    return pattern * np.linalg.norm(reference) / np.linalg.norm(pattern)


def constant(gain, top=2.0):
    return qam.Curves([0.01, top], [gain, gain])


def compressing():
    """Twelve levels saturating at 2.4, phase rising with drive."""
    amplitudes = np.linspace(0.05, 1.5, 12)
    gains = 4 / np.sqrt(1 + (amplitudes / 0.6) ** 2) * np.exp(0.2j * amplitudes ** 2)
    return qam.Curves(amplitudes, gains)


def hand_record(samples):
    """One sample a symbol, through a filter of one tap."""
    samples = np.asarray(samples, dtype=complex)
    return qam.Record(samples, samples, np.ones(1), 1, SYMBOL_RATE)


def carrier_wave(amplitude, phase, points, cycles):
    time = np.arange(points * cycles) / points
    return amplitude * np.cos(2 * np.pi * time + phase)


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("span", [2, 6, 32])
def test_taps_have_unit_energy_and_are_symmetric(span):
    taps = qam.rrc_taps(ROLLOFF, span, SAMPLES)
    assert len(taps) == span * SAMPLES + 1
    assert np.sum(taps ** 2) == pytest.approx(1, abs=1e-12)
    np.testing.assert_allclose(taps, taps[::-1], rtol=0, atol=1e-15)


def test_cascade_of_span_32_is_nyquist():
    centre, others = cascade(32)
    assert centre == pytest.approx(1, abs=1e-12)
    # worst 1.45e-4
    assert np.max(np.abs(others)) < 1.5e-4


def test_cascade_of_span_6_leaves_more_between_symbols():
    centre, others = cascade(6)
    assert centre == pytest.approx(1, abs=1e-12)
    # worst 0.031
    assert np.max(np.abs(others)) > 100 * np.max(np.abs(cascade(32)[1]))


@pytest.mark.parametrize("rolloff", [0.25, 0.5, 1.0])
def test_special_points_meet_the_limit_of_the_general_formula(rolloff):
    taps = qam.rrc_taps(rolloff, 6, SAMPLES)
    t = (np.arange(len(taps)) - (len(taps) - 1) / 2) / SAMPLES
    special = np.isclose(t, 0) | np.isclose(np.abs(t), 1 / (4 * rolloff))
    assert np.count_nonzero(special) == 3
    by_hand = np.array([limit(x, rolloff) if flag else general(x, rolloff)
                        for x, flag in zip(t, special)])
    by_hand /= math.sqrt(np.sum(by_hand ** 2))
    np.testing.assert_allclose(taps[special], by_hand[special], rtol=1e-8)
    np.testing.assert_allclose(taps[~special], by_hand[~special], rtol=1e-10, atol=1e-15)


def test_taps_at_their_limits():
    assert len(qam.rrc_taps(1.0, 2, 2)) == 5


@pytest.mark.parametrize("rolloff, span, samples_per_symbol", [
    (0.0,        32, 8),
    (-0.25,      32, 8),
    (1 + 1e-9,   32, 8),
    (math.nan,   32, 8),
    (0.25,       31, 8),
    (0.25,        1, 8),
    (0.25,        0, 8),
    (0.25,       -2, 8),
    (0.25,       32, 1),
])
def test_taps_refuse(rolloff, span, samples_per_symbol):
    with pytest.raises(qam.QamError):
        qam.rrc_taps(rolloff, span, samples_per_symbol)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_fixed_seed_repeats_and_another_seed_differs():
    first = qam.record(SYMBOL_RATE, ROLLOFF, symbols=256)
    again = qam.record(SYMBOL_RATE, ROLLOFF, symbols=256)
    other = qam.record(SYMBOL_RATE, ROLLOFF, symbols=256, seed=qam.SEED + 1)
    assert np.array_equal(first.symbols, again.symbols)
    assert np.array_equal(first.samples, again.samples)
    assert not np.array_equal(first.symbols, other.symbols)


def test_all_64_points_of_unit_mean_power_appear(specified):
    points = np.unique(specified.symbols)
    assert len(points) == 64
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1, abs=1e-12)
    rails = np.round(points.real * math.sqrt(42)).astype(int)
    assert sorted(set(rails)) == [-7, -5, -3, -1, 1, 3, 5, 7]
    # 0.994 over the 4096 drawn
    assert np.mean(np.abs(specified.symbols) ** 2) == pytest.approx(1, abs=0.02)


def test_body_power_is_one_over_the_samples_a_symbol(specified):
    assert len(specified.body()) == (qam.SYMBOLS - 1) * SAMPLES + 1
    # 0.1243 against 0.125
    assert specified.mean_power() == pytest.approx(1 / SAMPLES, rel=0.01)
    assert specified.mean_power(scale=3) == pytest.approx(9 * specified.mean_power())


def test_papr_by_hand(specified):
    first = qam.SPAN * SAMPLES // 2
    body = specified.samples[first:first + (qam.SYMBOLS - 1) * SAMPLES + 1]
    ratio = np.max(np.abs(specified.samples) ** 2) / np.mean(np.abs(body) ** 2)
    assert specified.papr_db() == pytest.approx(10 * math.log10(ratio), rel=1e-12)
    # 6.60 dB
    assert 6.5 < specified.papr_db() < 6.7


@pytest.mark.parametrize("symbol_rate, symbols", [
    (SYMBOL_RATE,   0),
    (SYMBOL_RATE,  -1),
    (0.0,          16),
    (-SYMBOL_RATE, 16),
    (math.nan,     16),
])
def test_record_refuses(symbol_rate, symbols):
    with pytest.raises(qam.QamError):
        qam.record(symbol_rate, ROLLOFF, symbols=symbols)


# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

def test_floor_of_the_specified_record(specified):
    # 0.0337 % for span 32
    assert floor(specified) < 0.05


@pytest.mark.xfail(strict=True, reason="the 16-symbol record with a span of 6 has an "
                   "ISI floor of 3.35 % against its ideal points, above the 3 % of "
                   "compression that the cross-check runs at, so the cross-check takes "
                   "the record's own demodulated symbols as its reference")
def test_floor_of_the_cross_check_record_lies_well_below_its_evm():
    # a third of 3 %, adding 6 % to an rms sum of 3 %
    assert floor(qam.record(SYMBOL_RATE, ROLLOFF, symbols=16, span=6)) < 1.0


@pytest.mark.parametrize("gain", [0.37 * np.exp(2.1j), 5.0 * np.exp(-2.9j), -1j, 1e-3])
def test_complex_gain_leaves_the_evm(specified, gain):
    received = qam.demodulate(gain * specified.samples, specified)
    assert qam.evm_pct(received, specified.symbols) == pytest.approx(floor(specified),
                                                                     rel=1e-9)


def test_hand_error_vector():
    reference = np.ones(4, dtype=complex)
    received = reference + 0.1 * np.array([1, -1, 1, -1])
    assert qam.evm_pct(received, reference) == pytest.approx(10.0, rel=1e-12)
    assert qam.evm_pct(0.5j * received, reference) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("gain", [1.0, 0.8 * np.exp(-1.3j)])
def test_error_orthogonal_to_the_reference_survives_the_correction(specified, gain):
    reference = specified.symbols
    received = gain * (reference + 0.025 * orthogonal(reference))
    assert qam.evm_pct(received, reference) == pytest.approx(2.5, rel=1e-9)


def test_reference_against_itself_is_zero(specified):
    assert qam.evm_pct(specified.symbols, specified.symbols) == 0


@pytest.mark.parametrize("cut", ["short", "long", "empty", "nan"])
def test_demodulate_refuses(specified, cut):
    samples = {"short": specified.samples[:-1],
               "long":  np.append(specified.samples, 0),
               "empty": np.array([]),
               "nan":   spoilt(specified.samples)}[cut]
    with pytest.raises(qam.QamError):
        qam.demodulate(samples, specified)


@pytest.mark.parametrize("cut", ["short", "empty", "nan received", "nan reference",
                                 "zero received"])
def test_evm_refuses(specified, cut):
    reference = specified.symbols
    received, reference = {
        "short":         (reference[:-1], reference),
        "empty":         (np.array([]), np.array([])),
        "nan received":  (spoilt(reference), reference),
        "nan reference": (reference, spoilt(reference)),
        "zero received": (np.zeros_like(reference), reference)}[cut]
    with pytest.raises(qam.QamError):
        qam.evm_pct(received, reference)


def test_zero_received_samples_are_refused(specified):
    silent = qam.demodulate(np.zeros_like(specified.samples), specified)
    with pytest.raises(qam.QamError):
        qam.evm_pct(silent, specified.symbols)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_zero_reference_is_refused():
    with pytest.raises(qam.QamError):
        qam.evm_pct(np.ones(4), np.zeros(4))


# ------------------------------------------------------------------------------
# Amplifier curves
# ------------------------------------------------------------------------------

LEVELS = np.array([0.1, 0.4, 0.9, 1.5])
GAINS  = np.array([3.0, 2.9 * np.exp(0.05j), 2.5 * np.exp(0.2j), 1.8 * np.exp(0.6j)])


def test_gain_at_the_levels():
    curves = qam.Curves(LEVELS, GAINS)
    np.testing.assert_allclose(curves.gain(LEVELS), GAINS, rtol=1e-12)


def test_lowest_gain_held_below_the_lowest_level():
    curves = qam.Curves(LEVELS, GAINS)
    np.testing.assert_allclose(curves.gain([0.0, 0.01, 0.1]), GAINS[0], rtol=1e-12)


def test_highest_level_is_the_limit():
    curves = qam.Curves(LEVELS, GAINS)
    assert curves.gain(LEVELS[-1]) == pytest.approx(GAINS[-1], rel=1e-12)
    with pytest.raises(qam.QamError):
        curves.gain(LEVELS[-1] * (1 + 1e-6))
    with pytest.raises(qam.QamError):
        curves.apply(np.array([0.2, LEVELS[-1] * (1 + 1e-6) * 1j]))


def test_nan_drive_is_refused():
    with pytest.raises(qam.QamError):
        qam.Curves(LEVELS, GAINS).gain([0.5, math.nan])


@pytest.mark.parametrize("amplitudes, gains", [
    ([1.0, 0.5],           [2.0, 2.0]),
    ([0.5, 0.5],           [2.0, 2.0]),
    ([0.1, 0.5, 0.3],      [2.0, 2.0, 2.0]),
    ([0.0, 0.5],           [2.0, 2.0]),
    ([-0.1, 0.5],          [2.0, 2.0]),
    ([0.5],                [2.0]),
    ([],                   []),
    ([0.1, 0.5, 0.9],      [2.0, 2.0]),
    ([0.1, 0.5],           [2.0, 2.0, 2.0]),
    ([0.1, math.nan],      [2.0, 2.0]),
    ([0.1, 0.5],           [2.0, complex(math.nan, 0)]),
])
def test_curves_refuse(amplitudes, gains):
    with pytest.raises(qam.QamError):
        qam.Curves(amplitudes, gains)


def test_rising_amplitudes_accepted():
    assert len(qam.Curves([0.5, 1.0], [2.0, 2.0]).amplitudes) == 2


@pytest.mark.parametrize("step", [0.283, -0.283])
def test_phase_across_pi_has_no_jump(step):
    start = math.copysign(3.0, step)
    curves = qam.Curves([0.5, 1.0], np.exp(1j * np.array([start, start + step])))
    drive = np.linspace(0.5, 1.0, 11)
    turned = np.angle(curves.gain(drive) * np.exp(-1j * start))
    np.testing.assert_allclose(turned, np.linspace(0, step, 11), atol=1e-12)


def test_constant_gain_scales_the_input():
    gain = 1.5 * np.exp(0.4j)
    samples = np.array([0.02, 0.3 - 0.1j, -1.2j, 1.4 * np.exp(2.5j)])
    np.testing.assert_allclose(constant(gain).apply(samples), gain * samples, rtol=1e-12)


def test_phase_lead_of_a_high_pass_is_a_positive_angle():
    # omega R C = 1, a lead of 45 degrees
    points, cycles = 32, 48
    time = np.arange(points * cycles) / points
    network = signal.lti([1 / (2 * np.pi), 0], [1 / (2 * np.pi), 1])
    settled = slice(-8 * points, None)
    levels = np.array([0.5, 1.0])
    gains = []
    for amplitude in levels:
        drive = carrier_wave(amplitude, 0.0, points, cycles)
        _, output, _ = signal.lsim(network, drive, time)
        ratio = (qam.envelope(output[settled], points)
                 / qam.envelope(drive[settled], points))
        gains.append(np.mean(ratio))
    sample = 0.75 * np.exp(0.3j)
    lead = np.angle(qam.Curves(levels, gains).apply(sample) / sample)
    # 0.7822 against pi / 4 from lsim's first-order hold
    assert lead == pytest.approx(math.pi / 4, abs=5e-3)


# ------------------------------------------------------------------------------
# Drive for a power
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [3 * np.exp(0.5j), 0.9])
def test_constant_gain_drive_by_hand(specified, gain):
    body = specified.body()
    scale = qam.drive_for_power(specified, constant(gain), 0.05)
    by_hand = math.sqrt(0.05 / (abs(gain) ** 2 * np.mean(np.abs(body) ** 2)))
    assert scale == pytest.approx(by_hand, rel=1e-9)


def test_compression_asks_for_more_drive(specified):
    curves = compressing()
    power = 1.5
    scale = qam.drive_for_power(specified, curves, power)
    linear = math.sqrt(power / (abs(curves.gains[0]) ** 2 * specified.mean_power()))
    # 1.24 times the linear drive
    assert scale > 1.2 * linear
    delivered = np.mean(np.abs(curves.apply(scale * specified.body())) ** 2)
    assert delivered == pytest.approx(power, rel=1e-9)


def test_power_past_the_highest_level_is_refused(specified):
    curves = compressing()
    top = curves.amplitudes[-1] / np.max(np.abs(specified.samples))
    reach = np.mean(np.abs(curves.apply(top * specified.body())) ** 2)
    assert qam.drive_for_power(specified, curves, reach * (1 - 1e-6)) < top
    with pytest.raises(qam.QamError):
        qam.drive_for_power(specified, curves, reach * (1 + 1e-6))


@pytest.mark.parametrize("samples", [[0.5, 2.0], [2.0, 0.5]])
def test_drive_bracket_ends_at_the_greatest_sample(samples):
    # top 4.0 / 2.0, output 2.0 ** 2 * (0.25 + 4.0) / 2 = 8.5
    record = hand_record(samples)
    curves = constant(1.0, top=4.0)
    assert qam.drive_for_power(record, curves, 8.5 * (1 - 1e-9)) == pytest.approx(2.0,
                                                                                rel=1e-9)
    with pytest.raises(qam.QamError):
        qam.drive_for_power(record, curves, 8.5 * (1 + 1e-6))


@pytest.mark.parametrize("power", [0.0, -0.05, math.nan])
def test_drive_refuses_power(specified, power):
    with pytest.raises(qam.QamError):
        qam.drive_for_power(specified, constant(1.0), power)


def test_drive_below_the_search_foot(specified):
    top = constant(1.0).amplitudes[-1] / np.max(np.abs(specified.samples))
    power = (1e-7 * top) ** 2 * specified.mean_power()
    scale = qam.drive_for_power(specified, constant(1.0), power)
    assert scale == pytest.approx(1e-7 * top, rel=1e-9)


# ------------------------------------------------------------------------------
# Carrier
# ------------------------------------------------------------------------------

def test_rate_ratio_of_the_specification(specified):
    assert qam.rate_ratio(CARRIER, specified) == Fraction(75, 7)


def test_rate_ratio_at_its_limits(specified):
    sample_rate = SYMBOL_RATE * SAMPLES
    assert qam.rate_ratio(sample_rate * 1001 / 1000, specified) == Fraction(1001, 1000)
    with pytest.raises(qam.QamError):
        qam.rate_ratio(sample_rate * 1002 / 1001, specified)
    assert qam.rate_ratio(CARRIER * (1 + 0.5e-9), specified) == Fraction(75, 7)
    with pytest.raises(qam.QamError):
        qam.rate_ratio(CARRIER * (1 + 1.5e-9), specified)


@pytest.mark.parametrize("carrier", [CARRIER * math.pi / 3, -CARRIER])
def test_rate_ratio_refuses(specified, carrier):
    with pytest.raises(qam.QamError):
        qam.rate_ratio(carrier, specified)


@pytest.mark.parametrize("carrier", [0.0, math.nan, math.inf])
def test_rate_ratio_refuses_a_garbled_carrier(specified, carrier):
    with pytest.raises(qam.QamError):
        qam.rate_ratio(carrier, specified)


def test_round_trip_keeps_the_floor(specified):
    cycles = qam.to_cycles(specified.samples, CARRIER, specified)
    assert len(cycles) == math.ceil(len(specified.samples) * Fraction(75, 7))
    back = qam.from_cycles(cycles, CARRIER, specified)
    assert len(back) == len(specified.samples)
    # 0.0337 %, 0.100 % with scipy's own window
    assert qam.evm_pct(qam.demodulate(back, specified), specified.symbols) < 0.05


def test_too_few_cycles_back_are_refused(specified):
    cycles = qam.to_cycles(specified.samples, CARRIER, specified)
    least = math.floor((len(specified.samples) - 1) * Fraction(75, 7)) + 1
    assert len(qam.from_cycles(cycles[:least], CARRIER, specified)) == len(specified.samples)
    with pytest.raises(qam.QamError):
        qam.from_cycles(cycles[:least - 1], CARRIER, specified)


def test_carrier_no_simple_multiple_is_refused_both_ways(specified):
    with pytest.raises(qam.QamError):
        qam.to_cycles(specified.samples, CARRIER * math.pi / 3, specified)
    with pytest.raises(qam.QamError):
        qam.from_cycles(specified.samples, CARRIER * math.pi / 3, specified)


# ------------------------------------------------------------------------------
# Envelope
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [2.5, -2.5, 0.0])
def test_envelope_of_a_cosine(phase):
    waveform = carrier_wave(0.7, phase, 32, 48)
    envelope = qam.envelope(waveform, 32)
    assert len(envelope) == 48
    np.testing.assert_allclose(envelope, 0.7 * np.exp(1j * phase), rtol=0, atol=1e-12)


def test_envelope_leaves_out_harmonics_and_offset():
    time = np.arange(32 * 8) / 32
    waveform = (carrier_wave(0.7, 2.5, 32, 8) + 0.2
                + 0.3 * np.cos(4 * np.pi * time + 1.0) + 0.1 * np.cos(6 * np.pi * time))
    np.testing.assert_allclose(qam.envelope(waveform, 32), 0.7 * np.exp(2.5j),
                               rtol=0, atol=1e-12)


def test_envelope_drops_a_partial_last_cycle():
    waveform = carrier_wave(0.7, 2.5, 32, 3)
    assert len(qam.envelope(waveform[:-1], 32)) == 2
    assert len(qam.envelope(waveform[:32], 32)) == 1


def test_envelope_at_three_points_a_cycle():
    np.testing.assert_allclose(qam.envelope(carrier_wave(0.7, 2.5, 3, 4), 3),
                               0.7 * np.exp(2.5j), rtol=0, atol=1e-12)


@pytest.mark.parametrize("cut", ["short", "empty", "nan"])
def test_envelope_refuses(cut):
    waveform = carrier_wave(0.7, 2.5, 32, 2)
    waveform = {"short": waveform[:31],
                "empty": np.array([]),
                "nan":   spoilt(waveform)}[cut]
    with pytest.raises(qam.QamError):
        qam.envelope(waveform, 32)


@pytest.mark.parametrize("points", [2, 1, 0])
def test_envelope_refuses_fewer_than_three_points_a_cycle(points):
    with pytest.raises(qam.QamError):
        qam.envelope(carrier_wave(0.7, 2.5, max(points, 1), 8), points)


# ------------------------------------------------------------------------------
# Alignment
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def short():
    return qam.record(SYMBOL_RATE, ROLLOFF, symbols=16, span=6)


@pytest.mark.parametrize("count", [0.3, -0.3, 0.011, -0.05])
def test_delay_of_a_delayed_copy(short, count):
    late = qam.advance(short.samples, -count) * np.exp(0.7j)
    assert qam.delay(late, short.samples, short) == pytest.approx(count, rel=1e-4)


def test_advance_undoes_a_delay(short):
    late = qam.advance(short.samples, -0.3)
    back = qam.advance(late, qam.delay(late, short.samples, short))
    ideal = qam.demodulate(short.samples, short)
    assert qam.evm_pct(qam.demodulate(back, short), ideal) < 0.05
    # Without it, a 0.3 sample delay costs several percent
    assert qam.evm_pct(qam.demodulate(late, short), ideal) > 1.0


@pytest.mark.parametrize("cut", ["length", "nan", "zero"])
def test_delay_refuses(short, cut):
    received = {"length": short.samples[:-1],
                "nan":    spoilt(short.samples),
                "zero":   np.zeros_like(short.samples)}[cut]
    with pytest.raises(qam.QamError):
        qam.delay(received, short.samples, short)
