"""Model bench: the model's parameters from block simulations at this corner, then its SNDR."""

import json

import numpy as np

from model import blocks, pinzel_model


def main():
    setup = blocks.corner()
    params = blocks.parameters(setup)
    (setup["folder"] / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    print("thresholds_mv " + " ".join(f"{1e3 * value:.3f}" for value in params["thresholds"]))
    print("kick_mv " + " ".join(f"{1e3 * value:.3f}" for value in params["kick"]))
    print("memory_shifts_mv " + " ".join(f"{1e3 * value:.3f}" for value in params["memory_shifts"]))
    scalars = {
        "gain_lclk": params["gain_lclk"],
        "injection_mv": 1e3 * params["injection"],
        "offset_sigma_mv": 1e3 * params["offset_sigma"],
        "noise_rms_mv": 1e3 * params["noise_rms"],
        "input_gain": params["input_gain"],
        "input_delay_ns": 1e9 * params["input_delay"],
        "tau_latch_ps": 1e12 * params["tau_latch"],
        "time_to_register_ns": 1e9 * params["time_to_register"],
        "kick_worst_lsb": float(np.max(np.abs(params["kick"]))) / params["lsb"],
    }
    for name, value in scalars.items():
        print(f"{name} = {value:.6g}")
    pinzel_model.print_figures(params)


if __name__ == "__main__":
    main()
