import itertools
import math
from dataclasses import dataclass, replace
from pathlib import Path

from .decks import MAX_STEP, SLEW_HIGH, SLEW_LOW, circuit
from .run import CharacterizeError, refuse_problems, run_deck

# Y must stay below this share of VDD where the check matters
MARGIN = 0.1

# Edges of a constraint run, ns
EDGE = 3.0  # CLK rises here in setup_rising and hold_rising runs
FALL = 1.0  # CLK falls here in setup_falling runs
PRECHARGE = 2.0  # CLK low before the next rise in setup_falling runs, between 50 % points
WATCH = 3.0  # evaluation watched after CLK rises
LATE = 2.0  # latest rise of an input after CLK rises that a late_rise run tries
STALE_RISE = 4.0  # CLK rises here in setup_rising runs
STALE_PRECHARGE = 3.0  # CLK low before that rise, between 50 % points, long enough at a 1 ns clock transition

PROBE_RESOLUTION = 0.008  # ns, choosing the worst pin
RESOLUTION = 0.002  # ns, the tables


class NoFlip(CharacterizeError):
    """A point that still passes at the strict end of its range."""


@dataclass(frozen=True)
class Kind:
    name: str
    data_edge: str  # edge of the constrained input
    low: float  # range of the value searched, ns; the limit is the least value that passes
    high: float
    about: str
    timing: str = ""  # Liberty timing_type, the name where empty

    @property
    def timing_type(self):
        return self.timing or self.name


# setup_rising: CLK rise less the input's fall; setup_falling: CLK fall less the input's fall;
# hold_rising: the input's rise less CLK rise; late_rise, a setup_rising of the rise: CLK rise less the
# input's rise, so a negative limit lets the input rise that long after CLK
KINDS = {
    "setup_rising": Kind("setup_rising", "fall", -2.0, 2.0, "input falls before CLK rises"),
    "setup_falling": Kind("setup_falling", "fall", -PRECHARGE - 1.5, 0.0, "input falls after CLK falls"),
    "hold_rising": Kind("hold_rising", "rise", -2.0, 0.0, "input rises before CLK rises"),
    "late_rise": Kind("late_rise", "rise", -LATE, 0.0, "input rises after CLK rises", "setup_rising"),
}


def kinds_of(cell):
    """Every domino input has a setup of its fall to CLK rise; a footless one also the bounds of its
    fall after CLK falls and its rise before CLK rises, since nothing cuts its branch from DYN; a gate with
    a conditional keeper also bounds how late an input may rise, before that keeper turns on."""
    names = ["setup_rising"] + (["setup_falling", "hold_rising"] if cell.footless else [])
    names += ["late_rise"] if cell.keepers else []
    return [KINDS[name] for name in names]


@dataclass(frozen=True)
class Trial:
    pin: str
    data_slew: float  # ns, 20 to 80 %
    clock_slew: float
    value: float  # ns


def ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def edge(at, slew, start, end):
    """PWL points of a straight edge whose 50 % point is at `at` (ns)."""
    half = ramp(slew) / 2
    return [(at - half, start), (at + half, end)]


def pwl(points, v):
    text = " ".join(f"{t:g}n {level * v:g}" for t, level in [(0.0, points[0][1])] + points)
    return f"[ {text} ]"


