from .detector import ModelError


def sample_offsets(first_offset, error, bits=3):
    """Offset from mid-bit, in bits, of the samples after a rising DATA edge.

    The first sample lies first_offset from mid-bit, and each later one drifts by the relative
    period error e, so sample k lies at first_offset + (k - 1) e. The signature has a rising
    edge at least every three bits, which realigns the clock."""
    return [first_offset + k * error for k in range(bits)]


def worst_sample_offset(conditions, bits=3):
    """Largest |offset| over the samples and over (first_offset, error) pairs of supply and temperature."""
    if not conditions:
        raise ModelError("no oscillator condition to judge")
    return max(abs(offset) for first, error in conditions for offset in sample_offsets(first, error, bits))
