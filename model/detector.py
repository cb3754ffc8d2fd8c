import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class ModelError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def bessel_i0(x):
    """Modified Bessel function of the first kind, order zero, from its power series."""
    quarter = x * x / 4
    term, total, k = 1.0, 1.0, 0
    while term > 1e-17 * total:
        k += 1
        term *= quarter / (k * k)
        total += term
    return total


def open_circuit_peak(power_dbm, source_ohm=50.0):
    """V_oc = sqrt(8 R_s P) for a source that makes power_dbm available into a matched load."""
    if source_ohm <= 0 or not math.isfinite(power_dbm):
        raise ModelError("a source needs a finite power and a positive resistance")
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


def rfin_amplitude(power_dbm, match_gain):
    """A = G_m V_oc."""
    return match_gain * open_circuit_peak(power_dbm)


def detector_level(amplitude, scale, slope, ut):
    """V_det = R_L I_D (I_0(A / n U_T) - 1), with scale = R_L I_D and slope = n."""
    return scale * (bessel_i0(amplitude / (slope * ut)) - 1)


def conversion_gain(scale, slope, ut):
    """k of V_det = k A^2 at small A, in 1/V."""
    return scale / (4 * (slope * ut) ** 2)


def fit_detector(low, high, ut):
    """scale and slope of the detector law through two (amplitude, level) points."""
    (a1, v1), (a2, v2) = sorted([low, high])
    if not (0 < a1 < a2 and 0 < v1 < v2):
        raise ModelError(f"detector points ({a1:g} V, {v1:g} V) and ({a2:g} V, {v2:g} V) do not rise together")
    target = v2 / v1

    def ratio(slope):
        return (bessel_i0(a2 / (slope * ut)) - 1) / (bessel_i0(a1 / (slope * ut)) - 1)

    # the ratio falls from the exponential limit at small n towards (a2/a1)^2, the square law
    lowest, highest = 0.5, 100.0
    if not ratio(highest) < target < ratio(lowest):
        raise ModelError(f"a level ratio of {target:.4g} at an amplitude ratio of {a2 / a1:.4g} "
                         f"needs n outside {lowest} to {highest}")
    for _ in range(200):
        middle = math.sqrt(lowest * highest)
        if ratio(middle) > target:
            lowest = middle
        else:
            highest = middle
    slope = math.sqrt(lowest * highest)
    return v1 / (bessel_i0(a1 / (slope * ut)) - 1), slope
