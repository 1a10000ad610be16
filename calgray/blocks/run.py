import os
import re
import resource
import subprocess
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPICE = ROOT / "spice"
BENCHES = ROOT / "benches"

# hand-written levels above the leaf cells, lowest first
ROW_LEVELS = [SPICE / "slice.spice", SPICE / "comparator_row.spice"]
ARRAY_LEVELS = [SPICE / "comparator_array.spice", BENCHES / "linearity_array.spice"]
CONVERTER_LEVELS = [SPICE / "comparator_array.spice", SPICE / "line_decoder.spice", SPICE / "gray_rom.spice",
                    SPICE / "calgray.spice"]
FIXTURE = BENCHES / "calgray_fixture.spice"
ARRAY = "xdut vin vrefp vrefn clk pd vdd 0 calgray_array"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class SimulationError(RuntimeError):
    pass


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


@dataclass
class Run:
    """One corner of a command bench: signoff's header and netlist, and a folder to work in."""
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temperature: float

    @classmethod
    def from_environment(cls):
        return cls(folder=Path(_environment("SIGNOFF_DIR")),
                   header=Path(_environment("SIGNOFF_HEADER")),
                   netlist=Path(_environment("SIGNOFF_NETLIST")),
                   corner=_environment("SIGNOFF_CORNER"),
                   vdd=float(_environment("SIGNOFF_VDD")),
                   temperature=float(_environment("SIGNOFF_TEMP")))

    @cached_property
    def drawn(self):
        """True where the netlist carries the extracted comparator_row, whose inner nets are flat."""
        text = self.netlist.read_text().lower()
        return re.search(r"^\.subckt\s+comparator_row\b", text, re.MULTILINE) is not None

    def inner(self, row, *names):
        """Node inside a comparator_row instance: inner("xrow1", "xslice1", "latp")."""
        return row + "." + ("_" if self.drawn else ".").join(names)

    def levels(self, top=None):
        """The hand-written levels a deck includes after the netlist: top is None, "array" or "converter"."""
        levels = [] if self.drawn else list(ROW_LEVELS)
        return levels + {None: [], "array": ARRAY_LEVELS, "converter": CONVERTER_LEVELS}[top]

    def mismatch_header(self, seed):
        """A copy of the corner's header with the kit's mismatch switched on and a fixed seed."""
        text = self.header.read_text()
        text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+", ".param MC_MM_SWITCH=1", text)
        text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
        if switched != 1 or seeded != 1:
            raise SimulationError(f"{self.header}: expected one MC_MM_SWITCH and one seed line, "
                                  f"found {switched} and {seeded}")
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return path

    def simulate(self, name, title, body, top=None, header=None):
        """Write NAME.sp around BODY (instances, sources and a .control block), run it, return its log."""
        includes = [header or self.header, self.netlist] + self.levels(top)
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {title}\n"
                        + "".join(f".include {path}\n" for path in includes)
                        + body.rstrip() + "\n.end\n")
        log = deck.with_suffix(".log")
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                    cwd=self.folder)
        text = log.read_text()
        if result.returncode != 0 or re.search(r"\berror\b", text, re.IGNORECASE):
            raise SimulationError(f"ngspice failed on {deck.name}; see {log}")
        return text


def cpu_seconds():
    """User and system time of this process and of every simulation it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figures(text, required=()):
    """The "name = value" lines of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in required if name not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return found


def fixture(array=False):
    """The converter's supplies, references, clock and source, around calgray or the array alone.

    The array stands in for calgray with the line decoder, ROM and register
    as capacitive loads (calgray_array), so its q outputs and loads go.
    """
    lines, found = [], False
    for line in FIXTURE.read_text().splitlines():
        if array and line.lower().startswith("xdut "):
            lines.append(ARRAY)
            found = True
        elif not (array and line.lower().startswith("cload_q")):
            lines.append(line)
    if array and not found:
        raise SimulationError(f"{FIXTURE} has no xdut line to replace")
    return "\n".join(lines)
