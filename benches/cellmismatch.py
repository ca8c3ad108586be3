# ------------------------------------------------------------------------------
# cellmismatch.py    one cell and the lines, one mismatch sample
# ------------------------------------------------------------------------------
# The sample's lock_width_lsb stands for the widths of codes 0 and -1 of a
# whole part, although only one cell is simulated. Each width carries the
# lines as D5 - D4 - D3 - D2 - D1, all measured here, and the path
# difference of all five cells, each with a weight of one. The one cell's
# path difference is therefore scaled by the root-sum-square of those
# weights (the square root of five), so that over the samples the figure
# spreads as a part with five independent cells does. Its mean is not a
# part's nominal width, since the cell's mean path difference is scaled
# with it. The nominal path differences and latch offsets are left out,
# which makes the two codes' figures equal, so the figure is printed once.

import sys
from pathlib import Path

from mtb import cellpath, periodic, spice, wave

ROOT = Path.cwd()

EDGE      = 40e-12     # ramp of the PWL sources ahead of the kit drivers
START     = 50e-12     # edge on trace a, and on every line and bypass
AHEAD     = 40e-12     # trace a ahead of trace b, about two LSB
HIGH      = 12.5e-9    # 50 % duty at 40 MHz
PERIOD    = 25e-9      # one warm-up cycle
STOP      = 2.5e-9     # at the latest; a run stops once both multiplexer outputs are high
STEP      = 5e-12      # largest time step of the measured edges
WARM_STEP = 200e-12    # and of the warm-up cycle, whose edges only set the idle state
PAIRS     = 6          # unit pairs of the LSB chain, the first and last left out

# line of each cell: its pairs on the line path and on the bypass, in order
LINES = {5: (["mtb_pair"] * 8, []),
         4: (["mtb_pair"] * 4, []),
         3: (["mtb_pair"] * 2, []),
         2: (["mtb_pair"], []),
         1: (["mtb_pair_slow"], ["mtb_pair"])}
FIGURES = {5: "line16_lsb", 4: "line8_lsb", 3: "line4_lsb", 2: "line2_lsb", 1: "line1_lsb"}

# An instance of each block in the cell part, whose idle state gives the
# line run its node sets. The multiplexers of the line run have their
# select high, so they get none.
REFERENCE = {"sg13g2_buf_1": "xdrv_a", "mtb_pair": "xline", "mtb_pair_slow": "xline",
             "mtb_pair_in": "xin_a", "mtb_mutex": "xcell.xm", "mtb_tm": "xcell.xtm_a"}

CELL_SAVES = ["a", "b", "line", "pass", "q1", "q2"]
LINE_SAVES = (["chain_1", f"chain_{PAIRS - 1}"]
              + [node for cell in LINES for node in (f"line_in{cell}", f"line_end{cell}",
                                                     f"bypass_in{cell}", f"bypass_end{cell}")])


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

def source(name, node, rise, vdd, pulse=False):
    """A rising edge, and with pulse its fall half a period later."""
    points = [(0, 0), (rise, 0), (rise + EDGE, vdd)]
    if pulse:
        points += [(rise + HIGH, vdd), (rise + HIGH + EDGE, 0)]
    return f"{name}  {node}  0  pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def line_paths(cell):
    """A line from a multiplexer output to the next cell's input pair on
    trace b, and its bypass to the input pair on trace a, both loaded by
    that cell's latch and Tm chains (cell E0 has no Tm). The multiplexer
    gives the first pairs the edge that they see in the converter, which
    moves the slow pair by 4 ps at tt against a kit buffer."""
    line, bypass = LINES[cell]
    lines = [f"xdrv_line{cell}    line_drive{cell}    line_src  vdrv 0  sg13g2_buf_1",
             f"xdrv_bypass{cell}  bypass_drive{cell}  line_src  vdrv 0  sg13g2_buf_1",
             f"xmux{cell}  line_drive{cell} bypass_drive{cell} vdd line_in{cell} bypass_in{cell}  vdd 0  mtb_mux",
             *[f"cw_{node}{cell}  {node}{cell}  0  4f" for node in ("line_drive", "bypass_drive", "line_in", "bypass_in")]]
    for path, pairs, end in (("line", line, "cb"), ("bypass", bypass, "ca")):
        node = f"{path}_in{cell}"
        for number, pair in enumerate(pairs):
            lines.append(f"x{path}{cell}_{number}  {node}  {path}{cell}_{number + 1}  vdd 0  {pair}")
            node = f"{path}{cell}_{number + 1}"
        lines += [f"x{path}_end{cell}  {node}  {path}_end{cell}  vdd 0  mtb_pair_in",
                  f"cw_{end}{cell - 1}  {path}_end{cell}  0  4f"]
    lines.append(f"xm_next{cell}  bypass_end{cell}  line_end{cell}  g1_next{cell}  g2_next{cell}  vdd 0  mtb_mutex")
    if cell > 1:
        lines += [f"xtm_a_next{cell}  bypass_end{cell}  ta_next{cell}  vdd 0  mtb_tm",
                  f"xtm_b_next{cell}  line_end{cell}  tb_next{cell}  vdd 0  mtb_tm"]
    return lines


