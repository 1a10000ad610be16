from dataclasses import dataclass, field

from calgray import model
from calgray.blocks import ladder, preamp, slice
from calgray.blocks.run import FIXTURE, SimulationError, cpu_seconds


@dataclass
class Blocks:
    array: ladder.ArrayFigures
    preamp: preamp.PreampFigures
    regeneration: slice.Regeneration
    kickback: slice.Kickback
    offsets: slice.Offsets
    source_resistance: float     # Ohm, the input source in the converter's fixture
    cpu: dict = field(default_factory=dict)  # s, each block's simulations and their reading

    def parameters(self):
        array, amplifier, latch = self.array, self.preamp, self.regeneration
        sigma = self.offsets.sigma if self.offsets.sigma is not None else 0.0
        return model.Parameters(
            ladder=model.Ladder(array.vrefn, array.vrefp, array.taps, array.segment_resistance,
                                array.source_resistance, array.slope_coupling, array.level_coupling,
                                array.coupling_constant),
            input=model.Input(self.source_resistance, array.input_levels, array.input_capacitance),
            preamp=model.Preamp(amplifier.gain, tuple(amplifier.poles), amplifier.transfer_input,
                                amplifier.transfer_output),
            latch=model.Latch(latch.tau, latch.reference_overdrive, latch.reference_time, latch.deadline),
            comparator=model.Comparator(tuple(self.offsets.nominal), sigma, amplifier.noise,
                                        self.kickback.above, self.kickback.balanced, self.kickback.below,
                                        self.kickback.window, self.kickback.input_above,
                                        self.kickback.input_balanced, self.kickback.input_below))


def input_resistance():
    """The series resistance of vin_source in the converter's fixture."""
    for line in FIXTURE.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() == "rin":
            return ladder.spice_number(fields[3])
    raise SimulationError(f"{FIXTURE} has no Rin line")


def characterise(run, seeds=()):
    """Every block figure the model takes, simulated at the run's corner."""
    cpu, figures = {}, {}
    blocks = (("array", lambda: ladder.measure(run)), ("preamp", lambda: preamp.measure(run)),
              ("regeneration", lambda: slice.regeneration(run)), ("kickback", lambda: slice.kickback(run)),
              ("offsets", lambda: slice.offsets(run, seeds)))
    for name, simulate in blocks:
        start = cpu_seconds()
        figures[name] = simulate()
        cpu[name] = cpu_seconds() - start
    return Blocks(**figures, source_resistance=input_resistance(), cpu=cpu)
