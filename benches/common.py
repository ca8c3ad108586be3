# ------------------------------------------------------------------------------
# common.py    decks, runs and searches of the converter benches
# ------------------------------------------------------------------------------

import re
import sys
import threading
from pathlib import Path

from mtb import capture, codes, liberty, netlist, periodic, spice, stimulus, transitions, wave

ROOT = Path.cwd()
CELL = ROOT / "circuits" / "mtb_cell.spice"
CORE = ROOT / "circuits" / "mtb_core.spice"
LOGIC = ROOT / "build" / "logic"
VVP = LOGIC / "mtb_logic.vvp"
LOGIC_NETLIST = LOGIC / "mtb_logic_cells.v"
LOGIC_CELLS = ROOT / "build" / "flow" / "mtb_logic_routed.spice"

EDGE         = 40e-12   # ramp of the PWL sources ahead of the kit drivers
START        = 0.2e-9   # first edge of a single conversion
RELEASE      = 0.05e-9  # reset release of the logic
PERIOD       = periodic.PERIOD
HIGH         = 12.5e-9  # 50 % duty
STEP         = 5e-12    # largest time step of single conversions, see below
CYCLE_STEP   = 100e-12  # largest time step of the runs of many cycles
CYCLE_RELTOL = 3e-4     # and their tolerance, for codes and charge only
SETTLE       = 0.1e-9   # after valid rises, before the code is read
RUN_LIMIT    = 10e-9    # longest single conversion run, ahead of the falling edges
REVERSAL     = 60e-12   # logic ahead of the analog time, well under the completion delay
WARM_DT      = 10e-12   # interval of the cycle ahead of every single conversion

# With a largest step of 10 ps the solver picks its steps from the edges, and
# the residue at a latch moves in jumps of up to 1 ps between runs 0.01 ps
# apart in dt (0.1 ps at trtol 1). At 5 ps the steps follow the limit, and
# the residue is smooth and linear in dt, so searches close by secant and a
# latch can be brought within 0.01 ps of its balance.

# The secant between two runs reads their latch differences while both are
# under this share of vdd, where the latch still amplifies linearly.
LIMIT = 0.25

# S and R meet cell 5 by identical paths, so dt = 0 leaves it balanced. The
# first run of a search is offset.
FIRST_PROBE = 5e-12

Q1 = [f"q1_{bit}" for bit in range(5, -1, -1)]
Q2 = [f"q2_{bit}" for bit in range(5, -1, -1)]
CODE = [f"code_{bit}" for bit in range(5, -1, -1)]
CELLS = range(5, -1, -1)

# the 16 LSB line from the output of its first pair to its end, 7 pairs
LINE = ("xcore.xarray.l16_1", "xcore.xarray.b4", 14)


def latch(cell):
    return "xcore.xm0" if cell == 0 else f"xcore.xe{cell}.xm"


def mutex_inputs(cell):
    return f"xcore.ca{cell}", f"xcore.cb{cell}"


def main(function):
    try:
        function()
    except (spice.SimulationError, spice.SignoffError, wave.WaveformError, stimulus.StimulusError,
            transitions.SearchError, liberty.LibertyError, netlist.NetlistError, periodic.StateError,
            ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"CPU {spice.cpu_minutes():.2f} minutes, bench and its ngspice runs", flush=True)


# ------------------------------------------------------------------------------
# core cut below a cell
# ------------------------------------------------------------------------------

CELL_ZERO = ("xm0", "xbq1_0", "xbq2_0", "cw_g1_0", "cw_g2_0")


def left_out(lowest):
    """Instances of mtb_core below the lowest cell kept: cells E(lowest-1)
    to E1, and E0's MUTEX with its buffers. The array and the wire loads on
    every cell's inputs stay."""
    if lowest == 0:
        return ()
    return tuple(f"xe{cell}" for cell in range(lowest - 1, 0, -1)) + CELL_ZERO


