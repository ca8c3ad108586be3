# ------------------------------------------------------------------------------
# blocks.py    block runs that give the model its parameters
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mtb import balance, model, periodic, spice, wave


ROOT = Path.cwd()
CELL = ROOT / "circuits" / "mtb_cell.spice"

EDGE       = 40e-12     # ramp of the PWL sources ahead of the kit drivers
STEP       = 5e-12      # half the converter bench's, whose 10 ps moves a line by up to 1%
INPUTS     = 0.2e-9     # S and R at once
SEPARATION = 20e-12     # earlier input of a cell ahead of the later, about one LSB
RUN_LIMIT  = 3e-9       # a run stopped at its last edge has reached it well before this

# Periodic start. The cycle that gives the state is run coarse, which halves
# its cost: at tt a step of 200 ps and reltol 1e-3, against 50 ps and 1e-4,
# moved no node of the array run by more than 4 mV and no line by more than
# 0.004 ps.
PERIOD       = 25e-9
HIGH         = 12.5e-9
WARM_STEP    = 200e-12
WARM_RELTOL  = 1e-3

# Array run. The drivers of each line start once the previous line's edges
# have reached the next cell, with QUIET to spare. Lines that overlap even
# with the drivers' Tm chains read up to 0.56 ps apart at tt, because other
# edges change the time steps.
QUIET      = 0.2e-9
OVERHEAD   = 3          # kit driver, multiplexer and cell-input pair, in pair delays

# Offset search: secant on the latch difference, bracket of two grants.
OFFSET_STEP  = 1e-12
OFFSET_WIDTH = 0.05e-12
OFFSET_RUNS  = 14
LIMIT        = 0.25     # share of vdd under which the latch still amplifies linearly

# Noise from below the reference rate, where flicker noise is common to a
# conversion, to well past every block's bandwidth.
NOISE_START = 1e6
NOISE_STOP  = 1e12
TRIP_ERROR  = 0.1       # largest distance of a block's output from vdd/2 at its trip, share of vdd

# bypass input of each cell's pass output in the array
PASS_PORT = {5: "a4", 4: "a3", 3: "a2", 2: "a1", 1: "pass1"}


class BlockError(RuntimeError):
    pass


def rise(record, node, vdd):
    times = wave.crossings(record, f"v({node})", vdd / 2, "rise")
    if not len(times):
        raise BlockError(f"{record.path}: {node} does not rise")
    return float(times[0])


def source(name, node, rise_time, vdd, pulse=False):
    """A PWL edge. With pulse it falls again HIGH later, as the 40 MHz
    inputs do."""
    points = [(0.0, 0.0), (rise_time, 0.0), (rise_time + EDGE, vdd)]
    if pulse:
        points += [(rise_time + HIGH, vdd), (rise_time + HIGH + EDGE, 0.0)]
    return f"{name}  {node}  0  pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


# ------------------------------------------------------------------------------
# runs from the periodic state
# ------------------------------------------------------------------------------

def rises(node, vdd, share=0.5):
    return f"v({node}) > {share * vdd:.6g}"


