# ==============================================================================
# test_qam.py : 64-QAM record, receiver, EVM and amplifier curves
# ==============================================================================

import math

import numpy as np
import pytest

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
    (SYMBOL_RATE,  0),
    (SYMBOL_RATE, -1),
    (0.0,         16),
    (-SYMBOL_RATE, 16),
    (math.nan,    16),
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


@pytest.mark.xfail(strict=True, reason="issue 9 section 3: the CI cross-check record "
                   "of 16 symbols and span 6 has a floor of 3.35 % of its own, above "
                   "the 3 % EVM that should dominate it")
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
@pytest.mark.xfail(strict=True, reason="evm_pct: an all-zero reference divides by zero "
                   "and returns NaN instead of raising QamError")
def test_zero_reference_is_refused():
    with pytest.raises(qam.QamError):
        qam.evm_pct(np.ones(4), np.zeros(4))
