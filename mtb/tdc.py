# ------------------------------------------------------------------------------
# tdc.py    converter function for system simulation
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from . import model


class Converter:
    """The converter of one corner as a function from dt to code, for a PLL
    system simulation. Each cell decides on the residue at its latch, as
    the model places the transitions, so a code is floor semantics through
    the 63 model transitions, with -32 and +31 beyond the range, and a part
    whose transitions cross reads as the converter would read it.

        from mtb.tdc import Converter

        tdc = Converter("parameters.toml")          # nominal part
        code = tdc(dt)                              # dt = t(R) - t(S), s

        tdc = Converter("parameters.toml", jitter=True, seed=3,
                        cell_sigma=7e-12, line_sigma=0.6e-12, part_seed=11)
        codes = tdc(np.linspace(-0.7e-9, 0.7e-9, 1001))

    parameters   a corner's parameter file, the TOML that the model bench
                 writes beside model.csv, or model.Parameters
    jitter       add the model's input-referred jitter, an estimate from
                 .noise, to every dt; the file must hold its [jitter] table
    seed         seed of the jitter draws; each call continues the sequence
    cell_sigma   sigma (s) of each cell's path difference, Tm_a - Tm_b and
                 line against pass, drawn once for each of cells 5 to 1; it
                 enters mux_a with + and mux_b with -
    line_sigma   sigma (s) of each line's delay over its bypass, one number
                 for every line or a dict by cell
    part_seed    seed of the part, drawn cells 5 to 1, then lines 5 to 1

    dt may be a number or an array of any shape; the codes come back in
    the same shape, as int or an int array. With both sigmas zero the part
    is the nominal one. A NaN dt, or a parameter file that is missing or
    garbled, raises model.ModelError.
    """

    def __init__(self, parameters, jitter=False, seed=1, cell_sigma=0.0, line_sigma=0.0, part_seed=1):
        if isinstance(parameters, (str, Path)):
            parameters = model.read(parameters)
        if not isinstance(parameters, model.Parameters):
            raise model.ModelError(f"{parameters!r} is neither a parameter file nor model parameters")
        self.nominal = parameters
        self.part = draw_part(parameters, cell_sigma, line_sigma, part_seed)
        self.jitter = model.jitter(parameters) if jitter else 0.0
        self.random = np.random.default_rng(seed)

    def __call__(self, dt):
        dt = np.asarray(dt, dtype=float)
        if np.any(np.isnan(dt)):
            raise model.ModelError("dt holds NaN")
        if self.jitter:
            dt = dt + self.jitter * self.random.standard_normal(dt.shape)
        codes = decide(self.part, dt)
        return int(codes) if codes.ndim == 0 else codes


def convert(parameters, dt, **options):
    """Codes of dt for one call, with the options of Converter."""
    return Converter(parameters, **options)(dt)


def draw_part(parameters, cell_sigma=0.0, line_sigma=0.0, seed=1):
    """A part with its cell path differences and line delays drawn with
    the given sigmas (s), cells 5 to 1 then lines 5 to 1."""
    lines = line_sigma if isinstance(line_sigma, dict) else {cell: line_sigma for cell in model.LINE_CELLS}
    sigmas = [cell_sigma] * len(model.LINE_CELLS) + [lines.get(cell, 0.0) for cell in model.LINE_CELLS]
    if set(lines) - set(model.LINE_CELLS):
        raise model.ModelError(f"line sigmas of cells {sorted(set(lines) - set(model.LINE_CELLS))}, which have no line")
    if any(isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma < 0
           for sigma in sigmas):
        raise model.ModelError(f"sigmas must be finite numbers, not negative: {sigmas}")
    draws = np.random.default_rng(seed).standard_normal(len(model.MISMATCH))
    part = parameters
    for variable, sigma, draw in zip(model.MISMATCH, sigmas, draws):
        if sigma:
            part = model.moved(part, variable, sigma * float(draw))
    return part


def decide(parameters, dt):
    """Code of each dt. A latch grants trace a where the residue
    t(cb) - t(ca) exceeds its offset; on the offset it takes the side of
    the higher code, so that a dt exactly on a transition reads the upper
    code. The residue follows model.residue term by term, which keeps it
    exact on the transitions of exact lines."""
    slope = np.ones_like(dt)
    constant = np.full_like(dt, parameters.inputs)
    bits, previous = [], None
    for cell in model.LATCHES:
        residue = slope * dt + constant
        offset = parameters.offset[cell]
        grant = (residue > offset) | ((residue == offset) & (slope > 0))
        bit = grant if previous is None else previous ^ grant
        bits.append(bit)
        previous = bit
        if cell:
            line = parameters.line[cell]
            swapped = -constant + line + parameters.mux_a[cell]
            kept = constant + line + parameters.mux_b[cell]
            constant = np.where(grant, swapped, kept)
            slope = np.where(grant, -slope, slope)

    # two's complement of {~b5, b4 .. b0}
    code = np.where(bits[0], 0, model.CODE_MIN)
    for position, bit in zip(range(4, -1, -1), bits[1:]):
        code = code + np.where(bit, 1 << position, 0)
    return code.astype(int)