def transient(saves, until, state, stop):
    """A run from the state's .ic lines that ends once each stage of until
    has seen one of its conditions hold, or at stop."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for number, stage in enumerate(until):
        if number:
            control.append("delete all")
        control += [f"stop when {condition}" for condition in stage]
        control.append("run" if number == 0 else "resume")
    if not until:
        control.append("run")
    control.append("wrdata wave.txt " + " ".join(f"v({node})" for node in saves))
    return [f".include {state}",
            ".option noopiter",
            f".tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
            ".control", *control, ".endc"]


def warm_up():
    """One 40 MHz cycle, of which only the end is kept."""
    return [f".option noopiter reltol={WARM_RELTOL:g}",
            f".tran {STEP:.4e} {PERIOD:.4e} {PERIOD - 0.1e-9:.4e} {WARM_STEP:.4e}",
            ".control",
            "set filetype=binary",
            "run",
            "write state.raw",
            ".endc"]


@dataclass
class State:
    path: Path          # .ic lines
    node: str           # node farthest beyond the rails at the end of the cycle
    beyond: float       # volts past the nearer rail


def periodic_state(signoff, folder, title, circuit, includes=()):
    """The circuit with its sources pulsing once, run through one cycle;
    its end, as .ic lines, starts every real run of the same circuit. In
    operation each falling edge pushes the Tm stack nodes past the rails and
    they hold to the next rising edge, so the DC idle is no state of the IP."""
    folder = Path(folder)
    deck = spice.signoff_deck(f"{title}, one cycle", signoff, "\n".join(circuit + warm_up()), includes)
    spice.run_deck(deck, folder, "deck")
    try:
        names, values = periodic.read_cycle(folder / "state.raw", PERIOD)
        state = periodic.final_state(names, values)
        node, beyond, _ = periodic.excursion(names, values, signoff.vdd)
    except periodic.StateError as error:
        raise BlockError(str(error)) from None
    path = periodic.write_ic(state, folder / "state.inc", f"{title}, end of one cycle")
    return State(path, node, beyond)


def run(signoff, folder, title, circuit, saves, until, state, includes=(), stop=INPUTS + RUN_LIMIT):
    deck = spice.signoff_deck(title, signoff, "\n".join(circuit + transient(saves, until, state.path, stop)),
                              includes)
    spice.run_deck(deck, folder, "deck")
    return wave.read_wave(Path(folder) / "wave.txt")


def supplies():
    return ["vdd_ip   vdd   0  {vdd}",
            "vdd_drv  vdrv  0  {vdd}",
            ""]


# ------------------------------------------------------------------------------
# array run: each line over its bypass, and the input paths
# ------------------------------------------------------------------------------

def latch_load(cell, name=None):
    """A cell's inputs: its MUTEX, both Tm chains and their wires. Cell 0
    has the MUTEX alone. The nodes take the name, the cell's number unless
    given."""
    name = str(cell) if name is None else name
    lines = [f"xm{name}  ca{name} cb{name} g1_{name} g2_{name}  vdd 0  mtb_mutex",
             f"xbq1_{name}  q1_{name}  g1_{name}  vdd 0  sg13g2_buf_1",
             f"xbq2_{name}  q2_{name}  g2_{name}  vdd 0  sg13g2_buf_1",
             f"cw_g1_{name}  g1_{name}  0  4f",
             f"cw_g2_{name}  g2_{name}  0  4f",
             f"cw_ca{name}  ca{name}  0  4f",
             f"cw_cb{name}  cb{name}  0  4f"]
    if cell:
        lines += [f"xtm_a{name}  ca{name}  ta{name}  vdd 0  mtb_tm",
                  f"xtm_b{name}  cb{name}  tb{name}  vdd 0  mtb_tm"]
    return lines


def schedule(tm_delay, pair_delay):
    """Start of each line's drivers and the end of the run. A line's edges
    reach the next cell within a Tm and its weight plus OVERHEAD in pair
    delays of its drivers, and the next drivers start QUIET after that. Its
    Tm chains then run beside those that the arrival starts at the next
    cell, as in the converter, and its multiplexer fires once both are
    done, so no two lines switch at once. Cell 5's inputs take two pair
    delays."""
    starts = {}
    start = INPUTS + 2 * pair_delay + QUIET
    for cell in model.LINE_CELLS:
        starts[cell] = start
        start += tm_delay + (model.WEIGHT[cell] / 2 + OVERHEAD) * pair_delay + QUIET
    return starts, start


def array_circuit(vdd, tm_delay, pair_delay, pulse=False):
    """The drawn array between a Tm pair and multiplexer for each line, the
    select held so that line = a, and the latches and Tm chains that its
    outputs feed. The Tm chains give the multiplexer its edges, which set
    the first pairs' delays. Each bypass starts later than its line by the
    line's weight in half pair delays, so that both events reach the next
    latch together, as at the transitions that it decides. S and R reach
    cell 5's inputs together."""
    starts, _ = schedule(tm_delay, pair_delay)
    body = ["* supplies, the IP's own and the drivers'",
            *supplies(),
            "* S and R at once, through the input buffers",
            source("vs", "s_src", INPUTS, vdd, pulse),
            source("vr", "r_src", INPUTS, vdd, pulse),
            "xdrv_s  s  s_src  vdrv 0  sg13g2_buf_1",
            "xdrv_r  r  r_src  vdrv 0  sg13g2_buf_1",
            "xin_s   s  a5  vdd 0  mtb_inbuf",
            "xin_r   r  b5  vdd 0  mtb_inbuf",
            "xtap_s  s_tap  s  vdd 0  sg13g2_buf_1",
            "xtap_r  r_tap  r  vdd 0  sg13g2_buf_1",
            "cw_a5   a5  0  4f",
            "cw_b5   b5  0  4f",
            ""]
    for cell in model.LINE_CELLS:
        body += [f"* multiplexer of line {cell}",
                 source(f"va{cell}", f"sa{cell}", starts[cell], vdd, pulse),
                 source(f"vb{cell}", f"sb{cell}", starts[cell] + model.WEIGHT[cell] * pair_delay / 2, vdd, pulse),
                 f"xdrv_a{cell}  ia{cell}  sa{cell}  vdrv 0  sg13g2_buf_1",
                 f"xdrv_b{cell}  ib{cell}  sb{cell}  vdrv 0  sg13g2_buf_1",
                 f"xtm_a{cell}d  ia{cell}  ta{cell}d  vdd 0  mtb_tm",
                 f"xtm_b{cell}d  ib{cell}  tb{cell}d  vdd 0  mtb_tm",
                 f"cw_ta{cell}d  ta{cell}d  0  4f",
                 f"cw_tb{cell}d  tb{cell}d  0  4f",
                 f"xmux{cell}  ta{cell}d tb{cell}d vdd line{cell} {PASS_PORT[cell]}  vdd 0  mtb_mux",
                 f"cw_line{cell}  line{cell}  0  4f",
                 f"cw_pass{cell}  {PASS_PORT[cell]}  0  4f",
                 ""]
    body += ["* the array",
             "xarray",
             "+ a5 b5 ca5 cb5",
             "+ line5 a4 ca4 cb4",
             "+ line4 a3 ca3 cb3",
             "+ line3 a2 ca2 cb2",
             "+ line2 a1 ca1 cb1",
             "+ line1 pass1 ca0 cb0",
             "+ vdd 0  mtb_dline",
             "",
             "* latches and Tm chains at its outputs"]
    for cell in model.LATCHES:
        body += latch_load(cell)
    return body + [""]


