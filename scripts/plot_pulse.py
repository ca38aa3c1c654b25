"""Plot the drive burst and its demodulated envelope."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from scripts import envelope


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plot a burst record and its envelope")
    parser.add_argument("record")
    parser.add_argument("output")
    envelope.add_timeline_options(parser)
    parser.add_argument("--title", default="", help="title, followed by the LO frequency of the run")
    options = parser.parse_args(arguments)

    try:
        flo, lo_start, leakage_window = envelope.resolve_timeline(options)
        time, (signal, _, _) = envelope.load_columns(options.record, 3)
        pulses, _ = envelope.measure_pulses(time, signal, flo, lo_start, leakage_window)
        grid, baseband = envelope.demodulate(time, signal, flo, lo_start)
    except envelope.MeasurementError as error:
        print(f"plot_pulse: error: {error}", file=sys.stderr)
        return 1
    quiet = (grid > leakage_window[0]) & (grid < leakage_window[1])
    amplitude = np.abs(baseband - np.mean(baseband[quiet]))

    # draw the burst with its envelope and the fitted ideal pulses
    figure, axis = plot.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(1e9 * time, 1e3 * signal, color="0.6", linewidth=0.4, label="rf_out")
    axis.plot(1e9 * grid, 1e3 * amplitude, color="tab:blue", linewidth=1.2, label="envelope")
    for name, pulse in pulses.items():
        # draw each ideal over its own span only, so the line does not run along zero between pulses
        span = np.abs(grid - pulse["centre"]) < envelope.PULSE_LENGTH / 2
        ideal = np.where(span, pulse["peak"] * envelope.raised_cosine(grid, pulse["centre"]), np.nan)
        axis.plot(1e9 * grid, 1e3 * ideal, "--", color="tab:orange", linewidth=1.0,
                  label="ideal raised cosine" if name == "x" else None)
        axis.annotate(f"{name.upper()}: {pulse['error_pct']:.2f} %", (1e9 * pulse["centre"], 1e3 * pulse["peak"] * 1.08),
                      ha="center")
    start = min(pulse["centre"] for pulse in pulses.values()) - 20e-9
    end = max(pulse["centre"] for pulse in pulses.values()) + 20e-9
    axis.set_xlim(1e9 * start, 1e9 * end)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage into 50 ohm (mV)")
    title = f"{options.title}, {flo / 1e9:.3g} GHz LO" if options.title else f"{flo / 1e9:.3g} GHz LO"
    axis.set_title(title, fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output)
    print(f"plot_pulse: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
