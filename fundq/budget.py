"""channel loss, pulse check and FFE tap"""

import sys
from pathlib import Path

import numpy as np

from fundq import channel, plotfile, spice

PULSE_DECK = spice.ROOT / "benches" / "channel_pulse.sp"
PULSE_DATA = "channel_pulse.txt"
PLOT = spice.ROOT / "doc" / "channel_loss.png"

UI = 1 / 12e9
DRIVE_OHM = 40.0
ODT_OHM = 60.0
PAD_F = 200e-15
LEGS = 6
TAPS = (0, 1, 2)

# slow corner of the eye estimate
SLOW_VDDQ = 0.665
SLOW_CSCALE = 1.2

# The transient and the FFT of the same S-parameters must agree within this
# share of the far-end pulse peak.
PULSE_TOLERANCE = 0.03

# cursors after the main one, enough for the line's reflections to die out
POST_CURSORS = 40
PRE_CURSORS = 3


class BudgetError(RuntimeError):
    pass


def terminations(cpad, drive_ohm=DRIVE_OHM, odt_ohm=ODT_OHM):
    """Resistance and pad capacitance at each channel port."""
    resistance = np.array([drive_ohm if port.endswith("_n") else odt_ohm for port in channel.PORTS])
    capacitance = np.full(len(channel.PORTS), cpad)
    return resistance, capacitance


def terminated_transfer(frequency, y, source, resistance, capacitance):
    """Port voltages for 1 V behind the source port's resistance, the other ports quiet.

    y holds the network's admittance matrices, one a frequency. Every port is
    loaded by its own resistance in parallel with its pad.
    """
    omega = 2 * np.pi * np.asarray(frequency)
    load = 1 / resistance[None, :] + 1j * omega[:, None] * capacitance[None, :]
    system = y + np.einsum("fi,ij->fij", load, np.eye(len(resistance)))
    current = np.zeros((len(omega), len(resistance), 1), dtype=complex)
    current[:, source, 0] = 1 / resistance[source]
    return np.linalg.solve(system, current)[:, :, 0]


def on_fft_grid(frequency, samples, step):
    """Index of each sweep point on the FFT grid of samples points at step seconds."""
    spacing = 1 / (samples * step)
    index = np.rint(frequency / spacing).astype(int)
    if np.any(np.abs(index * spacing - frequency) > 1e-6 * spacing) or np.any(np.diff(index) != 1):
        raise BudgetError(f"the sweep is not a uniform grid of {spacing / 1e6:g} MHz from its first point")
    if index[-1] >= samples // 2:
        raise BudgetError("the sweep reaches beyond the FFT's Nyquist frequency")
    return index


def filter_waveform(waveform, step, frequency, transfer):
    """Response of the sampled waveform through transfer (complex, on the sweep points).

    The period is the inverse of the sweep's spacing. DC takes the real part of
    the lowest point, and the response above the sweep is taken as zero.
    """
    spacing = frequency[1] - frequency[0]
    samples = int(round(1 / (spacing * step)))
    if samples < len(waveform):
        raise BudgetError("the waveform is longer than the sweep's period")
    index = on_fft_grid(frequency, samples, step)
    if index[0] != 1:
        raise BudgetError("the sweep must start one spacing above DC")
    padded = np.zeros(samples)
    padded[:len(waveform)] = waveform
    spectrum = np.fft.rfft(padded)
    full = np.zeros(len(spectrum), dtype=complex)
    full[index] = transfer
    full[0] = transfer[0].real
    return np.fft.irfft(spectrum * full, samples)


