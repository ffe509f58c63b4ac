# ==============================================================================
# laws.py : closed forms of the driver's sizing
# ==============================================================================

import math

BOLTZMANN   = 1.380649e-23
CHARGE      = 1.602176634e-19
KELVIN      = 273.15

# ------------------------------------------------------------------------------
# Device constants
# ------------------------------------------------------------------------------
# npn13G2 figures of Kemlay architecture, sections 1.3, 2.3 and 3.3: the
# model's emitter resistance scales as 4/Nx (7.13 ohm at Nx=4), its knee
# current ikf is 2.25 mA a unit of Nx, and the kit draws one 10 % area
# factor for each instance whatever its Nx.

EMITTER_OHMS_NX = 28.52       # ohm times Nx
IKF_UNIT        = 2.25e-3     # A a unit of Nx
KNEE_SHARE      = 0.7         # of ikf at the rated peak
AREA_SIGMA      = 0.10        # one sigma of the area factor
NPN_RATED_UNIT  = 0.8745e-3   # A a unit of Nx that hbt_array draws at Nx=2
IDEALITY        = 1.0

# Worst spread over ten samples at five corners, in sigmas of one device's
# current. The output pair set measured 19.36 % (primitives sign-off at
# 3d724af, 4 x Nx=3 a side at 8 mA, 37.0 ohm a device) where the closed form
# gives a sigma of 4.186 %.
SPREAD_SIGMAS   = 19.36 / 4.186
SPREAD_LIMIT    = 15.0        # % of the spread rows


class LawError(ValueError):
    pass


def thermal_voltage(temp_c):
    if not temp_c > -KELVIN:
        raise LawError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and value > 0 and math.isfinite(value)):
            raise LawError(f"{name} = {value!r} is not a positive number")


# ------------------------------------------------------------------------------
# Compression of a degenerated pair
# ------------------------------------------------------------------------------

def side_emitter_ohms(degeneration, devices, nx):
    """Degeneration a side with the model's emitter resistance in parallel
    devices added."""
    positive(devices=devices, nx=nx)
    if degeneration < 0:
        raise LawError(f"degeneration {degeneration} is negative")
    return degeneration + EMITTER_OHMS_NX / nx / devices


def signal_current(pout_dbm, load, rload):
    """Peak signal current a side of the output collectors that delivers
    pout_dbm into rload differential, with the collector load a side."""
    positive(load=load, rload=rload)
    return output_amplitude(pout_dbm, rload) * (1 / load + 2 / rload)


def eps_law_pct(current, peak, emitter_ohms, temp_c):
    """Stage-2 law of Kemlay architecture, section 3.2, in percent:
    Vt / (Vt + RE I) (Is / I)^2 / 4, I the tail current a side and RE the
    degeneration a side without the model's emitter resistance."""
    positive(current=current, peak=peak, emitter_ohms=emitter_ohms)
    vt = thermal_voltage(temp_c)
    return 100 * vt / (vt + emitter_ohms * current) * (peak / current) ** 2 / 4


def output_amplitude(pout_dbm, rload):
    """Peak voltage a side of the output that delivers pout_dbm into rload
    differential."""
    positive(rload=rload)
    return math.sqrt(2 * rload * 1e-3 * 10 ** (pout_dbm / 10)) / 2


def vbc_peak_law(rest, amplitude, gain):
    """Forward base-collector voltage of an output device at the peak of a
    tone: its rest value, the collector's swing down and the base's swing
    up, the collector's over the stage's gain."""
    positive(amplitude=amplitude, gain=gain)
    return rest + amplitude * (1 + 1 / gain)


# ------------------------------------------------------------------------------
# Current spread of an array
# ------------------------------------------------------------------------------

def spread_sigma(current, nx, ballast, temp_c):
    """One device's current sigma over its current, Kemlay architecture,
    section 2.3, with the self-heating term left out."""
    positive(current=current, nx=nx, ballast=ballast)
    intrinsic = IDEALITY * thermal_voltage(temp_c) + current * EMITTER_OHMS_NX / nx
    return AREA_SIGMA * intrinsic / (intrinsic + current * ballast)


def spread_pct(side_current, devices, nx, degeneration, temp_c):
    """Worst spread in percent of an array of devices a side, each with a
    ballast of devices times the side's degeneration."""
    positive(side_current=side_current, devices=devices, degeneration=degeneration)
    current = side_current / devices
    return 100 * SPREAD_SIGMAS * spread_sigma(current, nx, devices * degeneration,
                                              temp_c)


def ballast_volts_for(side_current, devices, nx, temp_c, limit=SPREAD_LIMIT):
    """Least voltage across each ballast for a spread at the limit."""
    positive(side_current=side_current, devices=devices, nx=nx)
    sigma = limit / 100 / SPREAD_SIGMAS
    if not sigma < AREA_SIGMA:
        return 0.0
    current = side_current / devices
    intrinsic = IDEALITY * thermal_voltage(temp_c) + current * EMITTER_OHMS_NX / nx
    return intrinsic * (AREA_SIGMA / sigma - 1)


# ------------------------------------------------------------------------------
# Output emitter count
# ------------------------------------------------------------------------------

def knee_units(peak_current):
    """Least units of Nx a side whose peak current stays at KNEE_SHARE of
    ikf, Kemlay architecture, section 3.3."""
    positive(peak_current=peak_current)
    return math.ceil(peak_current / (KNEE_SHARE * IKF_UNIT) - 1e-9)


# ------------------------------------------------------------------------------
# Gain of a degenerated pair
# ------------------------------------------------------------------------------

def stage_gain(side_current, emitter_ohms, load, temp_c):
    """Voltage gain of a pair, its load a side over the emitter resistance
    a side and 1/gm."""
    positive(side_current=side_current, emitter_ohms=emitter_ohms, load=load)
    return load / (emitter_ohms + thermal_voltage(temp_c) / side_current)
