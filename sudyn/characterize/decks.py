import os
from dataclasses import dataclass, field, replace
from pathlib import Path

# Liberty thresholds, the kit's own
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

SETTLE = 3e-9  # evaluation before a clock fall is measured
START = 0.2e-9  # first edge of a sweep
LEAD = 20e-12  # ramp of the edges that only set up a state
TAIL = 2e-9  # after the edge, plus TAIL_PER_PF times the load
TAIL_PER_PF = 80e-9
MAX_STEP = 5e-12

# The static runs tighten ngspice's tolerances, because CLK's rise and fall energies must cancel over an idle
# cycle to about 1e-4 of each, and the default chgtol (1e-14 C) lies above the whole charge that CLK couples
# into VDD. They keep trap, since a trapezoidal integral of gear's currents does not return the charge.
PIN_ENERGY_OPTIONS = "reltol=1e-5 chgtol=1e-18 trtol=1"


def models_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def corner_header(corner):
    """Model sections of the kit for one corner, as signoff loads them."""
    process = corner.process
    diode = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(process, "tt")
    models = models_folder()
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def raised(at, v, fall=None):
    """PWL list of an input that rises at `at` over LEAD and stays high, or falls again from fall[0] to fall[1]."""
    tail = f"{fall[0]} {v} {fall[1]} 0" if fall else f"1 {v}"
    return f"[ 0 0 {at:g} 0 {at + LEAD:g} {v} {tail} ]"


def include(netlists, name):
    return f'.include "{(Path(netlists) / (name + ".spice")).resolve()}"'


def fixture_cells(cell):
    return [line.split()[-1] for line in cell.fixture.splitlines() if line.strip()[:1] in "xX"]


def circuit(cell, corner, netlists, sources):
    """The cell, its fixture and its supplies; sources maps each input pin to a SPICE source value."""
    lines = [corner_header(corner)]
    for name in [cell.name] + fixture_cells(cell):
        lines.append(include(netlists, name))
    nodes = " ".join(cell.ports)
    lines += [
        f"xdut {nodes} {cell.name}",
        f"vvdd VDD 0 {corner.vdd:g}",
        "vvss VSS 0 0",
    ]
    lines += [line for line in cell.fixture.splitlines() if line.strip()]
    for pin in cell.inputs:
        lines.append(f"v{pin} {pin} 0 {sources[pin]}")
    lines.append(f"cload {cell.output} 0 1f")
    return lines