def pulse_check(network, folder, corner):
    """Largest difference between the transient's far-end pulse and the FFT's, in volts."""
    corner = channel.as_corner(corner)
    (Path(folder) / PULSE_DATA).unlink(missing_ok=True)
    spice.log(f"budget: pulse transient at {corner.name}")
    figures = spice.run(PULSE_DECK, folder, expect=("pulse_far_peak_mv",))
    names = ["v(source)", "v(dq1_f)", "v(dq0_f)", "v(dq2_f)"]
    time, data = channel.read_table(Path(folder) / PULSE_DATA, names)
    step = np.median(np.diff(time))
    if np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise BudgetError("the pulse table is not on a uniform time grid")

    cpad = PAD_F * corner.params.get("cscale", 1.0)
    resistance, capacitance = terminations(cpad)
    transfer = terminated_transfer(network.f, network.y, channel.PORTS.index("dq1_n"),
                                   resistance, capacitance)
    source = data["v(source)"] - data["v(source)"][0]
    result = {}
    for port in ("dq1_f", "dq0_f", "dq2_f"):
        simulated = data[f"v({port})"] - data[f"v({port})"][0]
        predicted = filter_waveform(source, step, network.f,
                                    transfer[:, channel.PORTS.index(port)])[:len(simulated)]
        result[port] = (simulated, predicted)
    peak = np.max(np.abs(result["dq1_f"][0]))
    if not abs(peak * 1e3 - figures["pulse_far_peak_mv"]) < 0.02 * figures["pulse_far_peak_mv"]:
        raise BudgetError(f"far-end pulse peak {peak * 1e3:.1f} mV in the table against "
                          f"{figures['pulse_far_peak_mv']:.1f} mV from the deck")
    difference = max(np.max(np.abs(sim - fft)) for sim, fft in result.values())
    return difference, peak, source / np.min(source), step


def cursors(response, step, phase, pre=PRE_CURSORS, post=POST_CURSORS):
    """Samples of response at phase + k UI, k from -pre to post."""
    time = np.arange(len(response)) * step
    offsets = np.arange(-pre, post + 1) * UI
    return np.interp(phase + offsets, time, response, left=0.0, right=0.0)


def peak_distortion(main, aggressors, step, phases):
    """Worst-case eye of 0/1 data by peak distortion at each sampling phase.

    main is the victim's bit response and aggressors the neighbours' bit
    responses at the victim's far end, all relative to the all-zero level.
    Returns the top and bottom of the eye at each phase.
    """
    top = np.empty(len(phases))
    bottom = np.empty(len(phases))
    for index, phase in enumerate(phases):
        victim = cursors(main, step, phase)
        others = [np.delete(victim, PRE_CURSORS)] + [cursors(response, step, phase)
                                                      for response in aggressors]
        top[index] = victim[PRE_CURSORS] + sum(np.sum(np.minimum(values, 0)) for values in others)
        bottom[index] = sum(np.sum(np.maximum(values, 0)) for values in others)
    return top, bottom


def eye_terms(main, aggressors, step, phase):
    """Main cursor, ISI and crosstalk at one phase; the eye height is the first less the others."""
    victim = cursors(main, step, phase)
    isi = np.sum(np.abs(np.delete(victim, PRE_CURSORS)))
    crosstalk = sum(np.sum(np.abs(cursors(response, step, phase))) for response in aggressors)
    return victim[PRE_CURSORS], isi, crosstalk


def eye_width(top, bottom, step):
    """Widest run of phases that stays open at one threshold, and that threshold."""
    best, level = 0, None
    for threshold in np.linspace(np.min(bottom), np.max(top), 201):
        run = longest = 0
        for is_open in (bottom < threshold) & (top > threshold):
            run = run + 1 if is_open else 0
            longest = max(longest, run)
        if longest > best:
            best, level = longest, threshold
    return best * step, level


def tap_response(unit, step, legs_on_tap, vddq):
    """Bit response with legs_on_tap of the driving legs carrying the inverse previous bit."""
    delayed = np.interp(np.arange(len(unit)) - UI / step, np.arange(len(unit)), unit,
                        left=0.0, right=0.0)
    return vddq * ((LEGS - legs_on_tap) / LEGS * unit - legs_on_tap / LEGS * delayed)


def eye_estimates(network, unit_source, step, vddq=SLOW_VDDQ, cscale=SLOW_CSCALE, taps=TAPS):
    """Peak-distortion eye at the far-end pad for each tap setting."""
    resistance, capacitance = terminations(PAD_F * cscale)
    far = channel.PORTS.index("dq1_f")
    responses = {}
    for name in ("dq1", "dq0", "dq2"):
        transfer = terminated_transfer(network.f, network.y, channel.PORTS.index(f"{name}_n"),
                                       resistance, capacitance)[:, far]
        responses[name] = filter_waveform(unit_source, step, network.f, transfer)
    dc_gain = terminated_transfer(network.f[:1], network.y[:1], channel.PORTS.index("dq1_n"),
                                  resistance, capacitance)[0, far].real

    peak_time = np.argmax(responses["dq1"]) * step
    phases = peak_time + np.arange(-UI / 2, UI / 2, step)
    results = []
    for legs in taps:
        main = tap_response(responses["dq1"], step, legs, vddq)
        aggressors = [tap_response(responses[name], step, legs, vddq) for name in ("dq0", "dq2")]
        top, bottom = peak_distortion(main, aggressors, step, phases)
        best = int(np.argmax(top - bottom))
        cursor, isi, crosstalk = eye_terms(main, aggressors, step, phases[best])
        width, _ = eye_width(top, bottom, step)
        base = vddq * (1 - (LEGS - legs) / LEGS * dc_gain)
        results.append({"legs": legs, "height": top[best] - bottom[best], "cursor": cursor,
                        "isi": isi, "crosstalk": crosstalk, "width": width,
                        "centre": base + (top[best] + bottom[best]) / 2})
    return results