def cut_core(lowest, folder):
    """mtb_core without the cells below the lowest kept, written into the
    bench's folder, and the nodes (as a bench deck names them) that it no
    longer has. A run that stops once the lowest cell has decided never
    reaches the cells below: its edges get there only through that cell's
    Tm chains. The lowest cell's outputs still drive the whole array."""
    removed = set(left_out(lowest))
    if not removed:
        return CORE, frozenset()
    kept_lines, dropped_lines, current = [], [], None
    for line in CORE.read_text().splitlines():
        words = line.split()
        if words and not line.startswith(("*", "+")):
            current = words[0].lower()
        (dropped_lines if current in removed else kept_lines).append(line)
    dropped = {line.split()[0].lower() for line in dropped_lines if line.split() and line[0] not in "*+"}
    if dropped != removed:
        raise RuntimeError(f"{CORE}: instances {sorted(removed - dropped)} not found")

    def nets(lines):
        return {word for line in lines if line.split() and line[0] != "*"
                for word in line.lstrip("+").split()[0 if line.startswith("+") else 1:]}
    inner = nets(dropped_lines) - nets(kept_lines)
    ports = {f"q{grant}_{cell}" for grant in (1, 2) for cell in range(lowest)}
    gone = frozenset({f"xcore.{net}" for net in inner} | ports)
    path = Path(folder) / f"mtb_core_from_e{lowest}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* mtb_core without the cells below E{lowest}, written by the bench\n"
                    + "\n".join(kept_lines) + "\n")
    return path, gone


def in_core(node, lowest, gone):
    """True when a node, as a bench deck names it, is in the core cut below
    the lowest cell."""
    return node not in gone and not any(node.startswith(f"xcore.{name}.") for name in left_out(lowest))


# ------------------------------------------------------------------------------
# decks and runs
# ------------------------------------------------------------------------------

