# ------------------------------------------------------------------------------
# energy.py    supply energy per conversion
# ------------------------------------------------------------------------------

import numpy as np


class EnergyError(ValueError):
    pass


def energy_per_conversion(time, current, vdd, begin, conversions, period):
    """Energy drawn from a supply over whole periods, per conversion. The
    current is the branch current of the supply source as ngspice gives it,
    negative while the source delivers charge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise EnergyError(f"{time.size} time points against {current.size} current values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise EnergyError("the record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise EnergyError("time does not increase")
    if int(conversions) != conversions or conversions < 1 or not period > 0 or not vdd > 0:
        raise EnergyError(f"{conversions} conversions of {period} s at {vdd} V")

    end = begin + conversions * period
    if begin < time[0] or end > time[-1]:
        raise EnergyError(f"window {begin:.6g} to {end:.6g} s is outside the record "
                          f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # window edges by interpolation, so the result does not depend on the steps
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    delivered = -np.interp(grid, time, current)
    charge = np.trapezoid(delivered, grid)
    if not charge > 0:
        raise EnergyError(f"net charge {charge:.4g} C flows into the supply (current sign flipped?)")
    return float(charge * vdd / conversions)
