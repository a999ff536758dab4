#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Block runs, then linearity and yield of the line model
# ----------------------------------------------------------------------------
"""Every parameter of the model comes from the block runs of this bench at
this corner. The mismatch sigmas come from copies of the stage and latch in
a run of their own, with the kit's mismatch sections in place of the nominal
ones that signoff's header selects for this row.

Between two shots the loop runs on, so each shot sees its own dither state,
and the stop spreads with the photon time. The spread is that of a laser
pulse of 1 ns FWHM, 425 ps rms, beside which the SPAD's own jitter of a few
tens of picoseconds is left out. It is this spread that averages the code
steps. Every target takes the same 1024 photon offsets, because otherwise
the noise of each mean, 425 ps / 32 or 0.085 LSB rms, would stand in the INL
as 0.2 LSB over 128 targets. That noise is printed beside the figure.
"""

import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import column, line_blocks  # noqa: E402
from benches.spice import run_bench, run_deck, values  # noqa: E402
from measure.linearity import MeasureError, dnl_inl_from_histogram, read_histogram, worst  # noqa: E402
from measure.model_figures import (averaged_inl, fold, follower, passing_share, pump_steps,  # noqa: E402
                                   read_columns, seed_linearity, table_vbias)

MISMATCH_COPIES = 16
SEED = 1
SWEEP_SEEDS = 128
STOPS_PER_LSB = 32
AVERAGE_TARGETS = 128
AVERAGE_SHOTS = 1024
SLOTS_BETWEEN = 64                # a 2 us frame less the 1.3 us conversion window
PHOTON_SPREAD = 425.0             # ps rms
DNL_LIMIT = 0.6
INL_LIMIT = 1.0
DNL_STRETCH = 0.3


def loop_blocks(run, vbias):
    """Follower and pump about the loop node that gives the vbias."""
    vloop, gain, tau = follower(values(run_deck(run["folder"], "follower", line_blocks.follower_deck(run, vbias))))
    up, down = pump_steps(values(run_deck(run["folder"], "pump", line_blocks.pump_deck(run, vloop))), vloop)
    return {"vloop": vloop, "gain": gain, "tau": tau, "up": up, "down": down}


def latches(run, vbias):
    """Nominal thresholds, then the spread of copies about them."""
    threshold, threshold_last = line_blocks.nominal_latches(run, vbias)
    thresholds, shrinks = line_blocks.mismatch_copies(run, vbias, MISMATCH_COPIES, threshold, threshold_last)
    return threshold, threshold_last, thresholds, shrinks


def main():
    run = column.environment()
    period = run["period"] * 1e12
    rows = line_blocks.stage_table(run)
    vbias = table_vbias(rows, period / line_blocks.STAGES)

    # block runs at the lock estimate
    with ThreadPoolExecutor(max_workers=3) as pool:
        generator = pool.submit(line_blocks.generator, run, vbias)
        copies = pool.submit(latches, run, vbias)
        loop = pool.submit(loop_blocks, run, vbias)
        offset, capture = generator.result()
        threshold, threshold_last, spread_thresholds, spread_shrinks = copies.result()
        loop = loop.result()

    # Threshold spread from the copies of tap_latch only, the last copy being
    # the set-dominant latch.
    threshold_sigma = statistics.stdev(spread_thresholds[:-1])
    shrink_sigma = statistics.stdev(spread_shrinks)

    settings = {
        "period_ps": period, "offset_ps": offset, "capture_ps": capture,
        "threshold_ps": threshold, "threshold_last_ps": threshold_last,
        "pump_up_v": loop["up"], "pump_down_v": loop["down"],
        "follower_gain": loop["gain"], "follower_tau_ps": loop["tau"],
        "shrink_sigma_ps": shrink_sigma, "threshold_sigma_ps": threshold_sigma,
        "idle_shift_ps": 0.0, "seed": SEED, "sweep_seeds": SWEEP_SEEDS,
        "stops_per_lsb": STOPS_PER_LSB, "average_targets": AVERAGE_TARGETS,
        "average_shots": AVERAGE_SHOTS, "slots_between": SLOTS_BETWEEN,
        "photon_spread_ps": PHOTON_SPREAD,
    }
    found = values(line_blocks.run_model(run, "model_tb", rows, settings))
    if found.get("model_done") != [1.0]:
        raise MeasureError("the model run did not finish")
    folder = run["folder"]

    # code density
    counts = read_histogram(folder / "density.txt")
    full_dnl, full_inl = dnl_inl_from_histogram(counts[1:-1])
    fine_dnl, fine_inl = dnl_inl_from_histogram(fold(counts))

    # averaging
    averaged = read_columns(folder / "averaged.txt", 2)
    if len(averaged) != AVERAGE_TARGETS:
        raise MeasureError(f"{len(averaged)} averaged targets, {AVERAGE_TARGETS} expected")
    inl_averaged = averaged_inl([row[0] for row in averaged], [row[1] for row in averaged])

    # seed sweep
    draws = read_columns(folder / "seeds.txt", 1 + line_blocks.STAGES)
    if len(draws) != SWEEP_SEEDS:
        raise MeasureError(f"{len(draws)} seeds, {SWEEP_SEEDS} expected")
    linearity = [seed_linearity(draw[1:], capture, period) for draw in draws]
    dnls = [dnl for dnl, _ in linearity]
    inls = [inl for _, inl in linearity]
    passing = sum(1 for dnl, inl in linearity if dnl <= DNL_LIMIT and inl <= INL_LIMIT) / len(linearity)

    print(f"inl_avg_lsb = {inl_averaged:.4f}")
    print(f"model_avg_noise_lsb = {PHOTON_SPREAD / (period / 32) / AVERAGE_SHOTS ** 0.5:.4f}")
    print(f"model_dnl_lsb = {worst(fine_dnl):.4f}")
    print(f"model_inl_lsb = {worst(fine_inl):.4f}")
    print(f"model_full_dnl_lsb = {worst(full_dnl):.4f}")
    print(f"model_full_inl_lsb = {worst(full_inl):.4f}")
    print(f"model_dither_ps = {found['dither_ps'][-1]:.3f}")
    print(f"model_yield = {passing:.4f}")
    print(f"model_yield_dnl_stretch = {passing_share(dnls, DNL_STRETCH):.4f}")
    print(f"model_seed_dnl_max_lsb = {max(dnls):.4f}")
    print(f"model_seed_inl_max_lsb = {max(inls):.4f}")
    print(f"model_seeds = {len(linearity)}")
    print(f"model_vbias_lock_v = {found['vbias_lock_v'][-1]:.5f}")
    print(f"model_delta_ps = {offset - threshold_last:.2f}")
    print(f"block_offset_ps = {offset:.2f}")
    print(f"block_capture_ps = {capture:.1f}")
    print(f"block_threshold_ps = {threshold:.2f}")
    print(f"block_threshold_last_ps = {threshold_last:.2f}")
    print(f"block_threshold_sigma_ps = {threshold_sigma:.2f}")
    print(f"block_shrink_sigma_ps = {shrink_sigma:.2f}")
    print(f"block_pump_up_mv = {loop['up'] * 1e3:.4f}")
    print(f"block_pump_down_mv = {loop['down'] * 1e3:.4f}")
    print(f"block_follower_gain = {loop['gain']:.4f}")
    print(f"block_follower_tau_ps = {loop['tau']:.1f}")
    print(f"block_vloop_v = {loop['vloop']:.4f}")
    return 0


if __name__ == "__main__":
    run_bench("model", main)
