"""Agree bench: the converter's fifteen transition levels on transistors against the model's, at one corner.

The transistor levels come from successive approximations on the whole converter, split over runs side by
side; the model's come from its block simulations at the same corner.
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import blocks, pinzel_model

# three runs of five transitions each, side by side
PARTS = [(1, 5), (6, 10), (11, 15)]


def search(first, last, setup):
    """Transition levels first to last of the converter, in volts at its differential input."""
    folder = setup["folder"] / f"agree_{first}_{last}"
    found, _ = blocks.simulate("agree.sp", folder, setup, {"first": first, "last": last})
    where = folder / "run.log"
    late, unsettled = blocks.needed(found, ["late_pauses", "unsettled_decisions"], where)
    if late != 0:
        raise blocks.SimulationError(f"{where}: the transient paused away from its instant {late:g} times")
    return blocks.needed(found, [f"level_{j}" for j in range(first, last + 1)], where), unsettled


def main():
    setup = blocks.corner()
    with ThreadPoolExecutor(max_workers=len(PARTS) + 1) as pool:
        searches = [pool.submit(search, first, last, setup) for first, last in PARTS]
        model_run = pool.submit(blocks.parameters, setup)
        parts = [run.result() for run in searches]
        params = model_run.result()

    measured = np.concatenate([levels for levels, _ in parts])
    modelled = pinzel_model.transition_levels(params)
    error = pinzel_model.transition_error_lsb(modelled, measured, params["lsb"])
    print("transistor_levels_mv " + " ".join(f"{1e3 * level:.2f}" for level in measured))
    print("model_levels_mv " + " ".join(f"{1e3 * level:.2f}" for level in modelled))
    print(f"unsettled_decisions = {sum(unsettled for _, unsettled in parts):g}")
    print(f"transition_error_lsb = {error:.6g}")


if __name__ == "__main__":
    main()
