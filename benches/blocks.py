# ------------------------------------------------------------------------------
# blocks.py    block runs that give the model its parameters
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from mtb import model, spice, wave


ROOT = Path.cwd()
CELL = ROOT / "circuits" / "mtb_cell.spice"

EDGE       = 40e-12     # ramp of the PWL sources ahead of the kit drivers
STEP       = 5e-12      # half the converter bench's, whose 10 ps moves a line by up to 1%
INPUTS     = 0.2e-9     # S and R at once
FIRST      = 1.2e-9     # cell 5's driver
GAP        = 1.8e-9     # between drivers: Tm, multiplexer, 16 LSB and its bypass at ss_cold
SEPARATION = 20e-12     # earlier input of a cell ahead of the later, about one LSB

# Offset search: first runs at -WINDOW and +WINDOW, brackets narrowed to
# RESOLUTION within RUNS runs.
WINDOW     = 1e-12
RESOLUTION = 1e-12
RUNS       = 14
LATCH_STOP = 3e-9

# bypass input of each cell's pass output in the array
PASS_PORT = {5: "a4", 4: "a3", 3: "a2", 2: "a1", 1: "pass1"}


class BlockError(RuntimeError):
    pass


def rise(record, node, vdd):
    times = wave.crossings(record, f"v({node})", vdd / 2, "rise")
    if not len(times):
        raise BlockError(f"{record.path}: {node} does not rise")
    return float(times[0])


def source(name, node, rise_time, vdd):
    return f"{name}  {node}  0  pwl(0 0 {rise_time:.6e} 0 {rise_time + EDGE:.6e} {vdd:.4g})"


def transient(stop, saves):
    return [".option noopiter",
            f".tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            "wrdata wave.txt " + " ".join(f"v({node})" for node in saves),
            ".endc"]


# ------------------------------------------------------------------------------
# array run: each line over its bypass, and the input paths
# ------------------------------------------------------------------------------

def latch_load(cell):
    """A cell's inputs: its MUTEX, both Tm chains and their wires. Cell 0
    has the MUTEX alone."""
    lines = [f"xm{cell}  ca{cell} cb{cell} g1_{cell} g2_{cell}  vdd 0  mtb_mutex",
             f"xbq1_{cell}  q1_{cell}  g1_{cell}  vdd 0  sg13g2_buf_1",
             f"xbq2_{cell}  q2_{cell}  g2_{cell}  vdd 0  sg13g2_buf_1",
             f"cw_g1_{cell}  g1_{cell}  0  4f",
             f"cw_g2_{cell}  g2_{cell}  0  4f",
             f"cw_ca{cell}  ca{cell}  0  4f",
             f"cw_cb{cell}  cb{cell}  0  4f"]
    if cell:
        lines += [f"xtm_a{cell}  ca{cell}  ta{cell}  vdd 0  mtb_tm",
                  f"xtm_b{cell}  cb{cell}  tb{cell}  vdd 0  mtb_tm"]
    return lines