class Bench:
    """Decks and runs of one bench command. warm_lowest is the lowest cell of
    the core whose 40 MHz cycle leaves the periodic state; a bench that never
    runs a whole conversion leaves the cells below out of that cycle too."""

    def __init__(self, name, warm_lowest=0):
        self.name = name
        self.signoff = spice.signoff_environment()
        self.vdd = self.signoff.vdd
        self.folder = self.signoff.folder
        self.runs = 0
        self.step = STEP
        self.reltol = None
        self.timing = None
        self.lock = threading.RLock()
        self.idle = {}
        self.cores = {}
        self.warm_lowest = warm_lowest
        self.state = None
        self.states = {}
        self.first_cycle = None

    def logic_timing(self):
        if self.timing is None:
            self.timing = capture.capture_timing(capture.liberty_path(self.signoff.corner), LOGIC_NETLIST)
        return self.timing

    def core(self, lowest):
        with self.lock:
            if lowest not in self.cores:
                self.cores[lowest] = cut_core(lowest, self.folder / "cores")
            return self.cores[lowest]

    def pin_loads(self, lowest=0):
        """Capacitors that stand for the capture logic's input pins, on the
        grants that the core cut below the lowest cell still has."""
        timing = self.logic_timing()
        _, gone = self.core(lowest)
        ports = ["q1_5", "q1_4", "q1_3", "q1_2", "q1_1", "q1_0", "q2_0", "s", "r"]
        nodes = Q1 + ["q2_0", "s_tap", "r_tap"]
        return "\n".join(f"cpin_{port:<6} {node:<6} 0  {timing.loads_pf[port] * 1e-12:.4e}"
                         for port, node in zip(ports, nodes) if node not in gone)

    def cosim_logic(self, release=RELEASE):
        """mtb_logic in Icarus. ngspice lowers the case of sim_args, so the
        model is linked into the run folder under a plain name."""
        timing = self.logic_timing()
        inputs = ["rst_n", "r_tap", "s_tap", "q2_0"] + Q1
        digital_in = " ".join(f"d_{node}" for node in inputs)
        digital_out = "d_done d_valid " + " ".join(f"d_{name}" for name in CODE)
        return "\n".join([
            f"vrst_n  rst_n  0  pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}})",
            f"cpin_rst_n rst_n 0  {timing.loads_pf['rst_n'] * 1e-12:.4e}",
            f"abridge_in  [{' '.join(inputs)}] [{digital_in}] logic_in",
            f"alogic      [{digital_in}] [{digital_out}] logic_model",
            f"abridge_out [{digital_out}] [done valid {' '.join(CODE)}] logic_out",
            ".model logic_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
            f'.model logic_model d_cosim simulation="ivlng" delay=1p '
            f'sim_args=["./logic.vvp" "+completion_delay_ns={timing.delay_ns:.4f}"]',
            ".model logic_out   dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p",
        ])

    def cell_logic(self, release=RELEASE):
        """mtb_logic in kit cells as the flow routed it, on the IP's supply."""
        if not LOGIC_CELLS.is_file():
            raise RuntimeError(f"{LOGIC_CELLS} is missing: run make flow first")
        used = set(re.findall(r"^x\S+\s.*\s(\S+)\s*$", LOGIC_CELLS.read_text(), re.MULTILINE))
        listed = set(re.findall(r"^\.subckt\s+(\S+)", self.signoff.netlist.read_text(), re.MULTILINE | re.IGNORECASE))
        if used - listed:
            raise RuntimeError(f"cells of {LOGIC_CELLS.name} missing from the bench's cell list: {' '.join(sorted(used - listed))}")
        ports = " ".join(Q1) + " q2_0 s_tap r_tap rst_n " + " ".join(CODE) + " valid done vdd 0"
        return "\n".join([f".include {LOGIC_CELLS}",
                          f"vrst_n  rst_n  0  pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}})",
                          f"xlogic {ports} mtb_logic_routed"])

    def deck(self, s_rises, r_rises, stop, saves, logic="", stages=(), settle=0.0, high=HIGH, lowest=0):
        """A transient of the core cut below the lowest cell. It ends at stop,
        or once each stage in turn has seen one of its conditions hold and a
        further settle time has passed. A stage is a list of conditions, or
        a pair of conditions and the commands that come before it."""
        # ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices, which
        # doubles the time points. xtrtol keeps 7, so that runs with and
        # without the co-simulated logic are held to the same tolerance.
        control = ["set wr_singlescale", "set wr_vecnames", "set xtrtol=7"]
        for number, stage in enumerate(stages):
            conditions, commands = stage if isinstance(stage, tuple) else (stage, ())
            if number:
                control.append("delete all")
            control += list(commands)
            control += [f"stop when {condition}" for condition in conditions]
            control.append("run" if number == 0 else "resume")
        if not stages:
            control.append("run")
        if stages and settle > 0:
            control += ["delete all",
                        f"let until = time[length(time) - 1] + {settle:.4e}",
                        "stop when time > $&until",
                        "resume"]
        control.append("wrdata wave.txt " + " ".join(
            node if node.startswith("i(") else f"v({node})" for node in saves))
        lines = [
            *self.circuit(s_rises, r_rises, logic, high, lowest),
            *self.start(lowest),
            f".tran {self.step:.4e} {stop:.6e} 0 {self.step:.4e}",
            ".control",
            *control,
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def circuit(self, s_rises, r_rises, logic="", high=HIGH, lowest=0):
        core, _ = self.core(lowest)
        return [
            f"* {self.name} bench, {self.signoff.corner}",
            f".include {self.signoff.header}",
            f".include {self.signoff.netlist}",
            f".include {CELL}",
            f".include {core}",
            "",
            "* supplies, the IP's own and the drivers'",
            "vdd_ip   vdd   0  {vdd}",
            "vdd_drv  vdrv  0  {vdd}",
            "",
            "* S and R through kit buffers",
            stimulus.pwl_source("vs", "s_src", s_rises, self.vdd, high, EDGE),
            stimulus.pwl_source("vr", "r_src", r_rises, self.vdd, high, EDGE),
            "xdrv_s  s  s_src  vdrv 0  sg13g2_buf_1",
            "xdrv_r  r  r_src  vdrv 0  sg13g2_buf_1",
            "",
            "xcore s r " + " ".join(Q1) + " " + " ".join(Q2) + " s_tap r_tap vdd 0 mtb_core",
            "",
            logic,
            "",
        ]

    def start(self, lowest=0):
        """How a run finds its operating point. A single conversion starts
        from the periodic state. The benches that run many cycles with a
        looser tolerance start idle and go straight to gmin stepping: with
        node sets at 3e-4 a sweep search run at ss_hot stopped on a time step
        too small after its first pause."""
        if self.reltol:
            return [".option noopiter", f".option reltol={self.reltol:g}"]
        return [f".include {self.periodic(lowest)}"]

    def nodesets(self, logic, lowest=0):
        """Node sets at the idle operating point. It is solved once by gmin
        stepping, and Newton then starts next to it, which saves a third of
        a short run. The logic in kit cells is a circuit of its own; the
        co-simulated logic and the pin loads do not move the analog one."""
        kind = ("cells" if LOGIC_CELLS.name in logic else "core", lowest)
        with self.lock:
            if kind not in self.idle:
                self.idle[kind] = self.solve_idle(kind, logic if kind[0] == "cells" else "", lowest)
            return self.idle[kind]

    def solve_idle(self, kind, logic, lowest):
        folder = self.folder / f"idle_{kind[0]}_e{lowest}"
        deck = "\n".join([*self.circuit([], [], logic, lowest=lowest),
                          ".option noopiter",
                          ".control", "op", "set width=1000", "print all > idle.txt", ".endc", ".end"]) + "\n"
        spice.run_deck(deck, folder, "deck")
        voltages = spice.operating_point(folder / "idle.txt")
        path = folder / "nodesets.inc"
        path.write_text("".join(f".nodeset v({node})={value:.6g}\n" for node, value in voltages.items()))
        return path

    def periodic(self, lowest=0):
        """.ic lines of the periodic state for the core cut below the lowest
        cell: one 40 MHz cycle at dt = WARM_DT from the idle, run once for
        this bench to the moment at which the next cycle would start, then
        cut to the nodes of that core."""
        with self.lock:
            if self.state is None:
                self.state = self.warm_up()
            if lowest not in self.states:
                if lowest < self.warm_lowest:
                    raise RuntimeError(f"the periodic state covers cells down to E{self.warm_lowest}, "
                                       f"not E{lowest}")
                _, gone = self.cores.get(lowest) or cut_core(lowest, self.folder / "cores")
                path = self.folder / "periodic" / f"state_from_e{lowest}.inc"
                periodic.write_ic(self.state, path, f"periodic state of the core from E{lowest}",
                                  keep=lambda node: in_core(node, lowest, gone))
                self.states[lowest] = path
            return self.states[lowest]

    def warm_up(self, record=False):
        """State at the end of one cycle. With record, the whole cycle is kept
        (binary) for the rail excursion and the first cycle's Tm."""
        lowest = self.warm_lowest
        folder = self.folder / "periodic"
        logic = self.pin_loads(lowest)
        tstart = 0.0 if record else PERIOD - 0.1e-9
        deck = "\n".join([
            *self.circuit([START], [START + WARM_DT], logic, lowest=lowest),
            f".include {self.nodesets(logic, lowest)}",
            f".tran {STEP:.4e} {PERIOD:.6e} {tstart:.6e} {CYCLE_STEP:.4e}",
            ".control",
            "set xtrtol=7",
            "run",
            f"set filetype={'binary' if record else 'ascii'}",
            "write state.raw",
            ".endc",
            ".end"]) + "\n"
        spice.run_deck(deck, folder, "deck")
        names, values = periodic.read_cycle(folder / "state.raw", PERIOD)
        if record:
            self.first_cycle = (names, values)
        return periodic.final_state(names, values)

    def record_cycle(self):
        """The periodic state from a cycle kept whole, returned as (names,
        values). It must come before any run that starts from the state."""
        with self.lock:
            if self.state is not None:
                raise RuntimeError("the periodic state was taken before the cycle was recorded")
            self.state = self.warm_up(record=True)
            (self.folder / "periodic" / "state.raw").unlink()
            return self.first_cycle

    def run(self, deck, columns=()):
        with self.lock:
            self.runs += 1
            folder = self.folder / f"run{self.runs:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        if "logic.vvp" in deck:
            if not VVP.is_file():
                raise RuntimeError(f"{VVP} is missing: run make cosim first")
            link = folder / "logic.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(VVP)
        spice.run_deck(deck, folder, "deck", tolerated=spice.small_reversal(REVERSAL))
        return wave.read_wave(folder / "wave.txt", columns)


def edge(record, node, level, number=0, direction="rise"):
    times = wave.crossings(record, f"v({node})", level, direction)
    if len(times) <= number:
        raise wave.WaveformError(f"{record.path}: {node} has no {direction} edge number {number + 1}")
    return float(times[number])


def code_at(record, time, vdd):
    if wave.value_at(record, "v(valid)", time) < vdd / 2:
        raise RuntimeError(f"{record.path}: valid is low at {time * 1e9:.3f} ns")
    return codes.twos_complement(wave.word_at(record, [f"v({name})" for name in CODE], time, vdd))


# ------------------------------------------------------------------------------
# single conversions
# ------------------------------------------------------------------------------

class Conversion:
    """One conversion of the core from the periodic state. A short run
    (until a cell) takes the core cut below that cell and stops once it has
    decided. A final run goes to completion with the co-simulated logic."""

    SAVES = (["s", "r"] + Q1 + Q2 + list(LINE[:2])
             + [node for cell in CELLS for node in mutex_inputs(cell)]
             + [f"{latch(cell)}.{node}" for cell in CELLS for node in ("n1", "n2")])

    def __init__(self, bench, dt, until=None, extra_saves=(), probe=None, through=None):
        """A probe of a cell is a final run's deck stopped once that cell has
        decided, so that it takes the same steps as the final runs up to
        there. A short run goes on through a further node's rise where one
        is given."""
        self.bench = bench
        self.dt = float(dt)
        self.full = until is None and probe is None
        self.lowest = 0 if until is None else until
        if probe is not None and until is not None:
            raise ValueError("a probe takes the whole core")
        vdd = bench.vdd
        s_rise, r_rise = START + max(0.0, -self.dt), START + max(0.0, self.dt)
        stop = START + abs(self.dt) + RUN_LIMIT
        logic = bench.pin_loads(self.lowest)
        _, gone = bench.core(self.lowest)
        saves = [node for node in list(self.SAVES) + list(extra_saves) if in_core(node, self.lowest, gone)]
        level = f"{vdd / 2:.4g}"
        if probe is not None:
            logic += "\n" + bench.cosim_logic()
            stages, settle = [[f"v(q1_{probe}) > {level}", f"v(q2_{probe}) > {level}"]], 0.0
        elif self.full:
            logic += "\n" + bench.cosim_logic()
            saves = saves + ["valid"] + CODE
            stages, settle = [[f"v(valid) > {level}"]], SETTLE
        else:
            # both inputs of the cell, then its grant
            stages = [[f"v({node}) > {level}"] for node in mutex_inputs(until)]
            stages.append([f"v(q1_{until}) > {level}", f"v(q2_{until}) > {level}"])
            if through is not None:
                stages.append([f"v({through}) > {level}"])
            settle = 0.0
        self.record = bench.run(bench.deck([s_rise], [r_rise], stop, saves, logic=logic, stages=stages,
                                           settle=settle, lowest=self.lowest))

    def rise(self, node):
        return edge(self.record, node, self.bench.vdd / 2)

    def reached(self, node):
        return f"v({node})" in self.record and len(wave.crossings(self.record, f"v({node})",
                                                                  self.bench.vdd / 2, "rise")) > 0

    def first_edge(self):
        return min(self.rise("s"), self.rise("r"))

    def side(self, cell):
        """+1 when the cell granted trace a (q1), -1 for trace b."""
        if f"v(q1_{cell})" not in self.record:
            raise wave.WaveformError(f"{self.record.path}: cell {cell} is not in this run's core")
        times = [wave.crossings(self.record, f"v(q{grant}_{cell})", self.bench.vdd / 2, "rise")
                 for grant in (1, 2)]
        if not len(times[0]) and not len(times[1]):
            raise wave.WaveformError(f"{self.record.path}: cell {cell} has not decided")
        if not len(times[1]) or (len(times[0]) and times[0][0] < times[1][0]):
            return 1
        return -1

    def grants_above(self, cell):
        return tuple(1 if self.side(above) > 0 else 0 for above in range(5, cell, -1))

    def residue(self, cell):
        a, b = mutex_inputs(cell)
        return self.rise(b) - self.rise(a)

    def spread(self, cell, slope):
        """Latch difference v(n2) - v(n1) after the later input, signed so
        that it is positive towards the higher code."""
        later = max(self.rise(node) for node in mutex_inputs(cell))
        kept = self.record.time >= later
        difference = self.record[f"v({latch(cell)}.n2)"] - self.record[f"v({latch(cell)}.n1)"]
        return self.record.time[kept] - later, slope * difference[kept]

    def resolution(self, cell):
        """Time from the cell's later input to its grant."""
        later = max(self.rise(node) for node in mutex_inputs(cell))
        grant = "q1" if self.side(cell) > 0 else "q2"
        return self.rise(f"{grant}_{cell}") - later

    def code(self):
        if not self.full:
            raise RuntimeError(f"{self.record.path}: a run stopped at a decision has no code")
        return code_at(self.record, self.record.time[-1], self.bench.vdd)

    def completion(self):
        rises = [self.rise(grant) for grant in ("q1_0", "q2_0") if self.reached(grant)]
        if not rises:
            raise wave.WaveformError(f"{self.record.path}: no completion")
        return min(rises) - self.first_edge()

    def line_lsb(self):
        start, end, lsb = LINE
        return (self.rise(end) - self.rise(start)) / lsb

    def estimates(self):
        """Transition estimate of every cell that decided in this run."""
        found = {}
        for cell in CELLS:
            try:
                above = self.grants_above(cell)
                self.side(cell)
                residue = self.residue(cell)
            except wave.WaveformError:
                break
            k = transitions.decided_transition(cell, above)
            found[k] = transitions.estimate_from_residue(self.dt, residue, transitions.residue_slope(above))
        return found


# ------------------------------------------------------------------------------
# searches
# ------------------------------------------------------------------------------

class Searches:
    """Transition estimates from the residues of a few conversions, then
    each transition located between two final conversions either side."""

    def __init__(self, bench):
        self.bench = bench
        self.estimate = {}
        self.lsb = None
        self.completions = []
        self.conversions = []
        self.lock = threading.Lock()

    def take(self, conversion):
        with self.lock:
            for k, value in conversion.estimates().items():
                self.estimate.setdefault(k, value)
            if self.lsb is None and conversion.reached(LINE[1]):
                self.lsb = conversion.line_lsb()
            if conversion.full:
                self.completions.append(conversion.completion())
            self.conversions.append(conversion)

    def estimate_all(self, wanted, max_runs=4):
        """Runs until every wanted transition has an estimate. Later runs sit
        half an LSB inside the code below the missing transition nearest to
        zero, so that the cells above take its path, and each stops once the
        deepest cell that a missing transition of that sign needs has
        decided. Cell 4 decides after the 16 LSB line, which gives the LSB."""
        def depth(transitions_left):
            return min([4] + [transitions.deciding_cell(k)[0] for k in transitions_left])

        dt, missing = FIRST_PROBE, list(wanted)
        until = depth(missing)
        for _ in range(max_runs):
            self.take(Conversion(self.bench, dt, until=until))
            missing = [k for k in wanted if k not in self.estimate]
            if not missing:
                return self.estimate
            zero = self.estimate.get(0)
            if zero is None:
                raise transitions.SearchError("cell 5 gave no estimate of the zero")
            k = min(missing, key=abs)
            dt = zero + (k - 0.5) * self.lsb
            until = depth([other for other in missing if (other > 0) == (k > 0)])
        raise transitions.SearchError(f"no estimate of transitions {missing} within {max_runs} runs")

    def outcome(self, conversion, k):
        """A conversion as a trial of transition k's search."""
        cell, above = transitions.deciding_cell(k)
        slope = transitions.residue_slope(above)
        if conversion.grants_above(cell) != above:
            raise transitions.SearchError(f"dt {conversion.dt:.6g}: the cells above cell {cell} left the "
                                          f"path of transition {k}")
        return transitions.Trial(conversion.dt, conversion.side(cell) == slope, conversion.full,
                                 conversion.code() if conversion.full else None, conversion.spread(cell, slope))

    def seeds(self, k):
        """Runs made so far that followed transition k's path."""
        cell, above = transitions.deciding_cell(k)
        found = []
        for conversion in self.conversions:
            try:
                if conversion.grants_above(cell) == above:
                    found.append(self.outcome(conversion, k))
            except wave.WaveformError:
                continue
        return found

    def trial(self, k, logic=True, all_final=False):
        """Runs of one transition's search. Final runs carry the logic and go
        to completion unless logic is off, when every run stops at the
        deciding cell. With all_final, every run is a final one."""
        cell = transitions.deciding_cell(k)[0]
        done = {}

        def run(dt, final):
            full = (final or all_final) and logic
            key = (round(dt, 19), full)
            if key not in done:
                conversion = Conversion(self.bench, dt, until=None if full else cell)
                self.take(conversion)
                done[key] = self.outcome(conversion, k)
            return done[key]
        return run

    def locate(self, k, half_lsb=0.025, probe_lsb=0.05, max_runs=10, logic=True, confirm=True, seeds=(),
               trust=6, all_final=False):
        """Transition to 2 half_lsb. The final pair carries the logic unless
        logic is off, and its codes confirm the transition unless confirm is
        off."""
        limit = LIMIT * self.bench.vdd
        located = transitions.locate(self.trial(k, logic=logic, all_final=all_final), self.estimate[k],
                                     half_lsb * self.lsb, max_runs, first_step=probe_lsb * self.lsb,
                                     limit=limit, seeds=seeds, trust=trust)
        if logic and confirm:
            transitions.confirm(located, k)

        # within the final pair, the secant of its latch differences
        inside = transitions.secant(located.below, located.above, limit)
        if inside is not None and located.below.dt <= inside <= located.above.dt:
            located.point = inside
        return located
