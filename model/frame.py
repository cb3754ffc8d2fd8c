import math

from .detector import ModelError


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def log10_q(x):
    """log10 Q(x), through the asymptotic series where Q(x) underflows a double."""
    if x < 30:
        return math.log10(q_function(x))
    natural = -x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / x ** 2 + 3 / x ** 4)
    return natural / math.log(10)


def bit_errors(one_level, threshold, sigma):
    """p_10 = Q((V_det,1 - V_th) / sigma_n) and p_01 = Q(V_th / sigma_n)."""
    if sigma <= 0:
        raise ModelError("sigma_n must be positive")
    return q_function((one_level - threshold) / sigma), q_function(threshold / sigma)


def mismatch_distribution(error_probabilities):
    """Probability of each mismatch count when bit i is wrong with probability p_i, bits independent.

    With one p for all N bits this is C(N, k) p^k (1 - p)^(N - k), so P_D sums it over k <= TOL."""
    counts = [1.0]
    for p in error_probabilities:
        counts = [(counts[k] if k < len(counts) else 0.0) * (1 - p) + (counts[k - 1] * p if k else 0.0)
                  for k in range(len(counts) + 1)]
    return counts


def check_signature(signature):
    if not signature or set(signature) - {"0", "1"} or signature[0] != "1":
        raise ModelError(f"a signature is a bit string that starts with 1, not '{signature}'")


def detection_probability(signature, p_10, p_01, tolerance):
    """P_D of one frame, the correlator's P(match | H1) of 'A Schottky-Diode-Based Wake-Up Receiver for
    IoT Applications', Appendix B, with this correlator's first-sample rule.

    The first '1' must be seen, because its rising DATA edge starts the frame and a first sample of 0
    aborts it whatever TOL is. The other bits may hold up to TOL errors, '1' bits lost with p_10 and
    '0' bits raised with p_01."""
    check_signature(signature)
    rest = [p_10 if bit == "1" else p_01 for bit in signature[1:]]
    return (1 - p_10) * sum(mismatch_distribution(rest)[:tolerance + 1])


def false_alarm_probability(signature, p_01, tolerance):
    """Wake probability of a frame check that noise alone has started.

    Each sample reads '1' with p_01: the first must read '1', a '1' of the signature is then missed
    with 1 - p_01 and a '0' is raised with p_01."""
    check_signature(signature)
    rest = [1 - p_01 if bit == "1" else p_01 for bit in signature[1:]]
    return p_01 * sum(mismatch_distribution(rest)[:tolerance + 1])