@dataclass
class Sweep:
    """One timing arc of one cell, swept over input slew and load in one ngspice run."""
    cell: object
    corner: object
    kind: str  # clock_fall or data_rise
    pin: str  # related pin
    side: str = ""  # input high before CLK falls, falling with it (clock arc)
    slews: list = field(default_factory=list)  # ns, 20 to 80 %
    loads: list = field(default_factory=list)  # pF
    probe: bool = False  # a one-point run that chooses the side input
    # data_rise only: {slew: ns from CLK's 50 % rise to the input's 50 % rise}, the latest arrival that a
    # window allows; where empty, CLK rises at START and the input long after it
    arrivals: dict = field(default_factory=dict)

    @property
    def output_edge(self):
        return "fall" if self.kind == "clock_fall" else "rise"

    @property
    def input_edge(self):
        return "fall" if self.kind == "clock_fall" else "rise"

    @property
    def start(self):
        return SETTLE

    @property
    def label(self):
        side = f"_{self.side}" if self.side else ""
        probe = ".probe" if self.probe else ""
        return f"{self.cell.name}.{self.corner.name}.{self.kind}_{self.pin}{side}{probe}"

    def waveforms(self):
        """Each input's PWL as a control-section list; t1, the end of the measured edge, is set per point."""
        cell, kind = self.cell, self.kind
        v, t0 = f"{self.corner.vdd:g}", f"{self.start:g}"
        waves = {pin: "[ 0 0 1 0 ]" for pin in cell.inputs}
        if kind == "clock_fall":
            # the input falls with CLK, as the input rule allows
            waves[cell.clock] = raised(START, v, (t0, "$&t1"))
            waves[self.side] = raised(2 * START, v, (t0, "$&t1"))
        elif kind == "data_rise":
            # from a precharged state with every input low
            waves[cell.clock] = raised(START, v)
            waves[self.pin] = f"[ 0 0 {t0} 0 $&t1 {v} ]"
        else:
            raise ValueError(f"unknown arc kind {kind}")
        return waves

    def arrival_deck(self, netlists):
        """A data_rise sweep with the input at its latest arrival for each slew: CLK's 50 % rise at SETTLE.

        The supply charge is taken from the start of the input's edge, or from the end of CLK's edge where
        the input's edge starts before it, because CLK's own switching belongs to its pin energy."""
        cell, corner = self.cell, self.corner
        vdd, v = corner.vdd, f"{corner.vdd:g}"
        if sorted(self.arrivals) != sorted(self.slews):
            raise ValueError(f"{self.label}: arrivals for {sorted(self.arrivals)}, slews {sorted(self.slews)}")
        waves = {pin: "[ 0 0 1 0 ]" for pin in cell.inputs}
        waves[cell.clock] = raised(SETTLE - LEAD / 2, v)
        clock_end = SETTLE + LEAD / 2
        lines = [f"* {self.label}, each input at its latest arrival"]
        lines += circuit(cell, corner, netlists, {pin: "pwl(0 0 1 0)" for pin in cell.inputs})
        lines += [".control", "set noaskquit"]
        loads = " ".join(f"{c:g}e-12" for c in self.loads)
        into, out = self.pin, cell.output
        level = lambda share: f"{share * vdd:.6g}"
        for slew in self.slews:
            ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
            t0 = SETTLE + self.arrivals[slew] * 1e-9 - ramp / 2
            if t0 < 2 * START:
                raise ValueError(f"{self.label}: an arrival of {self.arrivals[slew]:g} ns at slew {slew:g} ns "
                                 "starts the input before its run")
            start = max(t0, clock_end)
            input_wave = f"[ 0 0 {t0:.9g} 0 {t0 + ramp:.9g} {v} ]"
            lines += [f"foreach load {loads}",
                      f"  let tstop = {t0 + ramp:.9g} + {TAIL:g} + {TAIL_PER_PF:g} * $load * 1e12",
                      "  let tend = tstop - 1e-12"]
            lines += [f"  alter @v{pin}[pwl] = {wave}" for pin, wave in waves.items() if pin != into]
            lines += [
                f"  alter @v{into}[pwl] = {input_wave}",
                "  alter cload $load",
                f"  tran 1p $&tstop 0 {MAX_STEP:g}",
                f"  meas tran before find v({out}) at={t0:.9g}",
                f"  meas tran t_in when v({into})={level(INPUT_THRESHOLD)} rise=1",
                f"  meas tran t_out when v({out})={level(OUTPUT_THRESHOLD)} rise=1",
                f"  meas tran t_low when v({out})={level(SLEW_LOW)} rise=1",
                f"  meas tran t_high when v({out})={level(SLEW_HIGH)} rise=1",
                f"  meas tran after find v({out}) at=$&tend",
                f"  meas tran charge integ i(vvdd) from={start:.9g} to=$&tend",
                f"  meas tran q_pin integ i(v{into}) from={t0:.9g} to=$&tend",
                f"  echo point {slew:g}e-9 $load $&before $&after $&t_in $&t_out $&t_low $&t_high $&charge "
                f"{start:.9g} $&q_pin $&tend",
                "  destroy all",
                "end",
            ]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def deck(self, netlists):
        if self.arrivals:
            return self.arrival_deck(netlists)
        cell, corner = self.cell, self.corner
        vdd = corner.vdd
        start = self.start
        waves = self.waveforms()
        lines = [f"* {self.label}"]
        lines += circuit(cell, corner, netlists, {pin: "pwl(0 0 1 0)" for pin in cell.inputs})
        lines += [".control", "set noaskquit"]
        slews = " ".join(f"{s:g}e-9" for s in self.slews)
        loads = " ".join(f"{c:g}e-12" for c in self.loads)
        into, out = self.pin, cell.output
        level = lambda share: f"{share * vdd:.6g}"
        lines += [
            f"foreach slew {slews}",
            f"  foreach load {loads}",
            f"    let t1 = {start:g} + $slew / {SLEW_HIGH - SLEW_LOW:g}",
            f"    let tstop = t1 + {TAIL:g} + {TAIL_PER_PF:g} * $load * 1e12",
            "    let tend = tstop - 1e-12",
        ]
        lines += [f"    alter @v{pin}[pwl] = {wave}" for pin, wave in waves.items()]
        lines += [
            "    alter cload $load",
            f"    tran 1p $&tstop 0 {MAX_STEP:g}",
            f"    meas tran before find v({out}) at={start:g}",
            f"    meas tran t_in when v({into})={level(INPUT_THRESHOLD)} {self.input_edge}=1",
            f"    meas tran t_out when v({out})={level(OUTPUT_THRESHOLD)} {self.output_edge}=1",
            f"    meas tran t_low when v({out})={level(SLEW_LOW)} {self.output_edge}=1",
            f"    meas tran t_high when v({out})={level(SLEW_HIGH)} {self.output_edge}=1",
            f"    meas tran after find v({out}) at=$&tend",
            f"    meas tran charge integ i(vvdd) from={start:g} to=$&tend",
            f"    meas tran q_pin integ i(v{into}) from={start:g} to=$&tend",
            f"    echo point $slew $load $&before $&after $&t_in $&t_out $&t_low $&t_high $&charge {start:g} "
            "$&q_pin $&tend",
            "    destroy all",
            "  end",
            "end",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"


@dataclass
class Static:
    """Pin capacitance and pin energy, and leakage, of one cell at one corner, in one ngspice run.

    With bias set, the run drives that bias pin in place of the fixture and measures only its capacitance.
    """
    cell: object
    corner: object
    side: str  # slowest data input, which holds Y high where another pin must move with Y steady
    slews: list = field(default_factory=list)  # ns, for the pin energy tables
    bias: str = ""

    @property
    def label(self):
        return f"{self.cell.name}.{self.corner.name}." + (f"bias_{self.bias}" if self.bias else "static")

    def other(self, pin):
        """The data input that holds Y high while pin moves."""
        return self.side if self.side != pin else next(p for p in self.cell.data if p != pin)

    def states(self):
        """DC states as (name, CLK, data inputs high, Y); the legal ones first.

        Every energy is taken less the leakage of the state it ends in, so each such state is solved here:
        each data input high alone, and with the input that holds Y for its pin energy. A gate that is not
        footless also gets the states with one and with every input high through precharge, which its
        input rule tolerates at a cost.
        """
        cell = self.cell
        states = [("idle", False, (), 0), ("low", True, (), 0)]
        states += [(f"high_{pin}", True, (pin,), 1) for pin in cell.data]
        states += [(f"held_{pin}", True, tuple(sorted((pin, self.other(pin)))), 1) for pin in cell.data]
        if not cell.footless:
            states += [("precharge_one", False, (self.side,), 0), ("precharge_every", False, tuple(cell.data), 0)]
        return states

    def condition(self, clock, high):
        cell = self.cell
        return "&".join([cell.clock if clock else f"!{cell.clock}"] +
                        [pin if pin in high else f"!{pin}" for pin in cell.data])

    def toggles(self):
        """(pin, waveforms, end states of its rise and fall): CLK rises at SETTLE and falls 2 ns later with
        every input low, and a data input rises at SETTLE while CLK and another input hold Y high."""
        cell, v = self.cell, f"{self.corner.vdd:g}"
        low = "[ 0 0 1 0 ]"
        pulse = f"[ 0 0 {SETTLE:g} 0 $&t1 {v} $&t2 {v} $&t3 0 ]"
        if self.bias:
            return [(self.bias, {**{p: low for p in cell.inputs}, self.bias: pulse}, ())]
        runs = [(cell.clock, {**{p: low for p in cell.inputs}, cell.clock: pulse}, ("low", "idle"))]
        for pin in cell.data:
            waves = {p: low for p in cell.inputs}
            waves[cell.clock] = raised(START, v)
            waves[self.other(pin)] = raised(2 * START, v)
            waves[pin] = f"[ 0 0 {SETTLE:g} 0 $&t1 {v} ]"
            runs.append((pin, waves, (f"held_{pin}",)))
        return runs

    def held(self, pin):
        """Level of Y (0 or 1) while the pin toggles."""
        return 1 if pin in self.cell.data and not self.bias else 0

    def with_clock(self):
        """(pin, waveforms): each data input falls with CLK from evaluation, DYN rising under it."""
        cell, v = self.cell, f"{self.corner.vdd:g}"
        if self.bias:
            return []
        runs = []
        for pin in cell.data:
            waves = {p: "[ 0 0 1 0 ]" for p in cell.inputs}
            waves[cell.clock] = raised(START, v, (f"{SETTLE:g}", "$&t1"))
            waves[pin] = raised(2 * START, v, (f"{SETTLE:g}", "$&t1"))
            runs.append((pin, waves))
        return runs

    def deck(self, netlists):
        cell, corner = self.cell, self.corner
        vdd = corner.vdd
        lines = [f"* {self.label}"]
        sources = {pin: "pwl(0 0 1 0)" for pin in cell.inputs}
        if self.bias:
            lines += circuit(replace(cell, fixture=""), corner, netlists, sources)
            lines.append(f"v{self.bias} {self.bias} 0 pwl(0 0 1 0)")
        else:
            lines += circuit(cell, corner, netlists, sources)
        # with CLK high and every input low a domino gate is a latch, so its DC point starts from Y low
        lines += [f".nodeset v({cell.output})=0", f".option {PIN_ENERGY_OPTIONS}", ".control", "set noaskquit"]
        for pin, waves, _ in self.toggles():
            for slew in self.slews:
                ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
                t1, t2, t3 = SETTLE + ramp, SETTLE + ramp + 2e-9, SETTLE + 2 * ramp + 2e-9
                tstop = t3 + 2e-9
                lines += [f"let t1 = {t1:g}", f"let t2 = {t2:g}", f"let t3 = {t3:g}"]
                lines += [f"alter @v{p}[pwl] = {w}" for p, w in waves.items()]
                lines += [
                    f"tran 1p {tstop:g} 0 {MAX_STEP:g}",
                    f"meas tran y_min min v({cell.output}) from={SETTLE:g} to={tstop:g}",
                    f"meas tran y_max max v({cell.output}) from={SETTLE:g} to={tstop:g}",
                    f"meas tran q_rise integ i(v{pin}) from={SETTLE:g} to={t2:g}",
                    f"meas tran q_fall integ i(v{pin}) from={t2:g} to={tstop - 1e-12:g}",
                    f"meas tran q_vdd_rise integ i(vvdd) from={SETTLE:g} to={t2:g}",
                    f"meas tran q_vdd_fall integ i(vvdd) from={t2:g} to={tstop - 1e-12:g}",
                    f"echo toggle {pin} {slew:g} $&y_min $&y_max $&q_rise $&q_fall $&q_vdd_rise $&q_vdd_fall "
                    f"{SETTLE:g} {t2:g} {tstop - 1e-12:g}",
                    "destroy all",
                ]
        for pin, waves in self.with_clock():
            ramp = self.slews[0] * 1e-9 / (SLEW_HIGH - SLEW_LOW)
            tstop = SETTLE + ramp + 2e-9
            lines.append(f"let t1 = {SETTLE + ramp:g}")
            lines += [f"alter @v{p}[pwl] = {w}" for p, w in waves.items()]
            lines += [f"tran 1p {tstop:g} 0 {MAX_STEP:g}",
                      f"meas tran q_fall integ i(v{pin}) from={SETTLE:g} to={tstop - 1e-12:g}",
                      f"echo with_clock {pin} $&q_fall", "destroy all"]
        if not self.bias:
            for name, clock, high, _ in self.states():
                raised_pins = [pin for pin in cell.inputs if (pin == cell.clock and clock) or pin in high]
                for pin in cell.inputs:
                    level = vdd if pin in raised_pins else 0
                    lines.append(f"alter @v{pin}[pwl] = [ 0 {level:g} 1 {level:g} ]")
                # an input held at VDD feeds its gates' tunnelling current, which the state draws as well
                drawn = " + ".join(["i(vvdd)"] + [f"i(v{pin})" for pin in raised_pins])
                lines += ["op", f"let i_leak = {drawn}", f"let y_end = v({cell.output})",
                          f"echo leak {name} $&i_leak $&y_end", "destroy all"]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"
