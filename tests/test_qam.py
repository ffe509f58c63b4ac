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