def array_deck(signoff, pair_delay):
    """The drawn array between a Tm pair and multiplexer for each line, the
    select held so that line = a, and the latches and Tm chains that its
    outputs feed. The Tm chains give the multiplexer its edges, which set
    the first pairs' delays. Each bypass starts later than its line by the
    line's weight in half pair delays, so that both events reach the next
    latch together, as at the transitions that it decides.
    One line after the other switches, so that no two lines couple. S and R
    reach cell 5's inputs together."""
    vdd = signoff.vdd
    body = ["* supplies, the IP's own and the drivers'",
            "vdd_ip   vdd   0  {vdd}",
            "vdd_drv  vdrv  0  {vdd}",
            "",
            "* S and R at once, through the input buffers",
            source("vs", "s_src", INPUTS, vdd),
            source("vr", "r_src", INPUTS, vdd),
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
                 source(f"va{cell}", f"sa{cell}", driver_start(cell), vdd),
                 source(f"vb{cell}", f"sb{cell}", driver_start(cell) + model.WEIGHT[cell] * pair_delay / 2, vdd),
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
    stop = driver_start(1) + GAP
    body += ["", *transient(stop, array_saves())]
    return spice.signoff_deck(f"* model block run, array, {signoff.corner}", signoff, "\n".join(body))


def driver_start(cell):
    return FIRST + (5 - cell) * GAP


def array_saves():
    saves = ["s", "r"]
    for cell in model.LATCHES:
        saves += [f"ca{cell}", f"cb{cell}"]
    for cell in model.LINE_CELLS:
        saves += [f"line{cell}", PASS_PORT[cell]]
    return saves


def measure_array(record, vdd):
    """Each line's delay over its bypass, the input path difference, and
    the delay of both traces to cell 0."""
    t = {node: rise(record, node, vdd) for node in array_saves()}
    lines = {}
    for cell in model.LINE_CELLS:
        line, passed = f"line{cell}", PASS_PORT[cell]
        lines[cell] = (t[f"cb{cell - 1}"] - t[line]) - (t[f"ca{cell - 1}"] - t[passed])
    inputs = (t["cb5"] - t["r"]) - (t["ca5"] - t["s"])
    inputs_delay = (t["ca5"] - t["s"]) + (t["cb5"] - t["r"])
    bypass = sum(t[f"ca{cell - 1}"] - t[PASS_PORT[cell]] for cell in model.LINE_CELLS)
    line = sum(t[f"cb{cell - 1}"] - t[f"line{cell}"] for cell in model.LINE_CELLS)
    return lines, inputs, inputs_delay + bypass + line


# ------------------------------------------------------------------------------
# cell run: multiplexer path differences
# ------------------------------------------------------------------------------

# Loads of each cell kind: the line's first pair and the bypass's.
CELL_KINDS = {"unit": ("mtb_pair", "mtb_pair_in"), "last": ("mtb_pair_slow", "mtb_pair")}


def cell_deck(signoff, balance=0.0):
    """A cell of each kind with trace a granted and another with trace b,
    between cell-input pairs and the first pairs of its line and bypass. The
    earlier input leads by SEPARATION past the latch's balance, the input
    separation t(b) - t(a) at which it is as likely to grant either trace."""
    vdd = signoff.vdd

    def times(separation):
        return INPUTS + max(0.0, -separation), INPUTS + max(0.0, separation)

    a_first, b_first = times(balance + SEPARATION), times(balance - SEPARATION)
    body = ["vdd_ip   vdd   0  {vdd}",
            "vdd_drv  vdrv  0  {vdd}",
            "",
            source("va_a", "ta_a", a_first[0], vdd),
            source("vb_a", "tb_a", a_first[1], vdd),
            source("va_b", "ta_b", b_first[0], vdd),
            source("vb_b", "tb_b", b_first[1], vdd)]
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
    body += ["", *transient(INPUTS + 2.5e-9, cell_saves())]
    return spice.signoff_deck(f"* model block run, cells, {signoff.corner}", signoff, "\n".join(body),
                              includes=[CELL])


def cell_saves():
    return [f"{node}_{kind}_{granted}" for kind in CELL_KINDS for granted in ("a", "b")
            for node in ("ca", "cb", "line", "pass", "q1", "q2")]


def measure_cells(record, vdd):
    """m(a) = ca to line less cb to pass, m(b) = cb to line less ca to pass,
    for each kind of cell, and the delays through the cell of both traces."""
    found, delays = {}, {}
    for kind in CELL_KINDS:
        for granted in ("a", "b"):
            name = f"{kind}_{granted}"
            if granted_a(record, name, vdd) != (granted == "a"):
                raise BlockError(f"{record.path}: the {kind} cell did not grant trace {granted}")
            t = {node: rise(record, f"{node}_{name}", vdd) for node in ("ca", "cb", "line", "pass")}
            earlier, later = ("ca", "cb") if granted == "a" else ("cb", "ca")
            found[name] = (t["line"] - t[earlier]) - (t["pass"] - t[later])
            if granted == "a":
                delays[kind] = (t["line"] - t[earlier]) + (t["pass"] - t[later])
    return found, delays


# ------------------------------------------------------------------------------
# latch offsets
# ------------------------------------------------------------------------------

def latch_deck(signoff, separation):
    """A cell's MUTEX and cell 0's, each between two cell-input pairs, with
    trace b late by the separation (early where negative)."""
    vdd = signoff.vdd
    a_time, b_time = INPUTS, INPUTS + separation
    body = ["vdd_ip   vdd   0  {vdd}",
            "vdd_drv  vdrv  0  {vdd}",
            "",
            source("va", "sa", a_time, vdd),
            source("vb", "sb", b_time, vdd)]
    for cell in (5, 0):
        body += [f"xdrv_a{cell}  ia{cell}  sa  vdrv 0  sg13g2_buf_1",
                 f"xdrv_b{cell}  ib{cell}  sb  vdrv 0  sg13g2_buf_1",
                 f"xpin_a{cell}  ia{cell}  ca{cell}  vdd 0  mtb_pair_in",
                 f"xpin_b{cell}  ib{cell}  cb{cell}  vdd 0  mtb_pair_in"]
    body += ["xcell5  ca5 cb5 line5 pass5 q1_5 q2_5  vdd 0  mtb_cell",
             "xline5  line5  l5  vdd 0  mtb_pair",
             "xpass5  pass5  p5  vdd 0  mtb_pair_in",
             *latch_load(0)[:7]]
    saves = ["ca5", "cb5", "q1_5", "q2_5", "ca0", "cb0", "q1_0", "q2_0"]
    body += ["", *transient(INPUTS + LATCH_STOP, saves)]
    return spice.signoff_deck(f"* model block run, latches, {signoff.corner}", signoff, "\n".join(body),
                              includes=[CELL])


def granted_a(record, cell, vdd):
    """True when the latch granted trace a, False for b."""
    times = [wave.crossings(record, f"v(q{grant}_{cell})", vdd / 2, "rise") for grant in (1, 2)]
    if len(times[0]) and not len(times[1]):
        return True
    if len(times[1]) and not len(times[0]):
        return False
    raise BlockError(f"{record.path}: latch {cell} granted {'both' if len(times[0]) else 'neither'}")


def latch_offsets(signoff, folder, max_runs=RUNS):
    """Offset of a cell's latch and of cell 0's: the residue t(cb) - t(ca)
    at their inputs halfway between the nearest runs that granted b and a.
    The separation steps outward in doubling steps until each latch has
    granted both ways, then bisects the wider bracket, so that one run can
    serve both latches."""
    vdd = signoff.vdd
    trials = {}

    def run(separation):
        path = Path(folder) / f"latch{len(trials):02d}"
        spice.run_deck(latch_deck(signoff, separation), path, "deck")
        record = wave.read_wave(path / "wave.txt")
        trials[separation] = {cell: (granted_a(record, cell, vdd),
                                     rise(record, f"cb{cell}", vdd) - rise(record, f"ca{cell}", vdd))
                              for cell in (5, 0)}

    def bracket(cell):
        """Narrowest neighbouring pair from a grant of b to a grant of a."""
        ordered = sorted(trials)
        pairs = [(low, high) for low, high in zip(ordered, ordered[1:])
                 if not trials[low][cell][0] and trials[high][cell][0]]
        return min(pairs, key=lambda pair: pair[1] - pair[0]) if pairs else None

    run(-WINDOW)
    run(WINDOW)
    while True:
        brackets = {cell: bracket(cell) for cell in (5, 0)}
        if all(pair and pair[1] - pair[0] <= RESOLUTION * (1 + 1e-9) for pair in brackets.values()):
            break
        if len(trials) >= max_runs:
            raise BlockError(f"latch offsets not bracketed to {RESOLUTION * 1e12:.2f} ps within {max_runs} runs: "
                             + ", ".join(f"{separation * 1e12:+.3f} ps grants "
                                         f"{'a' if trials[separation][5][0] else 'b'}"
                                         f"{'a' if trials[separation][0][0] else 'b'}"
                                         for separation in sorted(trials)))
        open_cell = next((cell for cell in (5, 0) if brackets[cell] is None), None)
        if open_cell is not None:
            # all runs granted one side: step outward beyond the farthest
            ordered = sorted(trials)
            span = ordered[-1] - ordered[0]
            all_a = trials[ordered[0]][open_cell][0]
            run(ordered[0] - span if all_a else ordered[-1] + span)
            continue
        cell = max((5, 0), key=lambda cell: brackets[cell][1] - brackets[cell][0])
        run(0.5 * sum(brackets[cell]))

    offsets, widths, balances = {}, {}, {}
    for cell in (5, 0):
        low, high = bracket(cell)
        offsets[cell] = 0.5 * (trials[low][cell][1] + trials[high][cell][1])
        widths[cell] = high - low
        balances[cell] = 0.5 * (low + high)
    return offsets, widths, balances


# ------------------------------------------------------------------------------
# noise of the unit pair
# ------------------------------------------------------------------------------

NOISE_START = 1e6       # below the reference rate, flicker noise is common to a conversion
NOISE_STOP  = 1e12      # well past the pair's bandwidth


def pair_chain(vdd, driver):
    return ["vdd_ip   vdd   0  {vdd}",
            "vdd_drv  vdrv  0  {vdd}",
            driver,
            "xpair0  in   mid  vdd 0  mtb_pair",
            "xpair1  mid  out  vdd 0  mtb_pair",
            "xpair2  out  end  vdd 0  mtb_pair",
            "cw_mid  mid  0  0.4f",
            "cw_out  out  0  0.4f"]


def trip_deck(signoff):
    body = pair_chain(signoff.vdd, "vin  in  0  0") + [
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"dc vin 0 {signoff.vdd:.4g} 1m",
        "wrdata trip.txt v(mid) v(out)",
        ".endc"]
    return spice.signoff_deck(f"* model block run, pair trip point, {signoff.corner}", signoff, "\n".join(body))


def noise_deck(signoff, bias):
    """The middle pair of a chain with its input held at the bias."""
    body = pair_chain(signoff.vdd, f"vin  in  0  dc {bias:.6f}  ac 1") + [
        ".control",
        f"noise v(out) vin dec 20 {NOISE_START:.3e} {NOISE_STOP:.3e}",
        "setplot noise2",
        "print onoise_total",
        ".endc"]
    return spice.signoff_deck(f"* model block run, pair noise, {signoff.corner}", signoff, "\n".join(body))


def edge_deck(signoff):
    vdd = signoff.vdd
    body = pair_chain(vdd, "\n".join([source("vin", "src", INPUTS, vdd),
                                      "xdrv  in  src  vdrv 0  sg13g2_buf_1"]))
    body += ["", *transient(INPUTS + 1e-9, ["in", "mid", "out"])]
    return spice.signoff_deck(f"* model block run, pair edge, {signoff.corner}", signoff, "\n".join(body))


ONOISE = re.compile(r"^\s*onoise_total\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def pair_noise(signoff, folder):
    """Trip point of one pair in a chain and its rms output noise there."""
    vdd = signoff.vdd
    folder = Path(folder)
    spice.run_deck(trip_deck(signoff), folder / "trip", "deck")
    sweep = wave.read_wave(folder / "trip" / "trip.txt")
    sweep_in = sweep.time
    sweep_out = sweep["v(out)"]
    if not (sweep_out[0] < vdd / 2 < sweep_out[-1]):
        raise BlockError(f"{sweep.path}: the pair's output does not cross vdd/2 in the sweep")
    bias = float(np.interp(vdd / 2, sweep_out, sweep_in))

    log = spice.run_deck(noise_deck(signoff, bias), folder / "noise", "deck")
    found = ONOISE.findall(log)
    if len(found) != 1:
        raise BlockError(f"{folder / 'noise' / 'deck.log'}: no single onoise_total")
    sigma_v = float(found[0])
    if not sigma_v > 0:
        raise BlockError(f"{folder / 'noise' / 'deck.log'}: onoise_total is {sigma_v}")
    return bias, sigma_v


def pair_edge(signoff, folder):
    """Rising delay of one pair in a chain, and the slope of its output edge
    at vdd/2."""
    vdd = signoff.vdd
    folder = Path(folder)
    spice.run_deck(edge_deck(signoff), folder / "edge", "deck")
    record = wave.read_wave(folder / "edge" / "wave.txt")
    crossing = rise(record, "out", vdd)
    slope = float(np.interp(crossing, record.time, np.gradient(record["v(out)"], record.time)))
    if not slope > 0:
        raise BlockError(f"{record.path}: the output edge has no positive slope at vdd/2")
    delay = crossing - rise(record, "mid", vdd)
    if not delay > 0:
        raise BlockError(f"{record.path}: the pair's output rises before its input")
    return delay, slope


# ------------------------------------------------------------------------------
# all of it
# ------------------------------------------------------------------------------

def parameters(signoff, folder, noise=True, log=print):
    """Runs every block at the signoff corner and returns the model's
    parameters."""
    folder = Path(folder)
    pair_delay, slope = pair_edge(signoff, folder / "pair")
    spice.run_deck(array_deck(signoff, pair_delay), folder / "array", "deck")
    lines, inputs, array_delay = measure_array(wave.read_wave(folder / "array" / "wave.txt"), signoff.vdd)

    offsets, widths, balances = latch_offsets(signoff, folder)

    spice.run_deck(cell_deck(signoff, balances[5]), folder / "cells", "deck")
    muxes, cell_delay = measure_cells(wave.read_wave(folder / "cells" / "wave.txt"), signoff.vdd)
    kind = {cell: "unit" if cell > 1 else "last" for cell in model.LINE_CELLS}
    offset = {cell: offsets[5] for cell in model.LINE_CELLS}
    offset[0] = offsets[0]

    result = model.Parameters(corner=signoff.corner, line=lines,
                              mux_a={cell: muxes[f"{kind[cell]}_a"] for cell in model.LINE_CELLS},
                              mux_b={cell: muxes[f"{kind[cell]}_b"] for cell in model.LINE_CELLS},
                              offset=offset, inputs=inputs,
                              path_delay=array_delay + sum(cell_delay[kind[cell]] for cell in model.LINE_CELLS),
                              pair_delay=pair_delay, source=f"block runs at {signoff.corner}")
    log(f"unit pair: rising delay {pair_delay * 1e12:.2f} ps, output slope {slope * 1e-12 * 1e3:.2f} mV/ps")
    if noise:
        # jitter of one pair: output noise at the trip point over the slope
        bias, sigma_v = pair_noise(signoff, folder / "pair")
        result.pair_jitter = sigma_v / slope
        log(f"unit pair: trip {bias:.4f} V, output noise {sigma_v * 1e3:.3f} mV rms, "
            f"jitter {result.pair_jitter * 1e12:.4f} ps rms (estimate)")
    for cell in model.LINE_CELLS:
        log(f"cell {cell}: line {lines[cell] * 1e12:8.3f} ps, mux a {result.mux_a[cell] * 1e12:7.3f} ps, "
            f"mux b {result.mux_b[cell] * 1e12:7.3f} ps")
    log(f"inputs {inputs * 1e12:.3f} ps; latch offsets {offsets[5] * 1e12:.3f} ps (cells 5 to 1), "
        f"{offsets[0] * 1e12:.3f} ps (cell 0), brackets {widths[5] * 1e12:.3f} and {widths[0] * 1e12:.3f} ps; "
        f"delay of both traces to cell 0 {result.path_delay * 1e12:.1f} ps")
    return result