def array_saves():
    saves = ["s", "r"]
    for cell in model.LATCHES:
        saves += [f"ca{cell}", f"cb{cell}"]
    for cell in model.LINE_CELLS:
        saves += [f"line{cell}", PASS_PORT[cell]]
    return saves


def run_array(signoff, folder, tm_delay, pair_delay):
    title = f"* model block run, array, {signoff.corner}"
    state = periodic_state(signoff, Path(folder) / "cycle", title,
                           array_circuit(signoff.vdd, tm_delay, pair_delay, pulse=True))
    _, end = schedule(tm_delay, pair_delay)
    record = run(signoff, folder, title, array_circuit(signoff.vdd, tm_delay, pair_delay), array_saves(),
                 [[rises("ca0", signoff.vdd)], [rises("cb0", signoff.vdd)]], state, stop=end + QUIET)
    return record, state


def measure_array(record, vdd):
    """Each line's delay over its bypass, and the input path difference."""
    t = {node: rise(record, node, vdd) for node in array_saves()}
    lines = {}
    for cell in model.LINE_CELLS:
        line, passed = f"line{cell}", PASS_PORT[cell]
        lines[cell] = (t[f"cb{cell - 1}"] - t[line]) - (t[f"ca{cell - 1}"] - t[passed])
    inputs = (t["cb5"] - t["r"]) - (t["ca5"] - t["s"])
    return lines, inputs


# ------------------------------------------------------------------------------
# cell run: multiplexer path differences
# ------------------------------------------------------------------------------

# Loads of each cell kind: the line's first pair and the bypass's.
CELL_KINDS = {"unit": ("mtb_pair", "mtb_pair_in"), "last": ("mtb_pair_slow", "mtb_pair")}


def cell_circuit(vdd, centre=0.0, pulse=False):
    """A cell of each kind with trace a granted and another with trace b,
    between cell-input pairs and the first pairs of its line and bypass. The
    earlier input leads by SEPARATION past the latch's balance (centre), the
    input separation t(b) - t(a) at which it is as likely to grant either
    trace."""

    def times(separation):
        return INPUTS + max(0.0, -separation), INPUTS + max(0.0, separation)

    a_first, b_first = times(centre + SEPARATION), times(centre - SEPARATION)
    body = [*supplies(),
            source("va_a", "ta_a", a_first[0], vdd, pulse),
            source("vb_a", "tb_a", a_first[1], vdd, pulse),
            source("va_b", "ta_b", b_first[0], vdd, pulse),
            source("vb_b", "tb_b", b_first[1], vdd, pulse)]
    for kind, (line_pair, pass_pair) in CELL_KINDS.items():
        for granted in ("a", "b"):
            name = f"{kind}_{granted}"
            a_source, b_source = f"ta_{granted}", f"tb_{granted}"
            body += ["",
                     f"* {kind} cell, trace {granted} first",
                     f"xdrv_a_{name}  ia_{name}  {a_source}  vdrv 0  sg13g2_buf_1",
                     f"xdrv_b_{name}  ib_{name}  {b_source}  vdrv 0  sg13g2_buf_1",
                     f"xpin_a_{name}  ia_{name}  ca_{name}  vdd 0  mtb_pair_in",
                     f"xpin_b_{name}  ib_{name}  cb_{name}  vdd 0  mtb_pair_in",
                     f"xcell_{name}  ca_{name} cb_{name} line_{name} pass_{name} q1_{name} q2_{name}  vdd 0  mtb_cell",
                     f"xline_{name}  line_{name}  l_{name}  vdd 0  {line_pair}",
                     f"xpass_{name}  pass_{name}  p_{name}  vdd 0  {pass_pair}",
                     f"cw_l_{name}  l_{name}  0  0.4f",
                     f"cw_p_{name}  p_{name}  0  0.4f"]
    return body + [""]


def cell_names():
    return [f"{kind}_{granted}" for kind in CELL_KINDS for granted in ("a", "b")]


def cell_saves():
    return [f"{node}_{name}" for name in cell_names() for node in ("ca", "cb", "line", "pass", "q1", "q2")]


def run_cells(signoff, folder, centre):
    title = f"* model block run, cells, {signoff.corner}"
    state = periodic_state(signoff, Path(folder) / "cycle", title,
                           cell_circuit(signoff.vdd, centre, pulse=True), [CELL])
    until = [[rises(f"{node}_{name}", signoff.vdd)] for name in cell_names() for node in ("line", "pass")]
    record = run(signoff, folder, title, cell_circuit(signoff.vdd, centre), cell_saves(), until, state, [CELL])
    return record, state


def measure_cells(record, vdd):
    """m(a) = ca to line less cb to pass, m(b) = cb to line less ca to pass,
    for each kind of cell."""
    found = {}
    for kind in CELL_KINDS:
        for granted in ("a", "b"):
            name = f"{kind}_{granted}"
            if granted_a(record, name, vdd) != (granted == "a"):
                raise BlockError(f"{record.path}: the {kind} cell did not grant trace {granted}")
            t = {node: rise(record, f"{node}_{name}", vdd) for node in ("ca", "cb", "line", "pass")}
            earlier, later = ("ca", "cb") if granted == "a" else ("cb", "ca")
            found[name] = (t["line"] - t[earlier]) - (t["pass"] - t[later])
    return found


