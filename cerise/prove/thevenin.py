import dataclasses
import math

import numpy as np

from ..spice import measure, pool

# A table transition this far below ln 4 R C, relative, is still the step that R alone gives.
STEP_SLACK = 1e-9
# Bisection counts: each halves the bracket, so 200 reach the float spacing of any bracket.
CROSSING_STEPS = 200
SOURCE_STEPS = 200
# The effective capacitance is found to this share of y1, or the net fails.
CEFF_STEPS = 100
CEFF_TOLERANCE = 1e-9
# A sink's single pole is its wire Elmore as a resistor of this size into tau / SINK_RESISTANCE.
SINK_RESISTANCE = 1e3  # ohm
# Step bound of the reduced deck: the fastest of the ramp, the pi's time constants behind the source and the
# sink poles, over STEPS_PER_FASTEST; and at most the stop time over STEPS_PER_STOP.
STEPS_PER_FASTEST = 20
STEPS_PER_STOP = 100
# A time constant under 10 ps is taken as 10 ps in the step bound: ngspice's truncation-error control follows a
# faster one anyway. Bounding the step by a 0.02 ps near-end pole made a 2 ns run take millions of steps, and a
# 1 ps floor still a second a run; at 10 ps every model t50 of playback at tt_27 moved by 0.003 ps at most.
FASTEST_FLOOR = 10e-12  # s
RELTOL = 1e-6
MATCHES = ("output", "source")


class TheveninError(Exception):
    """A Thevenin source or an effective capacitance that cannot be solved: a garbled input, a table transition
    below what the resistor alone gives, a bracket with no sign change, or no convergence."""


@dataclasses.dataclass(frozen=True)
class Source:
    """A ramp from 0 to vdd (rising) or vdd to 0 over [start, start + duration] (s), behind resistance (ohm).

    Time zero is the driver input's 50 % crossing; duration is the ramp's 0-100 % time, 0 for a step.
    """

    start: float
    duration: float
    resistance: float
    rising: bool


# INPUTS

def _number(name, value, low=None, above=None):
    """value as a float, or TheveninError: not finite, below low, or not above above."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TheveninError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value) or (low is not None and value < low) or (above is not None and value <= above):
        bound = f" >= {low:g}" if low is not None else f" > {above:g}" if above is not None else ""
        raise TheveninError(f"{name} = {value!r} is not a finite number{bound}")
    return value


def _source(source):
    if not isinstance(source, Source) or not isinstance(source.rising, bool):
        raise TheveninError(f"{source!r} is not a Source with a rising flag")
    _number("source start", source.start)
    _number("source duration", source.duration, low=0)
    _number("source resistance", source.resistance, low=0)
    return source


def _pi(pi):
    """(C_near F, R ohm, C_far F) of a pi, each checked."""
    return (_number("pi near capacitance", pi.near, low=0), _number("pi resistance", pi.resistance, low=0),
            _number("pi far capacitance", pi.far, low=0))


def _lumped(pi):
    """Whether the pi is one capacitor: marked lumped, no resistance or no far capacitance."""
    return bool(pi.lumped) or float(pi.resistance) == 0 or float(pi.far) == 0


# UNIT RESPONSES
# A node's response to the source, 0 to 1, is the ramp itself in the share 1 - sum w that reaches it at once,
# and the ramp through one pole tau in each share w: [(w, tau s)]. x is the time in s since the ramp's start.

def _ramp(x, duration):
    """The source's own share of its swing, x s after its start."""
    if duration == 0:
        return np.where(x > 0, 1.0, 0.0)
    return np.clip(x / duration, 0.0, 1.0)


def _lag(x, duration, tau):
    """The ramp (0 to 1 over duration s) through one pole of tau s, x s after the ramp's start."""
    found = np.zeros_like(x)
    if duration == 0:
        on = x > 0
        found[on] = -np.expm1(-x[on] / tau)
        return found
    ramp, tail = (x > 0) & (x <= duration), x > duration
    # In the ramp: x/T - (tau/T)(1 - e^(-x/tau)); past it: 1 - (tau/T) e^(-(x-T)/tau) (1 - e^(-T/tau)).
    found[ramp] = (x[ramp] + tau * np.expm1(-x[ramp] / tau)) / duration
    found[tail] = 1 + tau / duration * np.exp(-(x[tail] - duration) / tau) * np.expm1(-duration / tau)
    return found


