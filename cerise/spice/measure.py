import math
import re

# LOG
# A deck prints each figure as `name = value`; a measure over a window adds `from= START to= END`.
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+from=.*)?\s*$")
WINDOW = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$")
# A deck that loops over points prints `cerise_point = LABEL` before each; the figures after it are that point's.
POINT = "cerise_point"
ERROR = re.compile(r"^\s*error\b|\bfailed\b|timestep too small|simulation interrupted|\baborted\b|no simulations run|"
                   r"singular matrix|could not be loaded|couldn't be loaded|can't find|cannot open|not found", re.I)


class MeasureError(Exception):
    """A figure that is missing, failed or not a number."""


def errors(text):
    """The log's error lines, in order."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def number(text):
    """A float of ngspice's print, or MeasureError."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number: {text!r}")
    return value


def point_of(text, line):
    """The label of the point whose figures a log line falls among, or None before the first point."""
    label = None
    for seen in text.splitlines():
        match = FIGURE.match(seen)
        if match and match[1] == POINT:
            label = match[2]
        if seen.strip() == line:
            return label
    return None


def last_point(text):
    """The label of the last point that a log opens, or None."""
    label = None
    for seen in text.splitlines():
        match = FIGURE.match(seen)
        if match and match[1] == POINT:
            label = match[2]
    return label


def windows(text):
    """[(name, start, end)] in s of every window that the log prints, in order; nan where ngspice printed nan."""
    found = []
    for line in text.splitlines():
        match = WINDOW.match(line)
        if not match:
            continue
        name, start, end = match.groups()
        try:
            found.append((name, float(start), float(end)))
        except ValueError:
            raise MeasureError(f"the window of {name} is not a number: from={start} to={end}") from None
    return found


def parse(text):
    """(figures before any point, [(label, {name: value}) for each point]) of a log.

    A name printed twice within one point is an error, as is a value that is no number.
    """
    head, points, current = {}, [], None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name == POINT:
            current = {}
            points.append((value, current))
            continue
        target = head if current is None else current
        if name in target:
            raise MeasureError(f"{name} is printed twice in one point")
        target[name] = number(value)
    return head, points


# FIGURES

def cross_delay(t_in, t_out):
    """Delay in s: output 50 % crossing minus input 50 % crossing. Positive when the output is later."""
    return t_out - t_in


def slew(t_low, t_high):
    """Slew in s: |t80 - t20| of the output, for either edge, with slew_derate_from_library 1."""
    return abs(t_high - t_low)


def ramp_share(lower=0.2, upper=0.8):
    """The share of a straight ramp's full time that lies between two thresholds (shares of the swing)."""
    if not 0 <= lower < upper <= 1:
        raise ValueError("thresholds must satisfy 0 <= lower < upper <= 1")
    # Rounded, since 0.8 - 0.2 is 0.6000000000000001 in binary floats.
    return round(upper - lower, 12)


def ramp_time(slew_s, lower=0.2, upper=0.8):
    """Full 0-100 % time in s of a straight ramp whose lower-to-upper time is slew_s."""
    return slew_s / ramp_share(lower, upper)


def dynamic_charge(charge_c, before_a, after_a, start_s, middle_s, end_s=None):
    """The charge of an edge without the static current: charge_c over start_s to end_s (or to middle_s), less
    before_a over start_s to middle_s and after_a over middle_s to end_s, middle_s being the pin's 50 %."""
    if not start_s <= middle_s <= (middle_s if end_s is None else end_s):
        raise ValueError("the window's times must be in order")
    found = charge_c - before_a * (middle_s - start_s)
    return found if end_s is None else found - after_a * (end_s - middle_s)


def charge_over_swing(charge_c, swing_v):
    """Capacitance in F: |charge| drawn from the driving source over the voltage swing."""
    if swing_v <= 0:
        raise ValueError("the swing must be positive")
    return abs(charge_c) / swing_v