# ------------------------------------------------------------------------------
# latch offsets
# ------------------------------------------------------------------------------

# Each latch between two cell-input pairs: cell 5's inside its whole cell,
# with its line and bypass pairs, which cells 4 to 1 repeat, and cell 0's
# with its own loads. A latch keeps a little of its last decision in its
# inner nodes, so each is searched after a cycle that granted a and after
# one that granted b, both latches in one deck for each.
LATCHES = {"5a": (5, "a"), "0a": (0, "a"), "5b": (5, "b"), "0b": (0, "b")}


def latch_nodes(key):
    """Inputs, grants and latch nodes of one latch circuit."""
    inner = f"xcell{key}.xm" if LATCHES[key][0] else f"xm{key}"
    return (f"ca{key}", f"cb{key}", f"q1_{key}", f"q2_{key}", f"{inner}.n1", f"{inner}.n2")


def latch_circuit(vdd, separations, pulse=False):
    """The latches named in separations, each with its trace b late by its
    own separation (early where negative)."""
    body = supplies()
    for key in separations:
        cell, history = LATCHES[key]
        ca, cb, q1, q2 = latch_nodes(key)[:4]
        body += [f"* latch {cell}, searched after a grant of {history}",
                 source(f"va_{key}", f"sa_{key}", INPUTS, vdd, pulse),
                 source(f"vb_{key}", f"sb_{key}", INPUTS + separations[key], vdd, pulse),
                 f"xdrv_a_{key}  ia_{key}  sa_{key}  vdrv 0  sg13g2_buf_1",
                 f"xdrv_b_{key}  ib_{key}  sb_{key}  vdrv 0  sg13g2_buf_1",
                 f"xpin_a_{key}  ia_{key}  {ca}  vdd 0  mtb_pair_in",
                 f"xpin_b_{key}  ib_{key}  {cb}  vdd 0  mtb_pair_in"]
        if cell:
            body += [f"xcell{key}  {ca} {cb} line_{key} pass_{key} {q1} {q2}  vdd 0  mtb_cell",
                     f"xline_{key}  line_{key}  l_{key}  vdd 0  mtb_pair",
                     f"xpass_{key}  pass_{key}  p_{key}  vdd 0  mtb_pair_in"]
        else:
            body += latch_load(0, key)
        body.append("")
    return body


def granted_a(record, key, vdd):
    """True when the latch granted trace a, False for b."""
    times = [wave.crossings(record, f"v(q{grant}_{key})", vdd / 2, "rise") for grant in (1, 2)]
    if len(times[0]) and not len(times[1]):
        return True
    if len(times[1]) and not len(times[0]):
        return False
    raise BlockError(f"{record.path}: latch {key} granted {'both' if len(times[0]) else 'neither'}")


def latch_trial(record, key, separation, vdd):
    """A run as a trial of one latch's search, with the residue
    t(cb) - t(ca) at its inputs. The latch difference v(n2) - v(n1) after
    the later input grows towards a grant of trace a."""
    ca, cb, _, _, n1, n2 = latch_nodes(key)
    t_a, t_b = rise(record, ca, vdd), rise(record, cb, vdd)
    later = max(t_a, t_b)
    kept = record.time >= later
    difference = record[f"v({n2})"] - record[f"v({n1})"]
    trial = balance.Trial(separation, granted_a(record, key, vdd), record.time[kept] - later, difference[kept])
    return trial, t_b - t_a


@dataclass
class Side:
    balance: float      # separation of the sources at the balance
    width: float        # bracket of the separations, a grant of b to one of a
    residues: tuple     # residues t(cb) - t(ca) of the bracket's two runs

    @property
    def offset(self):
        return 0.5 * sum(self.residues)


@dataclass
class Offset:
    sides: dict         # history -> Side

    @property
    def offset(self):
        """Mean over both histories: next to its own transition a latch has
        granted either trace in the cycle before."""
        return 0.5 * (self.sides["a"].offset + self.sides["b"].offset)

    @property
    def memory(self):
        """Half the move of the offset between the two histories."""
        return 0.5 * (self.sides["a"].offset - self.sides["b"].offset)

    @property
    def balance(self):
        return 0.5 * (self.sides["a"].balance + self.sides["b"].balance)


