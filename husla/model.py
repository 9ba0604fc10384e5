# ----------------------------------------------------------------------------
# model.py  read margin, write margin and access of the macro
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy import optimize, stats

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15


class ModelError(ValueError):
    pass


def _finite(name, *values):
    for value in values:
        array = np.asarray(value, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ModelError(f"{name} is missing or not finite")


def thermal_voltage(temp):
    """kT/q in volts at TEMP in degrees C."""
    _finite("temperature", temp)
    return BOLTZMANN * (temp + KELVIN) / CHARGE


# ============================================================================
# clamp
# ============================================================================
# EKV interpolation of the saturated forward current, from Enz, Krummenacher
# and Vittoz, "An analytical MOS transistor model valid in all regions of
# operation and dedicated to low-voltage and low-current applications"
# (1995), section 3:  I = Ispec W/L ln^2(1 + exp((|VGS| - VT) / (2 n phi))).

@dataclass
class Clamp:
    vt:    float     # V, threshold of the diode
    slope: float     # subthreshold slope factor n
    ispec: float     # A, specific current of a square device
    length: float    # m


def clamp_current(vgs, width, clamp, temp):
    """Current of a diode-connected PMOS of WIDTH at |VGS|."""
    phi = thermal_voltage(temp)
    ratio = np.asarray(width, dtype=float) / clamp.length
    return clamp.ispec * ratio * np.log1p(np.exp((vgs - clamp.vt) / (2 * clamp.slope * phi))) ** 2


def clamp_vgs(current, width, clamp, temp):
    """|VGS| of the diode of WIDTH that carries CURRENT, the inverse of clamp_current."""
    _finite("clamp current", current)
    if np.any(np.asarray(current) <= 0):
        raise ModelError("clamp current must be positive")
    phi = thermal_voltage(temp)
    level = np.sqrt(np.asarray(current, dtype=float) * clamp.length / (clamp.ispec * np.asarray(width, dtype=float)))
    return clamp.vt + 2 * clamp.slope * phi * np.log(np.expm1(level))


def fit_clamp(currents, widths, vgs, length, temp):
    """Clamp parameters from (current, width, |VGS|) points of the clamp runs."""
    currents, widths, vgs = (np.asarray(value, dtype=float).ravel() for value in (currents, widths, vgs))
    _finite("clamp points", currents, widths, vgs)
    if not currents.size == widths.size == vgs.size or currents.size < 4:
        raise ModelError("clamp fit needs at least four matching points")

    def residual(parameters):
        vt, slope, log_ispec = parameters
        clamp = Clamp(vt, slope, np.exp(log_ispec), length)
        return clamp_vgs(currents, widths, clamp, temp) - vgs

    start = [float(np.min(vgs)) - 0.1, 1.3, np.log(1e-7)]
    result = optimize.least_squares(residual, start, bounds=([0.0, 1.0, np.log(1e-10)],
                                                             [1.0, 3.0, np.log(1e-3)]))
    if not result.success or np.max(np.abs(result.fun)) > 0.01:
        raise ModelError(f"clamp fit misses its points by {np.max(np.abs(result.fun)) * 1e3:.1f} mV")
    vt, slope, log_ispec = result.x
    return Clamp(float(vt), float(slope), float(np.exp(log_ispec)), length)


def read_wordline(vdd, bleed, width, clamp, temp):
    """Settled read wordline, VDD less the clamp's |VGS| at the bleed current."""
    return vdd - clamp_vgs(bleed, width, clamp, temp)


# ============================================================================
# cell read current
# ============================================================================
# Alpha-power law of the access and pull-down stack, from Sakurai and Newton,
# "Alpha-power law MOSFET model and its applications to CMOS inverter delay
# and other formulas" (1990), section II:  I = K (VWL - VT)^alpha.

@dataclass
class ReadPath:
    gain:  float     # A / V^alpha
    vt:    float     # V
    alpha: float


def read_current(wordline, path):
    overdrive = np.maximum(np.asarray(wordline, dtype=float) - path.vt, 0.0)
    return path.gain * overdrive ** path.alpha


def fit_read_path(wordline, current, lowest):
    """Alpha-power parameters from a wordline sweep, over the points from LOWEST volts up.

    The law holds above threshold only, so the sweep's subthreshold part is
    left out.
    """
    wordline, current = (np.asarray(value, dtype=float).ravel() for value in (wordline, current))
    _finite("read current sweep", wordline, current)
    if wordline.size != current.size:
        raise ModelError("read current sweep has unequal columns")
    keep = (wordline >= lowest) & (current > 0)
    if np.count_nonzero(keep) < 4:
        raise ModelError("read current sweep has fewer than four points above its lowest level")
    wordline, current = wordline[keep], current[keep]

    def residual(parameters):
        log_gain, vt, alpha = parameters
        return np.log(read_current(wordline, ReadPath(np.exp(log_gain), vt, alpha)) + 1e-18) - np.log(current)

    start = [np.log(current.max()), float(wordline.min()) - 0.1, 1.3]
    result = optimize.least_squares(residual, start, bounds=([np.log(1e-9), -0.5, 0.8],
                                                             [np.log(1.0), float(wordline.min()), 2.5]))
    if not result.success or np.max(np.abs(result.fun)) > 0.1:
        raise ModelError("alpha-power fit misses the read current by more than 10 %")
    log_gain, vt, alpha = result.x
    return ReadPath(float(np.exp(log_gain)), float(vt), float(alpha))


def current_sigma(wordline, path, sigma_vt):
    """Relative sigma of the read current for a threshold sigma of the stack."""
    overdrive = np.asarray(wordline, dtype=float) - path.vt
    if np.any(overdrive <= 0):
        raise ModelError("read wordline is below the read path's threshold")
    return path.alpha * sigma_vt / overdrive


# ============================================================================
# read SNM
# ============================================================================
# The read bump on the low node is the cell current through the pull-down in
# its linear region, so the butterfly lobe shrinks in proportion to that
# current:  SNM = SNM_hold - R_pd I_read.

@dataclass
class ReadMargin:
    hold:       float    # V, lobe at zero read current
    resistance: float    # ohm, lobe lost per ampere of read current


def read_snm(current, margin):
    return margin.hold - margin.resistance * np.asarray(current, dtype=float)


def fit_read_margin(currents, snms):
    currents, snms = (np.asarray(value, dtype=float).ravel() for value in (currents, snms))
    _finite("read margin points", currents, snms)
    if currents.size < 2 or currents.size != snms.size or np.ptp(currents) <= 0:
        raise ModelError("read margin fit needs two or more distinct currents")
    resistance, hold = np.polyfit(currents, snms, 1)
    return ReadMargin(float(hold), float(-resistance))


# ============================================================================
# mismatch
# ============================================================================
# Pelgrom's law, sigma(VT) = A_VT / sqrt(W L), with the kit's coefficients
# (Pelgrom, Duinmaijer and Welbers, "Matching properties of MOS transistors",
# 1989, section III).

def pelgrom_sigma(avt, width, length):
    """Threshold sigma in volts, AVT in V um, WIDTH and LENGTH in metres."""
    _finite("device size", avt, width, length)
    area = np.asarray(width, dtype=float) * np.asarray(length, dtype=float) * 1e12
    if np.any(area <= 0):
        raise ModelError("device area must be positive")
    return avt / np.sqrt(area)


def combined_sigma(sensitivities, sigmas):
    """Root sum of squares of each device's shift, sensitivity times its sigma."""
    sensitivities = np.asarray(sensitivities, dtype=float).ravel()
    sigmas = np.asarray(sigmas, dtype=float).ravel()
    _finite("sensitivities", sensitivities, sigmas)
    if sensitivities.size != sigmas.size:
        raise ModelError("one sigma is needed for every sensitivity")
    return float(np.sqrt(np.sum((sensitivities * sigmas) ** 2)))


def tail(mean, sigma):
    """Probability that a Gaussian figure of MEAN and SIGMA falls below zero."""
    _finite("tail", mean, sigma)
    if sigma <= 0:
        raise ModelError("sigma must be positive")
    return float(stats.norm.sf(mean / sigma))


# ============================================================================
# access
# ============================================================================

def bitline_split(current, time, capacitance, limit):
    """Split at SAE from the cell current into the bitline, up to LIMIT volts."""
    _finite("bitline split", current, time, capacitance, limit)
    if capacitance <= 0:
        raise ModelError("bitline capacitance must be positive")
    return float(np.clip(current * time / capacitance, 0.0, limit))


# Regeneration of a cross-coupled latch from an initial split:
# t = t0 + tau ln(split_ref / split).
def sense_delay(split, t0, tau, split_ref):
    if split <= 0:
        raise ModelError("the sense amplifier sees no split")
    return t0 + tau * np.log(split_ref / split)


def access_time(clk_to_sae, sense):
    return clk_to_sae + sense


# ============================================================================
# the macro at one supply and temperature
# ============================================================================

@dataclass
class Condition:
    """Block-run parameters at one process, supply and temperature."""
    vdd:          float
    temp:         float
    bleed:        float            # A, clamp current at the bench reference
    widths:       list             # m, clamp width of each code
    clamp:        Clamp
    path:         ReadPath
    margin:       ReadMargin
    snm_sigma:    float            # V, lobe sigma from the cell's sensitivities
    access_sigma: float            # V, threshold sigma of the access device
    write_margin: float            # V, nominal cell
    bitline:      float            # F
    clk_to_wl:    float            # s
    clk_to_sae:   float            # s
    sense_t0:     float            # s
    sense_tau:    float            # s
    sense_ref:    float            # V
    offset_sigma: float            # V


def predict(condition, code):
    """Model figures of CONDITION on TRIM code CODE, in SI units."""
    if not 0 <= code < len(condition.widths):
        raise ModelError(f"no clamp width for code {code}")
    c = condition
    wordline = float(read_wordline(c.vdd, c.bleed, c.widths[code], c.clamp, c.temp))
    current = float(read_current(wordline, c.path))
    snm = float(read_snm(current, c.margin))

    window = c.clk_to_sae - c.clk_to_wl
    split = bitline_split(current, window, c.bitline, 0.9 * c.vdd)
    split_sigma = split * current_sigma(wordline, c.path, c.access_sigma)
    sense = sense_delay(max(split, 1e-4), c.sense_t0, c.sense_tau, c.sense_ref)

    snm_fail = 2 * tail(snm, c.snm_sigma)
    sense_fail = tail(split, float(np.hypot(c.offset_sigma, split_sigma)))
    return {
        "wordline_v":       wordline,
        "read_current_a":   current,
        "snm_v":            snm,
        "snm_3sigma_v":     snm - 3 * c.snm_sigma,
        "write_margin_v":   c.write_margin,
        "split_v":          split,
        "access_s":         access_time(c.clk_to_sae, sense),
        "pfail":            snm_fail + sense_fail,
        "pfail_snm":        snm_fail,
        "pfail_sense":      sense_fail,
    }


def error_pct(model, measured):
    """Model against a simulated figure, in percent of the simulated one."""
    _finite("access times", model, measured)
    if measured <= 0:
        raise ModelError("the simulated access time must be positive")
    return 100.0 * abs(model - measured) / measured