def _unit(poles, duration, x):
    x = np.asarray(x, float)
    direct = 1.0 - sum(weight for weight, _ in poles)
    found = direct * _ramp(x, duration) if direct else np.zeros_like(x)
    for weight, tau in poles:
        found = found + weight * _lag(x, duration, tau)
    return found


# The same at one time, in floats: a crossing search calls these thousands of times a net.
def _ramp_at(x, duration):
    if duration == 0:
        return 1.0 if x > 0 else 0.0
    return min(max(x / duration, 0.0), 1.0)


def _lag_at(x, duration, tau):
    if x <= 0:
        return 0.0
    if duration == 0:
        return -math.expm1(-x / tau)
    if x <= duration:
        return (x + tau * math.expm1(-x / tau)) / duration
    return 1 + tau / duration * math.exp(-(x - duration) / tau) * math.expm1(-duration / tau)


def _unit_at(poles, duration, x):
    direct = 1.0 - sum(weight for weight, _ in poles)
    found = direct * _ramp_at(x, duration) if direct else 0.0
    for weight, tau in poles:
        found += weight * _lag_at(x, duration, tau)
    return found


def _volts(unit, rising, vdd):
    return vdd * unit if rising else vdd * (1.0 - unit)


# CROSSINGS

def _newton_ramp(target):
    """y > 0 with y - (1 - e^-y) = target: a crossing inside the ramp, in units of tau.

    The left side is convex and rising for y > 0, and y = target + 1 lies right of the root, so Newton's steps
    fall monotonically onto it.
    """
    y = target + 1.0
    for _ in range(CROSSING_STEPS):
        step = (y + math.expm1(-y) - target) / -math.expm1(-y)
        y -= step
        if step <= 4 * np.finfo(float).eps * y:
            return y
    raise TheveninError(f"no crossing found inside the ramp for {target!r} after {CROSSING_STEPS} steps")


def _single_crossing(share, duration, tau):
    """x s after the ramp's start at which the ramp through one pole tau s reaches share of its swing."""
    if tau == 0:
        return share * duration
    if duration == 0:
        return -tau * math.log1p(-share)
    ratio = duration / tau
    at_end = 1 + math.expm1(-ratio) / ratio
    if share >= at_end:
        return duration - tau * math.log((1 - share) * ratio / -math.expm1(-ratio))
    return tau * _newton_ramp(share * ratio)


def _crossing(poles, duration, share):
    """x s after the ramp's start at which a node's unit response first reaches share, by bisection: it rises."""
    if not poles:
        return share * duration
    if len(poles) == 1 and poles[0][0] == 1.0:
        return _single_crossing(share, duration, poles[0][1])
    return _first_reaching(lambda x: _unit_at(poles, duration, x), share, duration + max(tau for _, tau in poles),
                           CROSSING_STEPS, f"the response {poles} never reaches {share} of its swing")


def _first_reaching(value, target, high, steps, failure):
    """The least x > 0 at which a rising value(x) reaches target: the bracket [0, high] doubles until it holds
    the crossing, then halves down to the float's resolution. failure: the TheveninError's text."""
    low = 0.0
    for _ in range(steps):
        if value(high) >= target:
            break
        low, high = high, 2 * high
    else:
        raise TheveninError(failure)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        if value(middle) >= target:
            high = middle
        else:
            low = middle
    return high


# LUMPED LOAD

def lumped_response(source, load, times, vdd):
    """Volts at a lumped load (F) driven by the source through its resistance, at times (s); closed form."""
    source, load = _source(source), _number("load", load, low=0)
    tau = source.resistance * load
    unit = _unit([(1.0, tau)] if tau > 0 else [], source.duration, np.asarray(times, float) - source.start)
    return _volts(unit, source.rising, _number("vdd", vdd, above=0))


def _transition(duration, tau):
    """20-80 % time in s of the ramp through one pole; the same for either edge."""
    return _single_crossing(0.8, duration, tau) - _single_crossing(0.2, duration, tau)


def _duration(transition, tau):
    """The ramp's 0-100 % time in s whose output through one pole tau s has the 20-80 % time transition (s)."""
    return _first_reaching(lambda duration: _transition(duration, tau), transition, measure.ramp_time(transition),
                           SOURCE_STEPS, f"no ramp through {tau:.6g} s gives a 20-80 % time of {transition:.6g} s")