def best_tap(results):
    """The setting with the largest eye height; the fewer legs win a tie."""
    return max(results, key=lambda result: (result["height"], -result["legs"]))


def save_plot(network, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    frequency = network.f / 1e9
    keep = frequency <= 20
    far = channel.PORTS.index("dq1_f")
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for source, label, style in (("dq1_n", "victim dq1, insertion loss", "-"),
                                 ("dq0_n", "dq0 to dq1, far-end crosstalk", "--"),
                                 ("dq2_n", "dq2 to dq1, far-end crosstalk", ":")):
        trace = 20 * np.log10(np.abs(network.s[:, far, channel.PORTS.index(source)]))
        axis.plot(frequency[keep], trace[keep], style, label=label)
    axis.axvline(6, color="grey", linewidth=0.5)
    axis.set_xlim(0, 20)
    axis.set_ylim(-50, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("|S| (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    plotfile.save(figure, path)


def main():
    import argparse
    parser = argparse.ArgumentParser(description="channel loss, pulse check and FFE tap estimate")
    parser.add_argument("--corner", default=None, help="corner of the .ac run and the pulse check")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--plot", default=str(PLOT), help="channel-loss plot, empty for none")
    args = parser.parse_args()
    corner = spice.Corner(args.corner)
    folder = Path(args.dir or spice.ROOT / "build" / "runs" / f"budget.{corner.name}")

    try:
        network, deck_figures = channel.simulate(folder, corner)
        figures = channel.figures_from_network(network)
        channel.cross_check(figures, deck_figures)
        difference, peak, unit_source, step = pulse_check(network, folder, corner)
        results = eye_estimates(network, unit_source, step)
    except (spice.SimulationError, channel.ChannelDataError, BudgetError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    print("Channel ladder, ngspice .ac (schematic model of the board)")
    print(f"  insertion loss at 6 GHz        {figures['channel_loss_6ghz_db']:7.2f} dB")
    print(f"  far-end crosstalk dq0 at 6 GHz {figures['channel_xtalk_dq0_6ghz_db']:7.2f} dB")
    print(f"  far-end crosstalk dq2 at 6 GHz {figures['channel_xtalk_dq2_6ghz_db']:7.2f} dB")
    print(f"Pulse check at {corner.name}: transient against FFT of the same S-parameters")
    print(f"  far-end pulse peak             {peak * 1e3:7.1f} mV")
    print(f"  largest difference             {difference * 1e3:7.2f} mV")
    print(f"Eye estimates at the slow corner ({SLOW_VDDQ} V, {PAD_F * SLOW_CSCALE * 1e15:.0f} fF pads), "
          "model estimates by peak distortion, not transistor figures")
    print("  tap   cursor mV  ISI mV  crosstalk mV  height mV  width ps  width UI  centre mV")
    for result in results:
        print(f"  {result['legs']}/{LEGS} {result['cursor'] * 1e3:10.1f} {-result['isi'] * 1e3:7.1f}"
              f" {-result['crosstalk'] * 1e3:13.1f} {result['height'] * 1e3:10.1f}"
              f" {result['width'] * 1e12:9.1f} {result['width'] / UI:9.2f} {result['centre'] * 1e3:10.1f}")
    chosen = best_tap(results)
    print(f"  chosen tap: {chosen['legs']} of {LEGS} legs "
          f"(estimated eye {chosen['height'] * 1e3:.1f} mV, {chosen['width'] / UI:.2f} UI)")

    if args.plot:
        save_plot(network, args.plot)
        spice.log(f"budget: wrote {args.plot}")

    if not difference <= PULSE_TOLERANCE * peak:
        print(f"budget: pulse difference {difference * 1e3:.2f} mV exceeds "
              f"{PULSE_TOLERANCE:.0%} of the {peak * 1e3:.1f} mV peak", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
