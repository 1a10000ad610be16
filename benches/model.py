#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from calgray import model  # noqa: E402
from calgray.blocks import slice  # noqa: E402
from calgray.blocks.characterise import characterise  # noqa: E402
from calgray.blocks.run import Run, SimulationError, cpu_seconds  # noqa: E402

# eight mismatch runs of one slice give the offset sigma
SEEDS = tuple(range(1, 9))


def main():
    try:
        run = Run.from_environment()
        blocks = characterise(run, SEEDS)
    except (SimulationError, ValueError, OSError) as error:
        raise SystemExit(f"model: {error}") from None

    # BLOCK FIGURES
    for line in blocks.array.lines():
        print(line)
    amplifier = blocks.preamp
    print(f"preamp_gain = {amplifier.gain:.4f}")
    print(f"preamp_pole1_mhz = {amplifier.poles[0] * 1e-6:.1f}")
    print(f"preamp_pole2_mhz = {amplifier.poles[1] * 1e-6:.1f}")
    print(f"preamp_fit_error = {amplifier.fit_error:.4f}")
    print(f"preamp_bandwidth_mhz = {amplifier.bandwidth * 1e-6:.1f}")
    print(f"preamp_swing_v = {np.max(np.abs(amplifier.transfer_output)):.4f}")
    print(f"noise_input_uv = {amplifier.noise * 1e6:.2f}")
    print(f"noise_density_nv = {amplifier.noise_density * 1e9:.3f}")
    slice.print_offsets(blocks.offsets)
    slice.print_regeneration(blocks.regeneration)
    slice.print_kickback(blocks.kickback)
    print(f"input_source_ohm = {blocks.source_resistance:.3f}")

    # MODEL
    parameters = blocks.parameters()
    parameters.save(run.folder / "parameters.json")
    lsb = parameters.lsb
    print(f"metastable_window_v = {model.metastable_window(parameters):.3e}")
    shift = model.kickback(parameters, np.zeros(model.COMPARATORS))
    print(f"kickback_shift_tap16_mv = {shift[15] * 1e3:.4f}")
    sndr = model.sndr(parameters)
    nominal = model.sndr(parameters.without("offset", "noise"), draws=1)[0]
    print(f"sndr_db = {sndr.min():.3f}")
    print(f"sndr_mean_db = {sndr.mean():.3f}")
    print(f"sndr_best_db = {sndr.max():.3f}")
    print(f"sndr_worst_seed = {int(np.argmin(sndr)) + 1}")
    print(f"sndr_mismatch_free_db = {nominal:.3f}")
    print(f"input_mhz = {model.CYCLES / (model.SAMPLES * parameters.period) * 1e-6:.2f}")
    print(f"input_amplitude_lsb = {model.AMPLITUDE_LSB}")

    # BUDGET
    # each term alone over the ideal quantisation, in LSB squared of the pins' LSB
    quantisation, terms = model.budget(parameters)
    print(f"budget_quantisation_lsb2 = {quantisation:.5f}")
    for term, power in terms.items():
        print(f"budget_{term}_lsb2 = {power:.5f}")
    total = quantisation + sum(terms.values())
    print(f"budget_total_lsb2 = {total:.5f}")
    print(f"budget_sndr_db = {10 * np.log10((model.AMPLITUDE_LSB ** 2 / 2) / total):.3f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    for block, seconds in blocks.cpu.items():
        print(f"cpu_{block}_s = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
