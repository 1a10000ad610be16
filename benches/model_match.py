#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from calgray import model  # noqa: E402
from calgray.blocks import ramp  # noqa: E402
from calgray.blocks.characterise import characterise  # noqa: E402
from calgray.blocks.run import Run, SimulationError, cpu_seconds  # noqa: E402


def main():
    try:
        run = Run.from_environment()
        # The transistor ramp has no mismatch, so the model takes the
        # mismatch-free offsets and needs no seeds.
        blocks = characterise(run)
        start = cpu_seconds()
        converted = ramp.simulate(run)
        ramp_cpu = cpu_seconds() - start
        measured = ramp.transitions(converted, reference="source")
    except (SimulationError, ValueError, OSError) as error:
        raise SystemExit(f"model_match: {error}") from None

    # MODEL ON THE SAME INPUT
    # The model converts the ramp's own source levels at the same instants,
    # and its exact transitions come from DC inputs.
    parameters = blocks.parameters()
    parameters.save(run.folder / "parameters.json")
    exact = model.transitions(parameters)
    first, step = converted.source[0], converted.step
    source = lambda time: first + step * time / converted.period  # noqa: E731
    codes = model.convert(parameters, source, converted.codes.size)
    modelled = ramp.transitions(ramp.Ramp(converted.instants, converted.source, converted.source, codes,
                                          converted.vrefn, converted.vrefp, step, converted.period),
                                reference="source")

    # FIGURES
    lsb = float(np.mean(converted.vrefp - converted.vrefn)) / model.SEGMENTS
    error = (exact - measured) / lsb
    missing = np.flatnonzero(~np.isfinite(measured))
    if missing.size:
        raise SystemExit(f"model_match: the transistor ramp has no transition {', '.join(map(str, missing + 1))}")
    worst = int(np.argmax(np.abs(error)))
    print(f"transition_error_lsb = {abs(error[worst]):.4f}")
    print(f"transition_error_signed_lsb = {error[worst]:.4f}")
    print(f"transition_error_code = {worst + 1}")
    print(f"transition_error_mean_lsb = {np.mean(error):.4f}")
    print(f"resolution_lsb = {step / lsb / 2:.4f}")
    print(f"sampled_error_lsb = {np.nanmax(np.abs(modelled - measured)) / lsb:.4f}")
    print(f"sampled_code_mismatches = {int(np.count_nonzero(codes != converted.codes))}")
    print(f"ramp_reversals = {converted.reversals}")
    print(f"ramp_missing_codes = {converted.missing}")
    print(f"offset_nominal_tap1_mv = {blocks.offsets.nominal[0] * 1e3:.4f}")
    print(f"offset_nominal_tap31_mv = {blocks.offsets.nominal[1] * 1e3:.4f}")

    ideal = converted.vrefn.mean() + lsb * np.arange(1, model.SEGMENTS)
    table = np.column_stack([np.arange(1, model.SEGMENTS), measured, exact, modelled, ideal,
                             np.full(model.COMPARATORS, step / 2)])
    np.savetxt(run.folder / "transitions.csv", table, delimiter=",", fmt=["%d"] + ["%.7f"] * 5,
               header="code,transistor_v,model_v,model_sampled_v,ideal_v,half_step_v", comments="")
    for block, seconds in blocks.cpu.items():
        print(f"cpu_{block}_s = {seconds:.1f}")
    print(f"cpu_ramp_s = {ramp_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