def solve_source(delay, transition, resistance, load, vdd, rising, match="output"):
    """The Source that, through resistance (ohm) into a lumped load (F), crosses 50 % at delay (s).

    match "output": the output's 20-80 % time is transition (s). A transition below ln 4 R C, what the resistor
    alone gives from a step, beyond a relative STEP_SLACK, is a TheveninError; within it the source is a step.
    match "source": the ramp's own 20-80 % time is transition, and only the start is solved.
    """
    # Inputs
    delay, transition = _number("delay", delay), _number("transition", transition, low=0)
    resistance, load = _number("resistance", resistance, low=0), _number("load", load, low=0)
    _number("vdd", vdd, above=0)
    if not isinstance(rising, bool) or match not in MATCHES:
        raise TheveninError(f"rising {rising!r} must be True or False and match {match!r} one of {MATCHES}")
    tau = resistance * load

    # Ramp time
    if match == "source":
        duration = measure.ramp_time(transition)
    else:
        least = math.log(4) * tau
        if transition < least * (1 - STEP_SLACK):
            raise TheveninError(f"transition {transition:.6g} s is below ln 4 R C = {least:.6g} s, what "
                                f"{resistance:.6g} ohm alone gives into {load:.6g} F from a step")
        duration = 0.0 if transition <= least else _duration(transition, tau)

    # Start
    return Source(delay - _single_crossing(0.5, duration, tau), duration, resistance, rising)


# PI LOAD

def _pi_poles(resistance, pi):
    """([(w, tau s)] at the near node, the same at the far node) of a source behind resistance (ohm) into a pi.

    The general pi is the 2 x 2 system dv/dt = A v + b vs, with a = 1/(Rs C_near), c = 1/(R C_near),
    d = 1/(R C_far): A = [[-(a + c), c], [d, -d]]. Its eigenvalues are real, negative and distinct; each
    node's step response 1 - sum w_i e^(l_i t) starts at 0 with slope b (a at the near node, 0 at the far).
    """
    near, middle, far = _pi(pi)
    if _lumped(pi):
        tau = resistance * (near + far)
        poles = [(1.0, tau)] if tau > 0 else []
        return poles, poles
    if resistance == 0:
        return [], [(1.0, middle * far)]
    if near == 0:
        # No node between the two resistors: the near node divides between the source and the far node.
        tau = (resistance + middle) * far
        return [(resistance / (resistance + middle), tau)], [(1.0, tau)]

    # Eigenvalues, each root free of cancellation
    a, c, d = 1 / (resistance * near), 1 / (middle * near), 1 / (middle * far)
    root = math.sqrt((a - d) ** 2 + c * c + 2 * c * (a + d))
    fast = -0.5 * (a + c + d + root)
    slow = a * d / fast

    # Weights: sum 1, slope b at the start
    def poles(slope):
        weight = (-slope - slow) / (fast - slow)
        return [(weight, -1 / fast), (1 - weight, -1 / slow)]

    return poles(a), poles(0.0)


def pi_response(source, pi, times, vdd):
    """(v_near, v_far) in V at times (s): the source through its resistance into a pi (C_near, R, C_far)."""
    source = _source(source)
    near, far = _pi_poles(source.resistance, pi)
    x = np.asarray(times, float) - source.start
    vdd = _number("vdd", vdd, above=0)
    return (_volts(_unit(near, source.duration, x), source.rising, vdd),
            _volts(_unit(far, source.duration, x), source.rising, vdd))


def _through(poles, tau):
    """A node's response [(w, tau s)] passed on through one more pole tau (s), by partial fractions."""
    if tau == 0:
        return list(poles)
    # A pole equal to the sink's would be a double pole, which the sum of single ones cannot hold: the sink's
    # is moved by a thousandth, which moves its crossings by less (a millionth left the sum to rounding).
    if any(abs(other - tau) <= 1e-6 * tau for _, other in poles):
        tau *= 1 + 1e-3
    own, found = 1.0 - sum(weight for weight, _ in poles), []
    for weight, other in poles:
        found.append((weight * other / (other - tau), other))
        own -= weight * tau / (other - tau)
    return found + [(own, tau)]


def sink_slews(source, pi, sinks):
    """{sink: 20-80 % time in s} of each sink (name, tau s) of the reduced model, the source into the pi and each
    sink a pole from the driving point: in closed form, as the reduced deck runs it."""
    source = _source(source)
    near, _ = _pi_poles(source.resistance, pi)
    found = {}
    for sink, tau in sinks:
        poles = _through(near, _number(f"sink {sink} tau", tau, low=0))
        found[sink] = _crossing(poles, source.duration, 0.8) - _crossing(poles, source.duration, 0.2)
    return found


