"""Driver and termination impedance from a DC sweep of the pad"""

import numpy as np

from fundq import channel

WINDOW = (0.2, 0.8)
# The sweep's ends may miss the window's edges by this share of VDDQ.
EDGE_SLACK = 1e-6
# Reported at a point where the pad does not conduct in the measured direction
OPEN_OHM = 1e6


class ImpedanceError(ValueError):
    pass


def pulldown_ohm(pad_v, current_a):
    """Pull-down impedance, pad voltage over the current the pad sinks from the forcing source."""
    pad_v, current_a = _arrays(pad_v, current_a)
    if not np.any(current_a > 0):
        raise ImpedanceError("a pull-down must sink current in the sweep; check the sense source's sign")
    return _open_where(current_a <= 0, pad_v, current_a)


def termination_ohm(pad_v, current_a, vddq):
    """Pull-up impedance, drop from VDDQ over the current the pad sources into the forcing source.

    current_a is the current from the source into the pad, as ngspice gives it
    for a sense source placed from the source to the pad, so it is negative here.
    """
    pad_v, current_a = _arrays(pad_v, current_a)
    if not np.any(current_a < 0):
        raise ImpedanceError("a pull-up must source current in the sweep; check the sense source's sign")
    return _open_where(current_a >= 0, vddq - pad_v, -current_a)


def _open_where(wrong_way, drop, current):
    """drop over current, and OPEN_OHM where the pad conducts the wrong way or not at all.

    A leg that conducts where it should not (a disabled leg, a sneak path) can
    turn the pad's current round over part of the sweep, which the rows must
    see as a failed impedance and not as a broken measurement.
    """
    ohm = np.full(len(drop), OPEN_OHM)
    right = ~wrong_way
    ohm[right] = np.minimum(drop[right] / current[right], OPEN_OHM)
    return ohm


def span(pad_v, ohm, vddq, window=WINDOW):
    """Lowest and highest impedance with the pad from 0.2 to 0.8 VDDQ."""
    pad_v, ohm = _arrays(pad_v, ohm)
    low, high = window[0] * vddq, window[1] * vddq
    slack = EDGE_SLACK * vddq
    if pad_v.min() > low + slack or pad_v.max() < high - slack:
        raise ImpedanceError(f"the sweep covers {pad_v.min():.4g} to {pad_v.max():.4g} V, "
                             f"not {low:.4g} to {high:.4g} V")
    inside = (pad_v >= low - slack) & (pad_v <= high + slack)
    if np.count_nonzero(inside) < 2:
        raise ImpedanceError("fewer than two points of the sweep fall in the window")
    return float(ohm[inside].min()), float(ohm[inside].max())


def read_sweep(path, names):
    """Columns of a .dc table written with wr_singlescale and wr_vecnames."""
    try:
        _, data = channel.read_table(path, names)
    except channel.ChannelDataError as error:
        raise ImpedanceError(str(error)) from None
    return data


def figures(path, vddq):
    """pulldown and odt min and max from the char_z sweep table."""
    names = ["v(pad_pd)", "i(vsense_pd)", "v(pad_odt)", "i(vsense_odt)"]
    data = read_sweep(path, names)
    pulldown = pulldown_ohm(data["v(pad_pd)"], data["i(vsense_pd)"])
    odt = termination_ohm(data["v(pad_odt)"], data["i(vsense_odt)"], vddq)
    pd_min, pd_max = span(data["v(pad_pd)"], pulldown, vddq)
    odt_min, odt_max = span(data["v(pad_odt)"], odt, vddq)
    return {"pulldown_min_ohm": pd_min, "pulldown_max_ohm": pd_max,
            "odt_min_ohm": odt_min, "odt_max_ohm": odt_max}


def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise ImpedanceError("columns must be one-dimensional and of equal length")
    if len(arrays[0]) < 2:
        raise ImpedanceError("a sweep needs at least two points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ImpedanceError("the sweep holds non-finite values")
    return arrays