def cell_part(signoff, edges):
    """The cell between its input pairs and the pairs that it drives. Its
    inputs pulse once (warm-up), rise (cell run) or stay low (line run)."""
    vdd = signoff.vdd
    sources = {"pulse": [source("va", "a_src", START, vdd, True), source("vb", "b_src", START + AHEAD, vdd, True)],
               "rise": [source("va", "a_src", START, vdd), source("vb", "b_src", START + AHEAD, vdd)],
               "none": ["va  a_src  0  0", "vb  b_src  0  0"]}[edges]
    return [
        "* supplies, the IP's own and the drivers'",
        "vdd_ip   vdd   0  {vdd}",
        "vdd_drv  vdrv  0  {vdd}",
        "",
        "* edges through kit buffers, trace a ahead of trace b",
        *sources,
        "xdrv_a  a  a_src  vdrv 0  sg13g2_buf_1",
        "xdrv_b  b  b_src  vdrv 0  sg13g2_buf_1",
        "",
        "* cell between its input pairs and the pairs that it drives",
        "xin_a   a     ca      vdd 0  mtb_pair_in",
        "xin_b   b     cb      vdd 0  mtb_pair_in",
        "xcell   ca cb line pass q1 q2  vdd 0  mtb_cell",
        "xline   line  line_1  vdd 0  mtb_pair",
        "xpass   pass  pass_1  vdd 0  mtb_pair_in",
        "cw_line_1  line_1  0  0.4f",
        "xpin_q1  pin_q1  q1  vdd 0  sg13g2_buf_1",
        "xpin_q2  pin_q2  q2  vdd 0  sg13g2_buf_1",
        "",
    ]


def rest(signoff):
    """The LSB chain and the lines, which have no floating node and start
    from the DC idle."""
    vdd = signoff.vdd
    return [
        "* unit pairs for this sample's LSB",
        source("vc", "chain_src", START, vdd),
        "xdrv_chain  chain_0  chain_src  vdrv 0  sg13g2_buf_1",
        *[f"xchain_{k}  chain_{k - 1}  chain_{k}  vdd 0  mtb_pair" for k in range(1, PAIRS + 1)],
        *[f"cw_chain_{k}  chain_{k}  0  0.4f" for k in range(1, PAIRS)],
        "",
        "* each line and its bypass into the next cell",
        source("vl", "line_src", START, vdd),
        *[line for cell in LINES for line in line_paths(cell)],
        "",
    ]


def transient(step, stop, control, start=0.0):
    return [f".tran {step:.4e} {stop:.4e} {start:.4e} {step:.4e}", ".control", *control, ".endc"]


def nodesets(body, state):
    """Node sets for every node of the cell part and of each instance whose
    block has a reference in the cell part, from the cell's idle state."""
    values = dict(state)
    for line in body:
        words = line.split()
        if words and words[0].startswith("x") and REFERENCE.get(words[-1]):
            reference = REFERENCE[words[-1]] + "."
            values.update({words[0] + "." + node[len(reference):]: value
                           for node, value in state.items() if node.startswith(reference)})
    return [f".nodeset v({node})={value:.6g}" for node, value in sorted(values.items())]


def stops(nodes, vdd):
    """Stop once each node in turn is high, at once if it already is."""
    control = []
    for number, node in enumerate(nodes):
        control += ["delete all"] if number else []
        control += [f"stop when v({node}) > {0.9 * vdd:.4g}", "resume" if number else "run"]
    return control


