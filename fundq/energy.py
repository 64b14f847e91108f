"""Supply energy per bit"""

from dataclasses import dataclass

import numpy as np

# tolerance for a supply that takes back energy over the window
ABSORBED_LIMIT_PJ = 1e-3


class EnergyError(ValueError):
    pass


@dataclass
class Supply:
    """One supply source: its own voltage v(+) - v(-), its ngspice current i(NAME),
    and the number of bits that share it (16 for the strobe path)."""
    name: str
    v: object
    i: object
    share: int = 1


def delivered_energy_pj(t, v, i, t0, t1, name="supply"):
    """Energy a voltage source delivers between t0 and t1, in pJ.

    ngspice reports a source's current as flowing into its positive node, so a
    source that delivers power has a negative current, and the energy delivered
    is minus the integral of v * i. A source that takes back more than
    ABSORBED_LIMIT_PJ raises, because that means a reversed source or current.
    """
    t = np.asarray(t, dtype=float)
    v = np.broadcast_to(np.asarray(v, dtype=float), t.shape)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or i.shape != t.shape:
        raise EnergyError(f"{name}: time and current differ in shape ({t.shape} and {i.shape})")
    if len(t) < 2:
        raise EnergyError(f"{name}: fewer than two time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise EnergyError(f"{name}: waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise EnergyError(f"{name}: time runs backwards")
    if not t1 > t0:
        raise EnergyError(f"{name}: empty window {t0:.4g} to {t1:.4g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise EnergyError(f"{name}: window {t0:.4g} to {t1:.4g} s reaches outside the "
                          f"waveform ({t[0]:.4g} to {t[-1]:.4g} s)")

    # power delivered, cut to the window
    power = -v * i
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)) * 1e12

    if energy < -ABSORBED_LIMIT_PJ:
        raise EnergyError(f"{name}: takes back {-energy:.4g} pJ, so its voltage or current "
                          f"sign is reversed")
    return energy


def energy_pj_per_bit(t, v, i, t0, t1, bits, name="supply"):
    if not bits > 0:
        raise EnergyError(f"{name}: {bits} bits in the window")
    return delivered_energy_pj(t, v, i, t0, t1, name) / bits


def total_pj_per_bit(t, supplies, t0, t1, bits):
    """Sum over supplies of each one's energy per bit, a shared one divided by its share."""
    if not supplies:
        raise EnergyError("no supply given")
    names = [supply.name for supply in supplies]
    if len(set(names)) != len(names):
        raise EnergyError(f"a supply is listed twice: {', '.join(names)}")
    total = 0.0
    for supply in supplies:
        if not (isinstance(supply.share, int) and supply.share >= 1):
            raise EnergyError(f"{supply.name}: share {supply.share!r} must be a whole number of bits")
        total += energy_pj_per_bit(t, supply.v, supply.i, t0, t1, bits, supply.name) / supply.share
    return total