def charge_to_half(source, pi, vdd):
    """The charge in C that the source delivers into the pi up to the driving point's 50 % crossing.

    C_near vdd / 2 + C_far v_far(t50) for a rising edge; the mirror, positive, for a falling one.
    """
    source = _source(source)
    near, _, far = _pi(pi)
    near_poles, far_poles = _pi_poles(source.resistance, pi)
    vdd = _number("vdd", vdd, above=0)
    if _lumped(pi):
        return (near + far) * vdd / 2
    half = _crossing(near_poles, source.duration, 0.5)
    return near * vdd / 2 + far * vdd * _unit_at(far_poles, source.duration, half)


# EFFECTIVE CAPACITANCE

def effective_capacitance(pi, driver, vdd, rising, lowest, match="output", steps=CEFF_STEPS, tolerance=CEFF_TOLERANCE):
    """(C_eff F, Source): the lumped load whose charge to the driving point's 50 % equals the pi's.

    driver(C) -> (delay s, transition s, resistance ohm) at a trial load C (F), the caller's table lookups; the
    source is solved for each trial C (solve_source). Bisection on [max(C_near, lowest), y1], lowest the table's
    first load, to tolerance of y1, in at most steps halvings (Qian, Pullela and Pillage). A lumped pi gives y1.
    """
    # Inputs and bracket
    near, _, far = _pi(pi)
    total, lowest = near + far, _number("lowest load", lowest, above=0)
    vdd = _number("vdd", vdd, above=0)

    def solve(load):
        try:
            delay, transition, resistance = driver(load)
        except (TypeError, ValueError) as error:
            raise TheveninError(f"the driver's lookup at {load:.6g} F gives no (delay, transition, resistance): "
                                f"{error}") from None
        return solve_source(delay, transition, resistance, load, vdd, rising, match)

    low, high = max(near, lowest), total
    if _lumped(pi) and total >= lowest:
        return total, solve(total)
    if not low <= high:
        raise TheveninError(f"no effective capacitance in [{low:.6g}, {high:.6g}] F: y1 {total:.6g} F is below "
                            f"max(C_near {near:.6g} F, first table load {lowest:.6g} F)")

    # Charge to 50 % over the lumped load's, signed
    def excess(load):
        return charge_to_half(solve(load), pi, vdd) - load * vdd / 2

    at_low, at_high = excess(low), excess(high)
    if at_low == 0 or at_high == 0:
        load = low if at_low == 0 else high
        return load, solve(load)
    if (at_low > 0) == (at_high > 0):
        raise TheveninError(f"no sign change of the charge to 50 % over C vdd / 2 on [{low:.6g}, {high:.6g}] F: "
                            f"{at_low:.6g} C and {at_high:.6g} C")

    # Bisection
    for _ in range(steps):
        middle = 0.5 * (low + high)
        at_middle = excess(middle)
        if (at_middle > 0) == (at_low > 0):
            low, at_low = middle, at_middle
        else:
            high = middle
        if high - low <= tolerance * total:
            load = 0.5 * (low + high)
            return load, solve(load)
    raise TheveninError(f"the effective capacitance did not converge in {steps} steps: [{low:.6g}, {high:.6g}] F "
                        f"is wider than {tolerance:g} of y1 {total:.6g} F")


# REDUCED DECK

def _pwl(points):
    """A PWL list of (s, V) points, each time with all 17 digits so that no ramp is cut short."""
    return " ".join(f"{time!r} {volts!r}" for time, volts in points)


def _fastest(source, pi, sinks):
    """The least positive time in s among the ramp, the pi's time constants behind the source and the sink poles."""
    near, far = _pi_poles(source.resistance, pi)
    times = [source.duration] + [tau for _, tau in near + far] + [tau for _, tau in sinks]
    return min((time for time in times if time > 0), default=None)


def _pole_lines(kind, index, node, tau):
    """The single pole tau (s) of a sink, from node; none for tau 0, where the pole's node is node itself."""
    if tau == 0:
        return [], node
    out = f"{kind}{index}"
    return [f"r{out} {node} {out} {SINK_RESISTANCE:g}", f"c{out} {out} 0 {tau / SINK_RESISTANCE!r}"], out


