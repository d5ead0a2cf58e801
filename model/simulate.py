import re
import shutil
import subprocess
from pathlib import Path

from model import amplifier

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "jiabuf.spice"
TOP_CELLS = ("jiabuf_core", "jiabuf")
CORE = "jiabuf_opamp"
DIVIDER = "jiabuf_divider"
POLY_UNIT = re.compile(r"res_high_po_(\d+)p(\d+)$")

# the same start-up lines as the sign-off runs, so both simulate alike
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# ngspice reports that void a run
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|doanalyses|simulation\(s\) aborted|no such vector|timestep too small",
                   re.IGNORECASE)
OWN_INCLUDE = re.compile(r"^\s*\.include\s+build/", re.IGNORECASE)
FAST_PARAMETER = re.compile(r"^\s*\.param\s+fast\s*=", re.IGNORECASE)
DECK_END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


class SimulationError(Exception):
    pass


def subcircuits(text):
    """Each .subckt of a netlist as name -> (port line, body lines), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    cells, name = {}, None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            cells[name] = (line, [])
        elif keyword == ".ends":
            name = None
        elif name is not None and not line.lstrip().startswith("*"):
            cells[name][1].append(line)
    return cells


def top_cells(schematic=SCHEMATIC):
    """The levels above the leaf cells, which the sign-off netlist leaves out."""
    try:
        cells = subcircuits(Path(schematic).read_text())
    except FileNotFoundError:
        raise SimulationError(f"{schematic}: no such file, run make netlist") from None
    text = []
    for name in TOP_CELLS:
        if name not in cells:
            raise SimulationError(f"{schematic}: no subcircuit {name}")
        ports, body = cells[name]
        text += [ports, *body, ".ends"]
    return "\n".join(text) + "\n"


def cell_lines(netlist, name):
    """The element lines of one subcircuit of a netlist file."""
    try:
        cells = subcircuits(Path(netlist).read_text())
    except FileNotFoundError:
        raise SimulationError(f"{netlist}: no such file") from None
    if name not in cells:
        raise SimulationError(f"{netlist}: no subcircuit {name}")
    return cells[name][1]


def replicas(netlist):
    """Copies of the core's Miller capacitor at each gain code, every element between a plate in force and out.

    The copy of gain 2 is miller_copy and the others miller_copy_G, each with
    its plates joined on the port cz. Returns the text and the count of
    elements in the copy of gain 2.
    """
    lines = cell_lines(netlist, CORE)
    text, counts = [], {}
    for gain, plates in sorted(amplifier.MILLER_PLATES.items()):
        copy = []
        for line in lines:
            fields = line.split()
            element = fields[0][0].lower()
            if element not in "xc" or len(fields) < 4 or "out" not in fields[1:3]:
                continue
            plate = fields[2] if fields[1] == "out" else fields[1]
            if plate in plates and (element == "c" or "cap_mim" in fields[3]):
                nets = ["cz" if net == plate else net for net in fields[1:3]]
                copy.append(" ".join([fields[0], *nets, *fields[3:]]))
        if not copy:
            raise SimulationError(f"{netlist}: {CORE} has no capacitor from cz to out")
        counts[gain] = len(copy)
        name = "miller_copy" if gain == amplifier.GAIN else f"miller_copy_{gain}"
        text += [f".subckt {name} cz out", *copy, ".ends"]
    return "\n".join(text) + "\n", counts[amplifier.GAIN]


def divider_units(netlist, tap="tap4"):
    """The poly units of the divider's two legs, out to tap and tap to vss, each as (width, length) in um.

    Each leg is the one chain of units between its ends. Units with both ends on
    one net (dummies) belong to neither.
    """
    units = []
    for line in cell_lines(netlist, DIVIDER):
        fields = line.split()
        model = fields[4] if len(fields) > 4 else ""
        found = POLY_UNIT.search(model)
        if not fields[0].lower().startswith("x") or not found:
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields[5:] if "=" in field)
        if parameters.get("mult", "1") != "1" or parameters.get("m", "1") != "1" or "l" not in parameters:
            raise SimulationError(f"{netlist}: {fields[0]} needs one unit with its length, not {' '.join(fields[5:])}")
        if fields[1] != fields[2]:
            width = float(f"{found.group(1)}.{found.group(2)}")
            units.append((fields[1], fields[2], width, float(parameters["l"])))

    def chain(start, end):
        path, net, left = [], start, list(units)
        while net != end:
            steps = [unit for unit in left if net in unit[:2]]
            if len(steps) != 1:
                raise SimulationError(f"{netlist}: {DIVIDER} has {len(steps)} units at {net} on the way to {end}")
            unit = steps[0]
            left.remove(unit)
            path.append(unit[2:])
            net = unit[1] if unit[0] == net else unit[0]
        return path

    # walk each leg away from the tap, so the other leg is out of reach
    bottom = chain("vss", tap)
    top = chain("out", tap)
    return top, bottom


class Runner:
    """Runs decks at the corner of the sign-off run, each in its own folder below folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        self.top = top_cells()
        self.replicas, _ = replicas(self.netlist)

    def deck(self, source, fast, gain=amplifier.GAIN, chop=0):
        """The deck with the corner's header and netlist in place of its own includes of build/.

        A deck's own .end is dropped, since ngspice ignores the fast parameter
        and everything else placed after it.
        """
        try:
            lines = Path(source).read_text().splitlines()
        except FileNotFoundError:
            raise SimulationError(f"{source}: no such file") from None
        own = (OWN_INCLUDE, FAST_PARAMETER, DECK_END)
        body = [line for line in lines[1:] if not any(pattern.match(line) for pattern in own)]
        return "\n".join([
            lines[0],
            f".include {self.header}",
            f".include {self.netlist}",
            self.top,
            *body,
            f".param fast={fast}",
            f".param gain={gain}",
            f".param chop={chop}",
            ".end",
            "",
        ])

    def run(self, source, fast, tag, gain=amplifier.GAIN, chop=0):
        """Runs source with fast, gain and chop set, in folder/tag, and returns that folder.

        The folder starts empty, so that no output of an earlier run stands in
        for one this run failed to write.
        """
        folder = self.folder / tag
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
        (folder / "replicas.spice").write_text(self.replicas)
        (folder / "run.sp").write_text(self.deck(source, fast, gain, chop))

        log = folder / "run.log"
        with log.open("w") as output:
            completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if completed.returncode != 0:
            raise SimulationError(f"{log}: ngspice exited with {completed.returncode}")
        for line in text.splitlines():
            if ERROR.search(line):
                raise SimulationError(f"{log}: {line.strip()}")
        return folder