def search_latches(signoff, folder, estimates, step, fallbacks=None, max_runs=OFFSET_RUNS):
    """Balances of the latches named in estimates, each bracketed to
    OFFSET_WIDTH between two runs that grant b and a, from the periodic
    state of their history. The searches share their runs, each of which
    stops once every latch has granted, and a secant on the latch
    difference places the next, since the residue at a latch is smooth and
    linear in the separation at the 5 ps step."""
    vdd = signoff.vdd
    folder = Path(folder)
    keys = list(estimates)
    title = f"* model block run, latches {' '.join(keys)}, {signoff.corner}"
    leads = {key: SEPARATION if LATCHES[key][1] == "a" else -SEPARATION for key in keys}
    state = periodic_state(signoff, folder / "cycle", title, latch_circuit(vdd, leads, pulse=True), [CELL])
    until = [[rises(latch_nodes(key)[2], vdd), rises(latch_nodes(key)[3], vdd)] for key in keys]
    saves = [node for key in keys for node in latch_nodes(key)]

    fallbacks = fallbacks or {}
    searches = {key: balance.Search(estimates[key], step, OFFSET_WIDTH, max_runs, LIMIT * vdd, fallbacks.get(key))
                for key in keys}
    residues = {key: {} for key in keys}
    runs = 0
    try:
        while True:
            wanted = {key: search.proposal() for key, search in searches.items()}
            if all(value is None for value in wanted.values()):
                break
            separations = {key: value if value is not None else searches[key].found().point
                           for key, value in wanted.items()}
            runs += 1
            record = run(signoff, folder / f"run{runs:02d}", title, latch_circuit(vdd, separations), saves,
                         until, state, [CELL])
            for key, separation in wanted.items():
                if separation is not None:
                    found, residues[key][separation] = latch_trial(record, key, separation, vdd)
                    searches[key].add(found)
    except balance.BalanceError as error:
        raise BlockError(f"latches {' '.join(keys)}: {error}") from None

    sides = {}
    for key in keys:
        found = searches[key].found()
        sides[key] = Side(found.point, found.width, (residues[key][found.below.separation],
                                                     residues[key][found.above.separation]))
    return sides, runs, state


def latch_offsets(signoff, folder):
    """Offsets of cell 5's latch and cell 0's after a grant of either
    trace. A latch that granted b last mirrors one that granted a where its
    offset is small, so the second pair of searches starts from the first
    balances mirrored, half a bracket either side. Where the mirror misses,
    as with a large offset, each tries the first balance itself next.
    Returns the offsets by cell, the runs and the periodic state."""
    folder = Path(folder)
    after_a, runs_a, state = search_latches(signoff, folder / "after_a", {"5a": 0.0, "0a": 0.0}, OFFSET_STEP)
    first = {f"{cell}b": after_a[f"{cell}a"].balance for cell in (5, 0)}
    after_b, runs_b, _ = search_latches(signoff, folder / "after_b", {key: -value for key, value in first.items()},
                                        OFFSET_WIDTH / 2, first)
    sides = {**after_a, **after_b}
    offsets = {cell: Offset({history: sides[f"{cell}{history}"] for history in ("a", "b")}) for cell in (5, 0)}
    return offsets, (runs_a, runs_b), state


# ------------------------------------------------------------------------------
# block noise
# ------------------------------------------------------------------------------

@dataclass
class Block:
    subckt: str
    ports: str          # instance nodes, the input first
    nodes: tuple        # timed nodes of the subcircuit, the output last
    load: tuple         # the next stage
    driver: tuple = ()  # the stage ahead, from drv to in; the kit driver itself where empty
    falling: bool = False   # the output's timed edge


# Each block between the stage that drives it and the one that it drives,
# as it sits on the path. The latch's half is its NAND node n1 with input b
# low, which holds n2 high.
BLOCKS = {
    "inbuf": Block("mtb_inbuf", "in out vdd 0", ("mid", "out"),
                   ("cw_out  out  0  4f", "xnext  out  next  vdd 0  mtb_pair_in", "cw_next  next  0  4f")),
    "pair_in": Block("mtb_pair_in", "in out vdd 0", ("mid", "out"),
                     ("cw_out  out  0  4f", "xm  out 0 g1 g2  vdd 0  mtb_mutex", "xtm  out  tm  vdd 0  mtb_tm",
                      "cw_tm  tm  0  4f", "cw_g1  g1  0  4f", "cw_g2  g2  0  4f"),
                     ("xpre  drv  in  vdd 0  mtb_inbuf", "cw_in  in  0  4f")),
    "tm": Block("mtb_tm", "in out vdd 0", ("m1", "m2", "m3", "out"),
                ("cw_out  out  0  4f", "xmux  out 0 vdd line pass  vdd 0  mtb_mux", "cw_line  line  0  4f",
                 "cw_pass  pass  0  4f", "xline  line  next  vdd 0  mtb_pair", "cw_next  next  0  0.4f",
                 "xpass  pass  bypass  vdd 0  mtb_pair_in"),
                ("xpre  drv  in  vdd 0  mtb_pair_in", "cw_in  in  0  4f", "xm  in 0 g1 g2  vdd 0  mtb_mutex",
                 "cw_g1  g1  0  4f", "cw_g2  g2  0  4f")),
    "mux": Block("mtb_mux", "in 0 vdd out pass vdd 0", ("line",),
                 ("cw_out  out  0  4f", "cw_pass  pass  0  4f", "xline  out  next  vdd 0  mtb_pair",
                  "cw_next  next  0  0.4f", "xpass  pass  bypass  vdd 0  mtb_pair_in"),
                 ("xpin  drv  pin  vdd 0  mtb_pair_in", "cw_pin  pin  0  4f", "xpre  pin  in  vdd 0  mtb_tm",
                  "cw_in  in  0  4f")),
    "pair": Block("mtb_pair", "in out vdd 0", ("mid", "out"),
                  ("cw_out  out  0  0.4f", "xnext  out  next  vdd 0  mtb_pair", "cw_next  next  0  0.4f"),
                  ("xpre  drv  in  vdd 0  mtb_pair", "cw_in  in  0  0.4f")),
    "pair_slow": Block("mtb_pair_slow", "in out vdd 0", ("mid", "out"),
                       ("cw_out  out  0  0.4f", "xnext  out  next  vdd 0  mtb_pair_in", "cw_next  next  0  4f"),
                       ("xpre  drv  in  vdd 0  mtb_pair", "cw_in  in  0  0.4f")),
    "mutex": Block("mtb_mutex", "in 0 g1 g2 vdd 0", ("n1",),
                   ("cw_g1  g1  0  4f", "cw_g2  g2  0  4f", "xbq1  q1  g1  vdd 0  sg13g2_buf_1",
                    "xbq2  q2  g2  vdd 0  sg13g2_buf_1"),
                   ("xpre  drv  in  vdd 0  mtb_pair_in", "cw_in  in  0  4f"), falling=True),
}

