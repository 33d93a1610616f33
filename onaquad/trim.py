"""Range and step figures of a sign-and-magnitude trim from its table of every code."""
import math

CODES = tuple(range(-31, 32))


def table_figures(table, name, unit):
    """Ranges and steps of a trim from {code: figure} over codes -31 to +31.

    The figure is taken relative to code zero. Ranges are what codes +31 and -31 move it,
    positive when the trim moves the right way on that side, and steps are taken between
    neighbouring codes, per side (0 to +31, and -31 to 0) and over both.
    """
    missing = [code for code in CODES if code not in table]
    if missing:
        raise ValueError(f"{name} trim: no figure for codes {missing}")
    extra = sorted(set(table) - set(CODES))
    if extra:
        raise ValueError(f"{name} trim: codes {extra} are outside -31 to +31")
    values = [float(table[code]) for code in CODES]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name} trim: a figure is not finite")

    zero = CODES.index(0)
    moved = [value - values[zero] for value in values]
    steps = [high - low for low, high in zip(moved, moved[1:])]
    negative, positive = steps[:zero], steps[zero:]
    return {
        f"{name}_range_pos_{unit}": moved[-1],
        f"{name}_range_neg_{unit}": -moved[0],
        f"{name}_step_min_{unit}": min(steps),
        f"{name}_step_max_{unit}": max(steps),
        f"{name}_step_min_pos_{unit}": min(positive),
        f"{name}_step_max_pos_{unit}": max(positive),
        f"{name}_step_min_neg_{unit}": min(negative),
        f"{name}_step_max_neg_{unit}": max(negative),
    }


def code_pins(code):
    """Sign and magnitude bits of a code, most significant first, as 0 or 1."""
    if code not in CODES:
        raise ValueError(f"code {code} is outside -31 to +31")
    magnitude = abs(code)
    return [1 if code > 0 else 0] + [magnitude >> bit & 1 for bit in range(4, -1, -1)]
