#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_pulse.py  plots the output current of the channel bench
# ----------------------------------------------------------------------------
"""Plot the biphasic output current from the waveforms of the channel bench."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import iout_of, need, read_waves  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_pulse.py WAVES.txt OUT.png")
    waves = read_waves(argv[1])
    time, current = need(waves, "time"), iout_of(waves)
    figure, axes = plt.subplots(figsize=(6, 2.6), dpi=100)
    axes.plot(time * 1e6, current * 1e6, linewidth=1.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("cathodic current (uA)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"{argv[2]} written from {argv[1]}")


if __name__ == "__main__":
    main(sys.argv)