PERIODIC = ("mtb_tm", "mtb_mutex")


def subcircuits(text):
    """Ports and device lines of every subcircuit in a netlist, continuation
    lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip() if not line.lstrip().startswith("*") else ""
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    found, current = {}, None
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def channels(device):
    """Name and channel nodes of a kit device line: drain and source of a
    MOS, both ends of a resistor."""
    words = [word.lower() for word in device if "=" not in word]
    name, model_name = words[0], words[-1]
    if model_name in ("sg13_lv_nmos", "sg13_lv_pmos") and len(words) == 6:
        return name, (words[1], words[3])
    if model_name == "rppd" and len(words) == 5:
        return name, (words[1], words[2])
    raise BlockError(f"device line {' '.join(device)!r} is no kit MOS or rppd")


def stage(netlist_text, subckt, node):
    """Devices of a subcircuit whose channels join the node, directly or
    through inner nodes such as those of a stack: the stage that drives it.
    The search stops at the ports."""
    found = subcircuits(netlist_text)
    if subckt not in found:
        raise BlockError(f"no subcircuit {subckt} in the netlist")
    ports, devices = found[subckt]
    joins = [channels(device) for device in devices]
    if not any(node in ends for _, ends in joins):
        raise BlockError(f"{subckt} has no device on node {node}")
    reached, frontier, members = {node}, [node], set()
    while frontier:
        current = frontier.pop()
        for name, ends in joins:
            if current in ends:
                members.add(name)
                for other in ends:
                    if other not in reached and other not in ports:
                        reached.add(other)
                        frontier.append(other)
    return members


def top_node(block, ports, node):
    """The deck's name for a node of the block's subcircuit."""
    if node in ports:
        return block.ports.split()[ports.index(node)]
    return f"xdut.{node}"


def noise_circuit(block):
    return [*supplies(),
            "vbase  base  0  dc 0",
            "vin    in    base  dc 0  ac 1",
            f"xdut  {block.ports}  {block.subckt}",
            *block.load,
            ""]


def noise_deck(signoff, block, nodes):
    """The block's input held by an ideal source at its trip point, where
    its output sits at vdd/2 and every stage inside it at its own switching
    threshold. Each timed node's noise comes from one analysis that gives
    every device's share. KLU breaks .noise, so the sparse solver is set.
    A chain of slow stages has a DC gain near 10^6 at ss_cold, while a
    value passed on in the control language keeps six digits, so the
    base source is swept to about 1 uV and a second source in series
    finds the rest."""
    vdd = signoff.vdd
    output = nodes[-1]
    level = f"{vdd / 2:.6g}"
    control = [".option sparse",
               ".control",
               "set width=2000",
               f"dc vbase 0 {vdd:.4g} 20m",
               f"meas dc coarse when v({output})={level} cross=1"]
    for found, before, half, step in [("middle", "coarse", "20m", "400u"), ("near", "middle", "800u", "8u")]:
        control += [f"let low = {before} - {half}",
                    f"let high = {before} + {half}",
                    f"dc vbase $&low $&high {step}",
                    f"meas dc {found} when v({output})={level} cross=1"]
    control += ["alter vbase dc = $&near",
                "dc vin -20u 20u 0.2u",
                f"meas dc trip when v({output})={level} cross=1",
                "alter vin dc = $&trip",
                "op",
                "print " + " ".join(f"v({node})" for node in nodes)]
    for node in nodes:
        control += [f"echo noise at {node}",
                    f"noise v({node}) vin dec 20 {NOISE_START:.3e} {NOISE_STOP:.3e} 1",
                    "print all"]
    control.append(".endc")
    return spice.signoff_deck(f"* model block run, {block.subckt} noise, {signoff.corner}", signoff,
                              "\n".join(noise_circuit(block) + control))


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^noise at (\S+)\s*$", re.M)
VALUE = re.compile(rf"^(\S.*?)\s*=\s*({NUMBER})\s*$")


def dc_levels(log, nodes):
    """Node voltages printed at the trip point."""
    levels = {}
    for node in nodes:
        found = re.findall(rf"^v\({re.escape(node)}\)\s*=\s*({NUMBER})\s*$", log, re.M)
        if len(found) != 1:
            raise BlockError(f"{len(found)} values of v({node}) at the trip point, not one")
        levels[node] = float(found[0])
    return levels


def device_noise(section):
    """Output noise of one analysis, in V rms, and each device's share in
    V^2, from the sources that ngspice lists under every device. A device's
    own total double-counts for the kit's models, so the sources are summed,
    and they must add up to the total."""
    values = []
    for line in section.splitlines():
        match = VALUE.match(line.strip())
        if match and match.group(1).startswith("onoise_total"):
            values.append((match.group(1), float(match.group(2))))
    totals = [value for name, value in values if name == "onoise_total"]
    if len(totals) != 1:
        raise BlockError(f"{len(totals)} lines of onoise_total in one analysis, not one")
    # a device's own total is the prefix of its sources' names
    prefixes = {name[:position] for name, _ in values for position, character in enumerate(name)
                if character == "_"}
    shares = {}
    for name, value in values:
        if name == "onoise_total" or name in prefixes:
            continue
        parts = name[len("onoise_total_"):].split(".")
        if "xdut" in parts[:-1]:
            device = parts[parts.index("xdut") + 1]
        else:
            device = ".".join(parts[:-1]) or parts[0]
        shares[device] = shares.get(device, 0.0) + value ** 2
    if not math.isclose(math.sqrt(sum(shares.values())), totals[0], rel_tol=1e-3):
        raise BlockError(f"device noise adds up to {math.sqrt(sum(shares.values())):.6g} V, "
                         f"not the total {totals[0]:.6g} V")
    return totals[0], shares


def read_noise(log, nodes):
    """Each timed node's analysis, in order."""
    marks = list(SECTION.finditer(log))
    if [mark.group(1) for mark in marks] != list(nodes):
        raise BlockError(f"noise analyses of {[mark.group(1) for mark in marks]}, expected {list(nodes)}")
    ends = [mark.start() for mark in marks[1:]] + [len(log)]
    return {mark.group(1): device_noise(log[mark.end():end]) for mark, end in zip(marks, ends)}


