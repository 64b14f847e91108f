"""Statistical eye of the model and the timing margin at a bit error rate"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

LEGS = 6
ODT_LEGS = 4
RJ_PS = 0.8
NOISE_V = 2e-3
BER = 1e-12
PHASE_STEP_PS = 0.5
BIN_V = 0.05e-3
# A cursor below this adds less than the bin to the sum and is left out.
SMALLEST_V = 1e-6


class StatEyeError(ValueError):
    pass


def nearest_code(table, g_s):
    return int(np.argmin(np.abs(np.asarray(table) - g_s)))


def swing_scale(values, code_pd, code_pu):
    """POD divider at the codes against that at the codes nearest the ZQ reference."""
    def swing(pd, pu):
        drive = LEGS * values["leg_pd_g_s"][pd]
        odt = ODT_LEGS * values["leg_pu_g_s"][pu]
        return values["vdd_v"][0] * drive / (drive + odt)
    g_ref = 1.0 / values["zq_ref_ohm"][0]
    nominal = swing(nearest_code(values["leg_pd_g_s"], g_ref), nearest_code(values["leg_pu_g_s"], g_ref))
    return swing(code_pd, code_pu) / nominal


def table_at(table, step_ps, age_ps):
    """A pulse table at each age, zero before the launch and past its end, as the model reads it."""
    table = np.asarray(table)
    position = np.asarray(age_ps) / step_ps
    k = np.floor(position).astype(int)
    inside = (k >= 0) & (k + 1 < len(table))
    k = np.clip(k, 0, len(table) - 2)
    fraction = position - k
    return np.where(inside, table[k] + fraction * (table[k + 1] - table[k]), 0.0)


def cursors(table, step_ps, ui_ps, phase_ps, legs_on_tap, scale):
    """Each launched bit's part of the voltage at phase_ps after the launch of bit 0.

    With d_n = 1 for a low bit, the model's share of bit n is
    ((6 - m) d_n + m (1 - d_(n-1))) / 6, so the voltage is a constant plus
    sum_n d_n c_n with c_n = s ((6 - m) q_n - m q_(n+1)) / 6, q_n the table at
    the age of bit n. Returns the bit numbers, c_n and the constant.
    """
    span = len(table) * step_ps
    first = int(math.floor((phase_ps - span) / ui_ps)) - 1
    last = int(math.floor(phase_ps / ui_ps)) + 1
    n = np.arange(first, last + 1)
    q = table_at(table, step_ps, phase_ps - n * ui_ps)
    following = np.append(q[1:], 0.0)
    c = scale * ((LEGS - legs_on_tap) * q - legs_on_tap * following) / LEGS
    constant = scale * legs_on_tap * float(np.sum(q)) / LEGS
    return n, c, constant


def spread(coefficients, bin_v):
    """Distribution of the sum of independent equiprobable 0 or c terms, on bins of bin_v from its lowest value."""
    coefficients = [c for c in coefficients if abs(c) >= SMALLEST_V]
    # Each shift is rounded on its own, so the ends get one bin a term to spare.
    pad = len(coefficients) + 1
    low = sum(c for c in coefficients if c < 0) - pad * bin_v
    high = sum(c for c in coefficients if c > 0) + pad * bin_v
    pdf = np.zeros(int(round((high - low) / bin_v)) + 1)
    start = int(round(-low / bin_v))
    pdf[start] = 1.0
    for c in coefficients:
        shift = int(round(c / bin_v))
        moved = np.roll(pdf, shift)
        pdf = 0.5 * (pdf + moved)
    return low, pdf


def gaussian(sigma, step, reach=8.0):
    x = np.arange(-math.ceil(reach * sigma / step), math.ceil(reach * sigma / step) + 1) * step
    kernel = np.exp(-0.5 * (x / sigma) ** 2)
    return kernel / kernel.sum()


def tail_above(low, pdf, bin_v, level):
    """Probability that a sample of the distribution lies above level."""
    index = int(math.floor((level - low) / bin_v)) + 1
    return float(pdf[max(index, 0):].sum())


def tail_below(low, pdf, bin_v, level):
    """Probability that a sample lies at or below level, summed from the low end so that no rounding floor hides it."""
    index = int(math.floor((level - low) / bin_v)) + 1
    return float(pdf[:max(index, 0)].sum())


def error_rate(values, phase_ps, threshold_v, legs_on_tap, scale, neighbours=(True, True),
               noise_v=NOISE_V, bin_v=BIN_V):
    """Bit error rate of the victim at one sampling phase, noise included, jitter not."""
    ui_ps = values["ui_ps"][0]
    step_ps = values["pulse_step_ps"][0]
    n, c, constant = cursors(values["pulse_v"], step_ps, ui_ps, phase_ps, legs_on_tap, scale)
    main = float(c[n == 0][0])
    others = list(c[n != 0])
    for table, present in zip(("xtalk_near_v", "xtalk_far_v"), neighbours):
        if present:
            _, cx, cx_constant = cursors(values[table], step_ps, ui_ps, phase_ps, legs_on_tap, scale)
            others += list(cx)
            constant += cx_constant
    low, pdf = spread(others, bin_v)
    if noise_v > 0:
        pdf = np.convolve(pdf, gaussian(noise_v, bin_v))
        low -= (len(gaussian(noise_v, bin_v)) - 1) // 2 * bin_v
    base = values["high_v"][0] + constant + low
    pdf = np.clip(pdf, 0.0, None)

    # a high bit (d = 0) fails below the threshold, a low bit (d = 1) above it
    high_fails = tail_below(base, pdf, bin_v, threshold_v)
    low_fails = tail_above(base + main, pdf, bin_v, threshold_v)
    return 0.5 * (high_fails + low_fails)


def main_lobe_centre(values):
    """Middle of the run of the pulse table below half its lowest value, in ps after the launch.

    The eye of the bit lies within half a UI of it, so a UI of phases centred
    there holds the whole eye and wraps at its crossings.
    """
    pulse = np.asarray(values["pulse_v"])
    lowest = int(np.argmin(pulse))
    if not pulse[lowest] < 0:
        raise StatEyeError("the pulse table never falls below zero")
    half = pulse < pulse[lowest] / 2
    start = end = lowest
    while start > 0 and half[start - 1]:
        start -= 1
    while end + 1 < len(pulse) and half[end + 1]:
        end += 1
    return 0.5 * (start + end) * values["pulse_step_ps"][0]


def deterministic_jitter_ps(values, delay_code):
    """Peak-to-peak deterministic jitter: the serializer's measured jitter, its duty-cycle error
    included, and the strobe path's duty-cycle error at the bit's delay code."""
    for name in ("ser_jitter_pp_ps", "strobe_even_ps", "strobe_odd_ps"):
        if name not in values:
            raise StatEyeError(f"the parameters hold no {name}")
    if not 0 <= delay_code < len(values["strobe_even_ps"]):
        raise StatEyeError(f"no delay code {delay_code} in the strobe tables")
    strobe_dcd = values["strobe_odd_ps"][delay_code] - values["strobe_even_ps"][delay_code]
    return values["ser_jitter_pp_ps"][0] + abs(strobe_dcd)


def margin(values, threshold_v, legs_on_tap, scale, ber=BER, rj_ps=RJ_PS, noise_v=NOISE_V,
           neighbours=(True, True), step_ps=PHASE_STEP_PS, dj_ps=0.0):
    """Width in UI of the widest run of sampling phases whose error rate, jitter included, is at most ber.

    The jitter is random (a Gaussian of rj_ps rms) and deterministic (dual Dirac,
    half the time dj_ps / 2 early and half the time as late).
    """
    for name in ("ui_ps", "pulse_step_ps", "high_v", "pulse_v", "xtalk_near_v", "xtalk_far_v"):
        if name not in values:
            raise StatEyeError(f"the parameters hold no {name}")
    ui_ps = values["ui_ps"][0]
    count = int(round(ui_ps / step_ps))
    phases = main_lobe_centre(values) - ui_ps / 2 + np.arange(count) * (ui_ps / count)
    rates = np.array([error_rate(values, p, threshold_v, legs_on_tap, scale, neighbours, noise_v)
                      for p in phases])

    # The error rate repeats every UI, so jitter folds it circularly.
    if rj_ps > 0:
        kernel = gaussian(rj_ps, ui_ps / count)
        reach = (len(kernel) - 1) // 2
        padded = np.concatenate([rates[-reach:], rates, rates[:reach]])
        rates = np.convolve(padded, kernel, mode="valid")
    if dj_ps < 0:
        raise StatEyeError(f"deterministic jitter of {dj_ps} ps")
    if dj_ps > 0:
        shift = dj_ps / 2 / (ui_ps / count)
        rates = 0.5 * (circular_shift(rates, shift) + circular_shift(rates, -shift))
    good = rates <= ber
    if good.all():
        return 1.0, rates
    if not good.any():
        return 0.0, rates
    start = int(np.argmin(good))
    run = best = 0
    for k in range(count):
        if good[(start + k) % count]:
            run += 1
            best = max(best, run)
        else:
            run = 0
    return best / count, rates


def circular_shift(rates, shift):
    """rates moved by a fractional number of phase steps, wrapping at the UI, by linear interpolation."""
    count = len(rates)
    position = (np.arange(count) - shift) % count
    low = np.floor(position).astype(int)
    fraction = position - low
    return (1 - fraction) * rates[low] + fraction * rates[(low + 1) % count]


def lane_margin(params_path, code_pd, code_pu, vref_code, tap, delay_code):
    """Estimated margin of the lane's bit, which has both neighbours, at its trained codes."""
    from fundq import characterise
    values = characterise.read(params_path)
    scale = swing_scale(values, code_pd, code_pu)
    threshold = values["vref_v"][vref_code]
    dj_ps = deterministic_jitter_ps(values, delay_code)
    width, _ = margin(values, threshold, tap, scale, dj_ps=dj_ps)
    return {"margin_1e12_ui": width, "margin_dj_ps": dj_ps}


def main():
    parser = argparse.ArgumentParser(description="statistical eye of the model: timing margin at 1e-12")
    parser.add_argument("params")
    parser.add_argument("--code-pd", type=int, required=True)
    parser.add_argument("--code-pu", type=int, required=True)
    parser.add_argument("--vref-code", type=int, required=True)
    parser.add_argument("--tap", type=int, default=1)
    parser.add_argument("--delay-code", type=int, required=True)
    args = parser.parse_args()
    try:
        found = lane_margin(args.params, args.code_pd, args.code_pu, args.vref_code, args.tap, args.delay_code)
    except (StatEyeError, ValueError) as error:
        print(f"stateye: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
