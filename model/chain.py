import math

from .detector import ModelError


def baseband_level(detector, threshold, gain, limit):
    """V_bb = V_lim tanh(G_bb (V_det - V_th) / V_lim)."""
    return limit * math.tanh(gain * (detector - threshold) / limit)


def fit_limit(overdrive, output, gain):
    """V_lim of the tanh law through one limited point (V_det - V_th, V_bb), given the gain at the crossing."""
    if overdrive == 0 or gain <= 0:
        raise ModelError("the limit needs a point away from the crossing and a positive gain")
    share = output / (gain * overdrive)
    if not 0 < share < 1:
        raise ModelError(f"the chain gives {output:g} V for {overdrive:g} V at a gain of {gain:g}, which no tanh limit fits")

    # tanh(u) / u falls from 1 as u grows, and u = G_bb (V_det - V_th) / V_lim
    lowest, highest = 1e-9, 1e3
    for _ in range(200):
        middle = math.sqrt(lowest * highest)
        if math.tanh(middle) / middle > share:
            lowest = middle
        else:
            highest = middle
    return abs(gain * overdrive) / math.sqrt(lowest * highest)


def threshold(design_codes, zero_trim, zero_corner, step):
    """V_th of a part trimmed at 1.2 V and 27 C, at the corner, before the rounding of the trim code."""
    return (design_codes + zero_trim - zero_corner) * step


def threshold_range(design, step):
    """Lowest and highest threshold after trim: the code is rounded, which leaves half a DAC step."""
    return design - step / 2, design + step / 2


def detector_noise(output_noise, gain):
    """sigma_n at the comparator input, referred to the detector output through the gain at the crossing."""
    if gain <= 0 or output_noise <= 0:
        raise ModelError("noise and gain must be positive")
    return output_noise / gain