def reduced_job(source, pi, sinks, vdd, tref, tstop, waveform=None, name=""):
    """(pool.Job, {figure: (sink, what)}): the source into the pi, each sink a unit-gain buffer into its single pole.

    sinks: [(name, tau s)], tau the sink's wire Elmore. waveform: [(s, V)] of a driving-point waveform measured
    elsewhere, times from the driver input's 50 %; it drives a second set of the same poles, the sink part of the
    error. The deck's time is the figures' plus tref (s), which must leave every time positive; tstop (s) ends
    the run. what is t50, t20 or t80 (sink None: the driving point), or part_t50 of a sink's pole on the waveform.
    Every figure is an absolute deck time; reduced_times gives them from the input 50 %.
    """
    # Inputs
    source = _source(source)
    near, middle, far = _pi(pi)
    vdd, tref, tstop = _number("vdd", vdd, above=0), _number("tref", tref), _number("tstop", tstop, above=0)
    sinks = [(sink, _number(f"sink {sink} tau", tau, low=0)) for sink, tau in sinks]
    if len({sink for sink, _ in sinks}) < len(sinks) or None in {sink for sink, _ in sinks}:
        raise TheveninError(f"sink names {[sink for sink, _ in sinks]} must be unique and not None")
    if tref + source.start <= 0:
        raise TheveninError(f"tref {tref:.6g} s leaves the source's start {source.start:.6g} s at or before 0")
    low, high = (0.0, vdd) if source.rising else (vdd, 0.0)
    begin = tref + source.start

    # Source, resistor and pi
    drive = "near" if source.resistance == 0 else "source"
    lines = [f"vsource {drive} 0 pwl({_pwl([(0.0, low), (begin, low), (begin + source.duration, high)])})"]
    if source.resistance > 0:
        lines.append(f"rsource source near {source.resistance!r}")
    # A capacitor of 0 F is left out, and so are R and C_far of a lumped pi.
    load = near + far if _lumped(pi) else near
    if load > 0:
        lines.append(f"cnear near 0 {load!r}")
    if not _lumped(pi):
        lines += [f"rpi near far {middle!r}", f"cfar far 0 {far!r}"]

    # Sinks: a unit-gain buffer from the driving point into each pole
    edge = "rise" if source.rising else "fall"
    nodes = [(None, "near")]
    for index, (sink, tau) in enumerate(sinks):
        lines.append(f"ebuffer{index} buffer{index} 0 near 0 1")
        poles, node = _pole_lines("sink", index, f"buffer{index}", tau)
        lines += poles
        nodes.append((sink, node))

    # Sink part: the waveform into the same poles
    parts = []
    if waveform is not None:
        points = [(tref + _number("waveform time", time), _number("waveform volts", volts)) for time, volts in waveform]
        if not points or points[0][0] < 0 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise TheveninError(f"the waveform's times, shifted by tref {tref:.6g} s, must rise from 0 or later")
        if points[0][0] > 0:
            points.insert(0, (0.0, points[0][1]))
        lines.append(f"vwave wave 0 pwl({_pwl(points)})")
        for index, (sink, tau) in enumerate(sinks):
            poles, node = _pole_lines("part", index, "wave", tau)
            lines += poles
            parts.append((sink, node))

    # Measures
    measures, names = [], {}

    def crossing(figure, node, share, key):
        measures.append(f".meas tran {figure} when v({node})={{{share / 100:g}*vdd}} {edge}=1")
        names[figure] = key

    for label, (sink, node) in zip(["near"] + [f"sink{index}" for index in range(len(sinks))], nodes):
        for share in (50, 20, 80):
            crossing(f"{label}_t{share}", node, share, (sink, f"t{share}"))
    for index, (sink, node) in enumerate(parts):
        crossing(f"part{index}_t50", node, 50, (sink, "part_t50"))

    # Step bound
    fastest = _fastest(source, pi, sinks)
    tmax = min([tstop / STEPS_PER_STOP] + ([max(fastest, FASTEST_FLOOR) / STEPS_PER_FASTEST] if fastest else []))
    deck = pool.fill(pool.template("reduced"), NAME=name or "reduced model", VDD=f"{vdd:g}", RELTOL=f"{RELTOL:g}",
                     ELEMENTS="\n".join(lines), MEASURES="\n".join(measures), TSTEP=f"{tmax:.6g}",
                     TSTOP=f"{tstop:.6g}", TMAX=f"{tmax:.6g}")
    return pool.Job(deck, needs=tuple(names), name=name), names


def reduced_times(head, names, tref):
    """{(sink, what): s from the driver input's 50 %} of a reduced run's figures (its head) and reduced_job's names."""
    return {key: head[figure] - tref for figure, key in names.items()}