@dataclass
class Constraint:
    """One constraint of one cell at one corner; a run evaluates a list of trials.

    Each trial is run at every load given, because a heavier load slows Y's precharge from high (the
    footless gate starts some runs with Y high) and a lighter one speeds a stale evaluation, so a trial
    passes only where Y stays low at every load.
    """
    cell: object
    corner: object
    kind: Kind
    loads: tuple = (0.001,)  # pF on Y
    together: bool = False  # every data input takes the trial's edge, not its pin alone

    @property
    def label(self):
        return f"{self.cell.name}.{self.corner.name}.{self.kind.name}" + (".together" if self.together else "")

    def plan(self, trial):
        """(waveforms as 0..1 PWL points per input, Y at the start, watch window in ns, stop time in ns)."""
        cell, kind = self.cell, self.kind.name
        waves = {pin: [(1.0, 0.0)] for pin in cell.inputs}
        if kind == "setup_rising":
            # An input is high while CLK is low only after an evaluation with it high, so the run starts
            # there, with Y high, and precharges for STALE_PRECHARGE before the rise
            rise = STALE_RISE
            waves[cell.clock] = edge(rise - STALE_PRECHARGE, trial.clock_slew, 1, 0) + edge(rise, trial.clock_slew, 0, 1)
            waves[trial.pin] = edge(rise - trial.value, trial.data_slew, 1, 0)
            return waves, 1, (rise, rise + WATCH), rise + WATCH
        if kind == "setup_falling":
            rise = FALL + PRECHARGE
            waves[cell.clock] = edge(FALL, trial.clock_slew, 1, 0) + edge(rise, trial.clock_slew, 0, 1)
            waves[trial.pin] = edge(FALL - trial.value, trial.data_slew, 1, 0)
            return waves, 1, (rise, rise + WATCH), rise + WATCH
        if kind == "hold_rising":
            waves[cell.clock] = edge(EDGE, trial.clock_slew, 0, 1)
            for pin in cell.data if self.together else [trial.pin]:
                waves[pin] = edge(EDGE + trial.value, trial.data_slew, 0, 1)
            return waves, 0, (0.0, EDGE), EDGE + 1.0
        if kind == "late_rise":
            waves[cell.clock] = edge(EDGE, trial.clock_slew, 0, 1)
            waves[trial.pin] = edge(EDGE - trial.value, trial.data_slew, 0, 1)
            return waves, 0, (EDGE, EDGE + LATE + WATCH), EDGE + LATE + WATCH
        raise ValueError(f"unknown constraint {kind}")

    @property
    def values(self):
        """Numbers printed per trial."""
        return len(self.loads) * (1 + (len(self.cell.keepers) if self.rising else 0))

    @property
    def rising(self):
        """Whether a trial passes on Y rising, with every conditional keeper kept off, not on Y staying low."""
        return self.kind.name == "late_rise"

    def deck(self, netlists, trials):
        cell, vdd = self.cell, self.corner.vdd
        _, start, _, _ = self.plan(trials[0])
        lines = [f"* {self.label}"]
        lines += circuit(cell, self.corner, netlists, {pin: "pwl(0 0 1 0)" for pin in cell.inputs})
        lines += [f".nodeset v({cell.output})={start * vdd:g}", ".control", "set noaskquit"]
        for number, trial in enumerate(trials):
            waves, _, (begin, end), stop = self.plan(trial)
            for points in waves.values():
                times = [t for t, _ in points]
                if times[0] <= 0 or times != sorted(times) or times[-1] >= stop:
                    raise CharacterizeError(f"{self.label}: trial {trial} puts an edge outside its run")
            lines += [f"alter @v{pin}[pwl] = {pwl(points, vdd)}" for pin, points in waves.items()]
            for index, load in enumerate(self.loads):
                lines += [f"alter cload {load:g}e-12", f"tran 1p {stop:g}n 0 {MAX_STEP:g}"]
                if self.rising:
                    # how far Y stays short of VDD, and how far each keeper's gate drops below it
                    lines += [f"meas tran y_top{index} max v({cell.output}) from={begin:g}n to={end:g}n",
                              f"let y_gap{index} = {vdd:g} - y_top{index}",
                              f"set y_high{index} = $&y_gap{index}"]
                    for gate, net in enumerate(cell.keepers):
                        lines += [f"meas tran k_low{index}_{gate} min v(xdut.{net}) from={begin:g}n to={end:g}n",
                                  f"let k_gap{index}_{gate} = {vdd:g} - k_low{index}_{gate}",
                                  f"set k_drop{index}_{gate} = $&k_gap{index}_{gate}"]
                else:
                    lines += [f"meas tran y_max{index} max v({cell.output}) from={begin:g}n to={end:g}n",
                              f"set y_high{index} = $&y_max{index}"]
                lines.append("destroy all")
            words = [f"$y_high{i}" for i in range(len(self.loads))]
            if self.rising:
                words += [f"$k_drop{i}_{g}" for i in range(len(self.loads)) for g in range(len(cell.keepers))]
            lines.append(f"echo trial {number} " + " ".join(words))
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"


def read_trials(output, label, count, per_trial=1):
    """Greatest level of each trial over its loads (and keeper gates), in order: Y's highest where Y must
    stay low, or the most that Y stays short of VDD or a keeper's gate drops below it where Y must rise."""
    refuse_problems(output, label)
    found = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "trial":
            continue
        try:
            if len(words) != 2 + per_trial:
                raise ValueError
            number, value = int(words[1]), max(float(word) for word in words[2:])
            if number in found or not 0 <= number < count or not all(math.isfinite(float(w)) for w in words[2:]):
                raise ValueError
        except ValueError:
            raise CharacterizeError(f"{label}: cannot read '{line.strip()}'") from None
        found[number] = value
    if len(found) != count:
        raise CharacterizeError(f"{label}: {len(found)} trials printed, {count} expected")
    return [found[number] for number in range(count)]


