# ------------------------------------------------------------------------------
# cellmismatch.py    path difference of one cell, one mismatch sample
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from mtb import cellpath, spice, wave

ROOT = Path.cwd()
CELL = ROOT / "circuits" / "mtb_cell.spice"

EDGE   = 40e-12     # ramp of the PWL sources ahead of the kit drivers
START  = 0.2e-9     # edge on trace a
AHEAD  = 40e-12     # trace a ahead of trace b, about two LSB
STOP   = 3e-9       # Tm and the multiplexer at ss with room to spare
STEP   = 2e-12      # largest time step
PAIRS  = 6          # unit pairs of the LSB chain, the first and last left out

SAVES = ["a", "b", "line", "pass", "q1", "q2", "chain_1", f"chain_{PAIRS - 1}"]


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

def source(name, node, rise, vdd):
    return f"{name}  {node}  0  pwl(0 0 {rise:.6e} 0 {rise + EDGE:.6e} {vdd:.4g})"


def deck(signoff):
    vdd = signoff.vdd
    chain = [f"xchain_{k}  chain_{k - 1}  chain_{k}  vdd 0  mtb_pair" for k in range(1, PAIRS + 1)]
    wires = [f"cw_chain_{k}  chain_{k}  0  0.4f" for k in range(1, PAIRS)]
    body = "\n".join([
        "* supplies, the IP's own and the drivers'",
        "vdd_ip   vdd   0  {vdd}",
        "vdd_drv  vdrv  0  {vdd}",
        "",
        "* edges through kit buffers, trace a ahead of trace b",
        source("va", "a_src", START, vdd),
        source("vb", "b_src", START + AHEAD, vdd),
        source("vc", "chain_src", START, vdd),
        "xdrv_a      a        a_src      vdrv 0  sg13g2_buf_1",
        "xdrv_b      b        b_src      vdrv 0  sg13g2_buf_1",
        "xdrv_chain  chain_0  chain_src  vdrv 0  sg13g2_buf_1",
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
        "* unit pairs for this sample's LSB",
        *chain,
        *wires,
        "",
        ".option noopiter",
        f".tran {STEP:.4e} {STOP:.4e} 0 {STEP:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata wave.txt " + " ".join(f"v({node})" for node in SAVES),
        ".endc",
    ])
    sample = "" if signoff.seed is None else f", seed {signoff.seed}"
    return spice.signoff_deck(f"* cellmismatch bench, {signoff.corner}{sample}", signoff, body,
                              includes=[CELL])


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def main_bench():
    signoff = spice.signoff_environment()
    vdd = signoff.vdd
    folder = signoff.folder / "run001"
    spice.run_deck(deck(signoff), folder, "deck")
    record = wave.read_wave(folder / "wave.txt", [f"v({node})" for node in SAVES])

    # trace a must win cleanly, or the paths are not the ones measured
    if not cellpath.granted(record, "q1", vdd) or cellpath.granted(record, "q2", vdd):
        raise cellpath.PathError(f"{record.path}: the MUTEX did not grant trace a alone")

    lsb = cellpath.chain_lsb(record, "chain_1", f"chain_{PAIRS - 1}", PAIRS - 2, vdd)
    path = cellpath.path_difference(record, vdd, "a", "b", "line", "pass")
    spice.print_figure("path_lsb", path / lsb)
    spice.print_figure("path_ps", path * 1e12)
    spice.print_figure("sample_lsb_ps", lsb * 1e12)


def main():
    try:
        main_bench()
    except (spice.SimulationError, spice.SignoffError, wave.WaveformError, cellpath.PathError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"CPU {spice.cpu_minutes():.2f} minutes, bench and its ngspice runs", flush=True)


if __name__ == "__main__":
    main()