def edge_circuit(vdd, block, pulse=False):
    head = "in" if not block.driver else "drv"
    return [*supplies(),
            source("vsrc", "src", INPUTS, vdd, pulse),
            f"xdrv  {head}  src  vdrv 0  sg13g2_buf_1",
            *block.driver,
            f"xdut  {block.ports}  {block.subckt}",
            *block.load,
            ""]


@dataclass
class Edge:
    record: object
    delay: float        # input to output at vdd/2
    state: State = None


def block_edge(signoff, folder, block, nodes):
    """The block driven by the stage ahead of it, from the periodic state
    where it holds a Tm chain or a MUTEX."""
    vdd = signoff.vdd
    folder = Path(folder)
    title = f"* model block run, {block.subckt} edge, {signoff.corner}"
    circuit = edge_circuit(vdd, block)
    output = nodes[-1]
    saves = ["in", *nodes]
    until = [[f"v({output}) < {0.2 * vdd:.6g}" if block.falling else rises(output, vdd, 0.8)]]
    if any(name in " ".join(circuit) for name in PERIODIC):
        state = periodic_state(signoff, folder / "cycle", title, edge_circuit(vdd, block, pulse=True))
        record = run(signoff, folder, title, circuit, saves, until, state)
    else:
        state = None
        deck = spice.signoff_deck(title, signoff, "\n".join(circuit + [
            ".option noopiter",
            f".tran {STEP:.4e} {INPUTS + RUN_LIMIT:.4e} 0 {STEP:.4e}",
            ".control", "set wr_singlescale", "set wr_vecnames",
            *[f"stop when {condition}" for condition in until[0]], "run",
            "wrdata wave.txt " + " ".join(f"v({node})" for node in saves), ".endc"]))
        spice.run_deck(deck, folder, "deck")
        record = wave.read_wave(folder / "wave.txt")
    start = rise(record, "in", vdd)
    crossing = crossing_after(record, output, vdd / 2, start)[0]
    return Edge(record, crossing - start, state)


def crossing_after(record, node, level, start):
    """First crossing of a level after start, either way, and the slope's
    magnitude there, from the time step that holds it."""
    times = wave.crossings(record, f"v({node})", level, "both")
    times = times[times > start]
    if not len(times):
        raise BlockError(f"{record.path}: {node} does not cross {level:.4f} V after {start * 1e12:.1f} ps")
    index = min(int(np.searchsorted(record.time, times[0])), len(record.time) - 1)
    voltage = record[f"v({node})"]
    slope = abs(float((voltage[index] - voltage[index - 1]) / (record.time[index] - record.time[index - 1])))
    if not slope > 0:
        raise BlockError(f"{record.path}: {node} has no slope at {level:.4f} V")
    return float(times[0]), slope


@dataclass
class BlockNoise:
    sigma: float        # rms time noise of the block
    nodes: dict         # node -> (V rms of its own stage, slope V/s, level V)


