"""Print and plot the code streams of one ramp run and one sine run of the whole converter.

Usage: python3 -m pinzel.plot RAMP_FOLDER SINE_FOLDER OUTPUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pinzel import measure, ramp, sine  # noqa: E402
from pinzel.conversions import PERIOD  # noqa: E402


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip())
    ramp_folder, sine_folder, output = (Path(argument) for argument in argv)

    ramp_vin, ramp_codes = ramp.conversions(ramp_folder)
    _, delay, sine_vin, sine_codes = sine.conversions(sine_folder)

    print("ramp codes  " + " ".join(map(str, ramp_codes)))
    print("sine codes  " + " ".join(map(str, sine_codes)))
    print("sine ideal  " + " ".join(map(str, measure.ideal_codes(sine_vin))))

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    left.step(1e3 * ramp_vin, measure.ideal_codes(ramp_vin), where="post", color="0.7", label="ideal quantiser")
    left.plot(1e3 * ramp_vin, ramp_codes, ".", markersize=3, label="pz_adc")
    left.set(xlabel="differential input (mV)", ylabel="code", title=f"ramp: {np.unique(ramp_codes).size} of 16 codes")
    left.legend(loc="upper left", fontsize=7)

    conversion = np.arange(sine_codes.size)
    right.plot(conversion, measure.ideal_codes(sine_vin), "s", color="0.7", markersize=5, label="ideal, delayed input")
    right.plot(conversion, sine_codes, ".", markersize=4, label="pz_adc")
    right.set(xlabel=f"conversion ({PERIOD * 1e9:g} ns each)", ylabel="code",
              title=f"60 MHz sine, tracking path delay {delay * 1e9:.3f} ns")
    right.legend(loc="upper right", fontsize=7)

    for axes in (left, right):
        axes.set_yticks(range(0, 16, 3))
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