def check_ends(evaluate, points, low, high):
    """Both ends of the range in one round: each point must pass at high and fail at low."""
    ends = evaluate([(point, high) for point in points] + [(point, low) for point in points])
    for point, passed in zip(points, ends[:len(points)]):
        if not passed:
            raise CharacterizeError(f"{point}: fails at {high:g} ns, the loose end of its range")
    for point, passed in zip(points, ends[len(points):]):
        if passed:
            raise NoFlip(f"{point}: passes at {low:g} ns, so no flip lies within the range")


def bisect(evaluate, points, low, high, resolution):
    """Least passing value of each point within [low, high], to `resolution`.

    evaluate takes [(point, value)] and returns whether each passes. Each point must pass at high and
    fail at low; a search that finds no flip in its range is an error, never a limit at its end.
    """
    if not points or not low < high or resolution <= 0:
        raise ValueError("bisect needs points, low < high and a positive resolution")
    check_ends(evaluate, points, low, high)
    bounds = {point: [low, high] for point in points}
    for _ in range(math.ceil(math.log2((high - low) / resolution))):
        trials = [(point, (lower + upper) / 2) for point, (lower, upper) in bounds.items()]
        for (point, middle), passed in zip(trials, evaluate(trials)):
            bounds[point][1 if passed else 0] = middle
    return {point: upper for point, (_, upper) in bounds.items()}


def worst(evaluate, points, low, high, resolution):
    """(point, least passing value) of the point whose least passing value is greatest, the first in
    order among equals; for an evaluator that passes at and above a limit, exactly what `greatest` picks
    from `bisect` over the same points, range and resolution.

    Both ends are run for every point, as in `bisect`. Then a leader, the first of the candidates, is
    bisected alone on bisect's grid, and every other candidate is run once at the leader's value: one
    that passes there has a limit no greater, so it cannot be picked, and one that fails there becomes a
    candidate for the next round, with its search starting from that value. Inputs that are alike cost
    one bisection and one round, not a bisection each.
    """
    if not points or not low < high or resolution <= 0:
        raise ValueError("worst needs points, low < high and a positive resolution")
    points = list(points)
    check_ends(evaluate, points, low, high)
    steps = 2 ** math.ceil(math.log2((high - low) / resolution))

    def value(step):
        return low + (high - low) * step / steps

    candidates, floor = points, 0  # every candidate fails at value(floor) and passes at value(steps)
    while True:
        leader, others = candidates[0], candidates[1:]
        lower, upper = floor, steps
        while upper - lower > 1:
            middle = (lower + upper) // 2
            if evaluate([(leader, value(middle))])[0]:
                upper = middle
            else:
                lower = middle
        if not others:
            return leader, value(upper)
        passed = evaluate([(point, value(upper)) for point in others])
        beaten = [point for point, ok in zip(others, passed) if not ok]
        if not beaten:
            return leader, value(upper)
        candidates, floor = beaten, upper


def evaluator(constraint, netlists, work):
    rounds = itertools.count()

    def evaluate(trials):
        folder = Path(work) / constraint.label / f"round{next(rounds)}"
        runs = [Trial(*point, value) for point, value in trials]
        output = run_deck(folder, constraint.deck(netlists, runs))
        levels = read_trials(output, constraint.label, len(runs), constraint.values)
        return [level < MARGIN * constraint.corner.vdd for level in levels]

    return evaluate


def search(constraint, netlists, work, reference, slews):
    """(worst pin, {(data slew, clock slew): limit}): the worst pin is chosen at the reference slew,
    and its table is found at every pair of the given slews."""
    try:
        return search_pins(constraint, netlists, work, reference, slews, constraint.cell.data)
    except NoFlip:
        if constraint.kind.name != "hold_rising" or constraint.together:
            raise

    # Where MPRE and the keeper hold DYN against any one input (the footless OR16), an early rise needs
    # a second input to flip Y, so every input rises together, the worst case of the rule
    together = replace(constraint, together=True)
    return search_pins(together, netlists, work, reference, slews, constraint.cell.data[:1])


def search_pins(constraint, netlists, work, reference, slews, pins):
    evaluate = evaluator(constraint, netlists, work)
    kind = constraint.kind
    # the most demanding pin has the greatest limit
    (pin, _, _), _ = worst(evaluate, [(pin, reference, reference) for pin in pins], kind.low, kind.high,
                           PROBE_RESOLUTION)
    points = [(pin, data, clock) for data in slews for clock in slews]
    table = bisect(evaluate, points, kind.low, kind.high, RESOLUTION)
    return pin, {(data, clock): table[(pin, data, clock)] for _, data, clock in points}
