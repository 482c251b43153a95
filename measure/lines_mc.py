# ------------------------------------------------------------------------------
# lines_mc.py     code widths of transistor and model samples compared
# ------------------------------------------------------------------------------

import math

from measure import MeasureError

CODES   = range(1, 31)
WIDEST  = 10
DNL_MAX = 0.9


def code_widths(ordered):
    """Widths in ps of codes 1 to 30 from thresholds 1 to 31 in s; a swapped
    pair gives a negative width."""
    if len(ordered) != len(CODES) + 1:
        raise MeasureError(f"{len(ordered)} thresholds, {len(CODES) + 1} are needed")
    if not all(math.isfinite(threshold) for threshold in ordered):
        raise MeasureError(f"a threshold is not a number: {ordered}")
    return [(later - earlier) * 1e12 for earlier, later in zip(ordered, ordered[1:])]


def model_widths(found):
    """Widths in ps of codes 1 to 30 from the model's direct-sweep linearity."""
    dnl, lsb = found.get("dnl"), found.get("lsb_ps")
    if dnl is None or lsb is None or len(dnl) != len(CODES):
        raise MeasureError("the model's linearity has no 30 code widths")
    if not (math.isfinite(lsb) and lsb > 0 and all(math.isfinite(error) for error in dnl)):
        raise MeasureError(f"the model's widths are not numbers: {lsb}, {dnl}")
    return [(error + 1) * lsb for error in dnl]


def swapped(widths):
    """Count of negative widths: pairs of thresholds out of order."""
    if len(widths) != len(CODES) or not all(math.isfinite(width) for width in widths):
        raise MeasureError(f"{len(widths)} widths, or one is not a number")
    return sum(1 for width in widths if width < 0)


def width_sigma(samples):
    """Sample sigma in ps of each code's width over the samples."""
    if len(samples) < 2:
        raise MeasureError(f"a sigma needs two or more samples, not {len(samples)}")
    if any(len(widths) != len(CODES) for widths in samples):
        raise MeasureError("a sample has no 30 code widths")
    sigmas = []
    for code in range(len(CODES)):
        values = [widths[code] for widths in samples]
        mean = sum(values) / len(values)
        sigmas.append(math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)))
    return sigmas


def widest(sigmas, count=WIDEST):
    """Codes (1 to 30) of the count largest sigmas, largest first."""
    if len(sigmas) != len(CODES) or count > len(sigmas):
        raise MeasureError(f"{len(sigmas)} sigmas for the {count} widest codes")
    order = sorted(range(len(sigmas)), key=lambda index: -sigmas[index])
    return [index + 1 for index in order[:count]]


def agreement(transistor, model, codes):
    """Ratio of the model's width sigma to the transistors' on the given codes,
    and the largest departure from 1 among them."""
    if len(transistor) != len(CODES) or len(model) != len(CODES):
        raise MeasureError("the sigmas need 30 codes each")
    ratios = {}
    for code in codes:
        reference = transistor[code - 1]
        if not (math.isfinite(reference) and reference > 0):
            raise MeasureError(f"the transistor sigma of code {code} is {reference}")
        ratios[code] = model[code - 1] / reference
    return ratios, max(abs(ratio - 1) for ratio in ratios.values())


def misses(results):
    """Samples with a swapped pair, and samples past the DNL limit."""
    return (sum(1 for found in results if found["swapped"]),
            sum(1 for found in results if found["dnl_lsb"] > DNL_MAX))
