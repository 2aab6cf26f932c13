"""Production trim: the code from two phase counts and the mirror's design law."""

import math

from gorcdc import MeasurementError

CODES = 32
# codes counted beyond the computed one before the search gives up on bracketing the target
MAX_WALK = 3

# design law of spice/trim_mirror.spice: shares of the diode current taken out by
# trim0 to trim2, and shares of the fixed output added at MSB codes 1, 2 and 3
DIODE_UNITS = (0.0171, 0.0347, 0.0697)
OUTPUT_SEGMENTS = (0.1607, 0.1863, 0.2164)


class TrimError(MeasurementError):
    pass


def gain_ratio(code):
    """Mirror gain at code, relative to code 0, from the design law."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise TrimError(f"trim code must be an integer 0 to {CODES - 1}, got {code!r}")
    msb, lsb = code >> 3, code & 7
    output = 1 + sum(OUTPUT_SEGMENTS[:msb])
    diode = 1 - sum(share for bit, share in enumerate(DIODE_UNITS) if lsb >> bit & 1)
    return output / diode


def code_for_ratio(ratio):
    """Code whose design gain ratio to code 0 lies nearest to ratio, on a log scale."""
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise TrimError(f"gain ratio must be positive and finite, got {ratio!r}")
    return min(range(CODES), key=lambda code: abs(math.log(gain_ratio(code) / ratio)))


def next_code(spans, target_hz):
    """The next code to count when every code counted so far lies on one side of target_hz.

    spans maps each counted code to its counted span. Once the target lies
    between two counted codes, or the range ends, nothing more is counted and
    None is returned.
    """
    if not spans:
        raise TrimError("no code has been counted yet")
    low = [code for code, span in spans.items() if span < target_hz]
    high = [code for code, span in spans.items() if span >= target_hz]
    if low and high:
        return None
    if low:
        code = max(low) + 1
    else:
        code = min(high) - 1
    return code if 0 <= code < CODES and code not in spans else None


def pick(candidates, target_hz):
    """The (code, span) pair whose span lies nearest to target_hz; the lower code wins a tie."""
    if not candidates:
        raise TrimError("no candidate codes to choose from")
    return min(sorted(candidates), key=lambda pair: abs(pair[1] - target_hz))


def search(counted_span, target_hz, walk=MAX_WALK):
    """Code 0, the code computed from its span, then one code at a time towards the target.

    counted_span(code) gives the span counted at a code. The walk stops once two
    counted codes bracket the target or the range ends. Returns the computed code,
    the span at code 0, the other counted spans by code, and the chosen code.
    """
    span0 = counted_span(0)
    if not (isinstance(span0, (int, float)) and math.isfinite(span0) and span0 > 0):
        raise TrimError(f"code 0 gives no span: {span0!r}")
    computed = code_for_ratio(target_hz / span0)
    spans = {computed: span0 if computed == 0 else counted_span(computed)}
    for _ in range(walk):
        further = next_code(spans, target_hz)
        if further is None:
            break
        spans[further] = counted_span(further)
    chosen, _ = pick(list(spans.items()), target_hz)
    return computed, span0, spans, chosen