def block_noise(signoff, folder, name, netlist_text, edge=None):
    """Rms time noise of one block: at every timed node, the noise of the
    stage that drives it over the node's slope as it crosses its level at
    the trip point, summed as variances. Counting a stage's own devices at
    its own node keeps out the noise of earlier stages, which the gain of a
    chain held at its trip would multiply far beyond what an edge sees."""
    block = BLOCKS[name]
    folder = Path(folder)
    ports = subcircuits(netlist_text).get(block.subckt, ([], []))[0]
    nodes = [top_node(block, ports, node) for node in block.nodes]
    log = spice.run_deck(noise_deck(signoff, block, nodes), folder / "noise", "deck")
    levels = dc_levels(log, nodes)
    if abs(levels[nodes[-1]] - signoff.vdd / 2) > TRIP_ERROR * signoff.vdd:
        raise BlockError(f"{folder / 'noise'}: {nodes[-1]} sits at {levels[nodes[-1]]:.4f} V at the trip point")
    noise = read_noise(log, nodes)
    edge = edge or block_edge(signoff, folder / "edge", block, nodes)
    start = rise(edge.record, "in", signoff.vdd)

    found, variance = {}, 0.0
    for local, node in zip(block.nodes, nodes):
        members = stage(netlist_text, block.subckt, local)
        _, shares = noise[node]
        absent = members - set(shares)
        if absent:
            raise BlockError(f"{folder / 'noise'}: no noise of {', '.join(sorted(absent))} at {node}")
        sigma_v = math.sqrt(sum(shares[device] for device in members))
        _, slope = crossing_after(edge.record, node, levels[node], start)
        found[node] = (sigma_v, slope, levels[node])
        variance += (sigma_v / slope) ** 2
    return BlockNoise(math.sqrt(variance), found)


# ------------------------------------------------------------------------------
# all of it
# ------------------------------------------------------------------------------

def parameters(signoff, folder, noise=True, log=print):
    """Runs every block at the signoff corner and returns the model's
    parameters."""
    folder = Path(folder)
    netlist_text = Path(signoff.netlist).read_text(errors="replace")
    spent = [spice.cpu_minutes()]

    def cpu():
        spent.append(spice.cpu_minutes())
        return f"{spent[-1] - spent[-2]:.2f} CPU-minutes"

    # delays that time the array run
    edges = {}
    for name in ("pair", "tm"):
        block = BLOCKS[name]
        ports = subcircuits(netlist_text).get(block.subckt, ([], []))[0]
        edges[name] = block_edge(signoff, folder / name / "edge", block,
                                 [top_node(block, ports, node) for node in block.nodes])
    pair_delay, tm_delay = edges["pair"].delay, edges["tm"].delay
    log(f"unit pair {pair_delay * 1e12:.2f} ps, Tm {tm_delay * 1e12:.1f} ps (rising, from the periodic state); "
        + cpu())

    record, array_state = run_array(signoff, folder / "array", tm_delay, pair_delay)
    lines, inputs = measure_array(record, signoff.vdd)
    log(f"array run and its cycle: {cpu()}")

    offsets, latch_runs, latch_state = latch_offsets(signoff, folder / "latches")
    log(f"latch searches: {latch_runs[0]} runs after a grant of a, {latch_runs[1]} after one of b; {cpu()}")

    record, cell_state = run_cells(signoff, folder / "cells", offsets[5].balance)
    muxes = measure_cells(record, signoff.vdd)
    log(f"cell run and its cycle: {cpu()}")
    kind = {cell: "unit" if cell > 1 else "last" for cell in model.LINE_CELLS}

    result = model.Parameters(corner=signoff.corner, line=lines,
                              mux_a={cell: muxes[f"{kind[cell]}_a"] for cell in model.LINE_CELLS},
                              mux_b={cell: muxes[f"{kind[cell]}_b"] for cell in model.LINE_CELLS},
                              offset={cell: offsets[5 if cell else 0].offset for cell in model.LATCHES},
                              inputs=inputs, pair_delay=pair_delay, source=f"block runs at {signoff.corner}")
    for cell in model.LINE_CELLS:
        log(f"cell {cell}: line {lines[cell] * 1e12:8.3f} ps, mux a {result.mux_a[cell] * 1e12:7.3f} ps, "
            f"mux b {result.mux_b[cell] * 1e12:7.3f} ps")
    log(f"inputs {inputs * 1e12:.3f} ps")
    for cell, found in offsets.items():
        log(f"latch {cell}: offset {found.offset * 1e12:+.4f} ps, {found.memory * 1e12:.4f} ps either way "
            "by the last grant" + (", cells 4 to 1 take it" if cell else ""))
        for history, side in found.sides.items():
            log(f"    after a grant of {history}: residue {side.residues[0] * 1e12:+.4f} to "
                f"{side.residues[1] * 1e12:+.4f} ps between separations {side.width * 1e12:.4f} ps apart")
    for name, state in [("array", array_state), ("cells", cell_state), ("latches", latch_state),
                        ("Tm edge", edges["tm"].state)]:
        log(f"periodic state, {name}: " + (f"{state.node} {state.beyond * 1e3:.0f} mV past the rail"
                                            if state.beyond > 1e-3 else "every node within the rails")
            + " at the end of the cycle")

    if noise:
        for name in model.PATH_BLOCKS:
            found = block_noise(signoff, folder / name, name, netlist_text, edges.get(name))
            result.jitter[name] = found.sigma
            log(f"{name} noise: " + ", ".join(f"{node} {sigma_v * 1e3:.3f} mV / {slope * 1e-9:.1f} mV/ps "
                                              f"at {level:.3f} V" for node, (sigma_v, slope, level)
                                              in found.nodes.items())
                + f"; {found.sigma * 1e15:.1f} fs rms")
        log(f"noise and edge runs: {cpu()}")
    log(f"block runs: {spent[-1] - spent[0]:.2f} CPU-minutes")
    return result