def write(signoff, title, body):
    return spice.signoff_deck(f"* cellmismatch {title}, {signoff.corner}{sample(signoff)}", signoff,
                              "\n".join(body), includes=[ROOT / "circuits" / "mtb_cell.spice"])


def warm_deck(signoff):
    """One 40 MHz cycle of the cell, to its end."""
    return write(signoff, "warm-up", [
        *cell_part(signoff, "pulse"),
        ".option noopiter",
        *transient(WARM_STEP, PERIOD, ["run", "write state.raw"], start=PERIOD - 0.1e-9)])


def cell_deck(signoff, state):
    """The cell from the state that one cycle leaves behind."""
    saves = " ".join(f"v({node})" for node in CELL_SAVES)
    return write(signoff, "cell", [
        *cell_part(signoff, "rise"),
        f".include {state}",
        ".option noopiter",
        *transient(STEP, STOP, ["set wr_singlescale", "set wr_vecnames",
                                *stops(["pass", "line"], signoff.vdd), f"wrdata wave.txt {saves}"])])


def line_deck(signoff, state):
    """The chain and the lines from the DC idle, after the idle cell, whose
    devices take the first draws of the sample as in the cell's decks. The
    lines therefore draw apart from the cell, as they do on a part. Newton
    starts from node sets, because gmin stepping took half of the run."""
    saves = " ".join(f"v({node})" for node in LINE_SAVES)
    body = [*cell_part(signoff, "none"), *rest(signoff)]
    return write(signoff, "lines", [
        *body,
        *nodesets(body, state),
        *transient(STEP, STOP, ["set wr_singlescale", "set wr_vecnames",
                                *stops(["line_end5", f"chain_{PAIRS - 1}"], signoff.vdd),
                                f"wrdata wave.txt {saves}"])])


def sample(signoff):
    return "" if signoff.seed is None else f", seed {signoff.seed}"


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def main_bench():
    signoff = spice.signoff_environment()
    vdd = signoff.vdd

    # cell from the periodic state
    warm = signoff.folder / "warm"
    spice.run_deck(warm_deck(signoff), warm, "deck")
    idle = periodic.final_state(*periodic.read_cycle(warm / "state.raw", PERIOD))
    state = periodic.write_ic(idle, warm / "state.ic", "state at the end of one 40 MHz cycle")
    folder = signoff.folder / "cell"
    spice.run_deck(cell_deck(signoff, state), folder, "deck")
    record = wave.read_wave(folder / "wave.txt", [f"v({node})" for node in CELL_SAVES])

    # trace a must win cleanly, or the paths are not the ones measured
    if not cellpath.granted(record, "q1", vdd) or cellpath.granted(record, "q2", vdd):
        raise cellpath.PathError(f"{record.path}: the MUTEX did not grant trace a alone")
    path = cellpath.path_difference(record, vdd, "a", "b", "line", "pass")

    # chain and lines
    folder = signoff.folder / "lines"
    spice.run_deck(line_deck(signoff, idle), folder, "deck")
    record = wave.read_wave(folder / "wave.txt", [f"v({node})" for node in LINE_SAVES])
    lsb = cellpath.chain_lsb(record, "chain_1", f"chain_{PAIRS - 1}", PAIRS - 2, vdd)
    lines = {cell: cellpath.line_delay(record, vdd, f"line_in{cell}", f"line_end{cell}",
                                       f"bypass_in{cell}", f"bypass_end{cell}") for cell in LINES}
    widths = cellpath.lock_widths(lines, path)

    spice.print_figure("path_lsb", path / lsb)
    spice.print_figure("path_ps", path * 1e12)
    spice.print_figure("sample_lsb_ps", lsb * 1e12)
    for cell in LINES:
        spice.print_figure(FIGURES[cell], lines[cell] / lsb)
    spice.print_figure("lock_width_lsb", widths[0])


def main():
    try:
        main_bench()
    except (spice.SimulationError, spice.SignoffError, wave.WaveformError, periodic.StateError,
            cellpath.PathError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"CPU {spice.cpu_minutes():.2f} minutes, bench and its ngspice runs", flush=True)


if __name__ == "__main__":
    main()
