"""ngspice runs for the Sigla benches."""

import math
import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|could not find|singular matrix|^Too (few|many) parameters for subcircuit|"
                   r"meas(ure)?\s+\w+\s+\S+.*failed!", re.IGNORECASE)

SINGULAR = re.compile(r"^Warning: singular matrix:\s+check node \S+$")
STEPPING_START = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping$", re.IGNORECASE)
STEPPING_FAILED = re.compile(r"^Warning: (dynamic gmin|true gmin|source) stepping failed$", re.IGNORECASE)
STEPPING_DONE = re.compile(r"^Note: (dynamic gmin|true gmin|source) stepping completed$", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def corners():
    with open(ROOT / "signoff" / "sigla.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_header(corner, origin):
    """Corner header in the form that signoff writes, from a corner record as in the locked limits.

    Passives and the HBT default to typ, and the diodes to the MOS process."""
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
    if missing:
        raise SimulationError(f"corner record {corner.get('name', '?')} lacks {', '.join(missing)}")
    process = corner["process"]
    rest = {"res": "typ", "cap": "typ", "hbt": "typ", "dio": process}
    rest.update({key: corner[key] for key in rest if key in corner})

    # Values go in as the record spells them, so the locked corners' headers keep their exact text.
    lines = [
        f"* {corner['name']} ({origin})",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{rest['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{rest['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{rest['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{rest['dio']}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def local_header(name):
    """The corner header that signoff writes, for runs outside signoff."""
    return corner_header(corners()[name], "local")


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_spice(params=None, cells=None, standins=(), corner=None):
    """Text of corner.spice: kit models, the IP's cells, kit standard cells and the channel.

    Outside signoff, cells (names of files in spice/, spice/top/ or channel/) limits what is
    included, so a block can be simulated while another is being edited."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    leaves = sorted((ROOT / "spice").glob("*.sp"))
    others = sorted((ROOT / "channel").glob("*.sp")) + sorted((ROOT / "spice" / "top").glob("*.sp"))
    if standins:
        if netlist:
            raise SimulationError("behavioural stand-ins are for bring-up outside signoff only")
        leaves = [path for path in leaves if path.stem not in standins]
        others = [path for path in others if path.stem not in standins]
        folder = ROOT / "benches" / "standins"
        others = [folder / "digital.sp"] + [folder / f"{name}.sp" for name in standins] + others
    if cells is not None:
        wanted = set(cells) | set(standins) | ({"digital"} if standins else set())
        leaves = [path for path in leaves if path.stem in wanted]
        others = [path for path in others if path.stem in wanted]
        missing = wanted - {path.stem for path in leaves + others}
        if missing and not netlist:
            raise SimulationError(f"no netlist for {sorted(missing)}")
    if header and netlist:
        if corner:
            raise SimulationError(f"corner {corner} asked for inside a signoff run, whose header sets its own")
        lines = [f".include {header}", f".include {netlist}"]
    elif header or netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
    else:
        lines = [local_header(corner or corner_name()).rstrip()]
        lines += [f".include {path}" for path in leaves]
    lines.append(f".include {STDCELL}")
    lines += [f".include {path}" for path in others]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def name_value(line):
    """Name and finite value of a `name value` line; anything else raises ValueError."""
    parts = line.split()
    if len(parts) != 2:
        raise ValueError(line)
    value = float(parts[1])
    if not math.isfinite(value):
        raise ValueError(line)
    return parts[0], value


def continued(text, width=100):
    """A long netlist or control line broken into continuation lines."""
    lines, line = [], ""
    for word in text.split():
        if len(line) + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def stepping_trials(lines):
    """Indices of the singular-matrix warnings printed while the operating point steps gmin or the
    sources, when one of those steppings then completes.

    ngspice retries such a step, or goes on to the next stepping, so the warning marks a trial and
    not the solution. Steppings that all fail, or any other message among them, leave the warnings
    as errors."""
    trials, block = set(), None
    for index, line in enumerate(lines):
        text = line.strip()
        if STEPPING_START.match(text):
            block = [] if block is None else block
        elif STEPPING_DONE.match(text) and block is not None:
            trials.update(block)
            block = None
        elif block is not None and SINGULAR.match(text):
            block.append(index)
        elif block is not None and text and not STEPPING_FAILED.match(text) and not text.startswith("OSDI(debug)"):
            block = None
    return trials


def check_log(text, may_fail=()):
    lines = text.splitlines()
    trials = stepping_trials(lines)
    for index, line in enumerate(lines):
        if ERROR.search(line):
            if index in trials or any(name in line.lower() for name in may_fail):
                continue
            raise SimulationError(line.strip())


def with_corner(text):
    """Decks are written as signoff reads them, without models or cells; outside signoff's deck
    runs, corner.spice is included after the title line."""
    title, _, body = text.partition("\n")
    if ".include corner.spice" in body:
        return text
    return f"{title}\n.include corner.spice\n{body}"


def run_deck(deck, folder, params=None, may_fail=(), timeout=None, cells=None, standins=(), corner=None, nice=0):
    """Run one deck in its own folder and return the figures it printed.

    There is no wall-clock limit unless timeout (s) is given: signoff ends a bench at its own
    `minutes`, and a limit here below that would fail a slow but healthy run. nice lowers the
    run's priority by that step.

    deck is a path under the project or the text of a deck. The deck
    includes corner.spice, which this writes beside it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = ROOT / deck if not str(deck).lstrip().startswith("*") else None
    text = path.read_text() if path else str(deck)
    (folder / "deck.sp").write_text(with_corner(text))
    (folder / "corner.spice").write_text(corner_spice(params, cells, standins, corner))
    (folder / ".spiceinit").write_text(spiceinit())
    env = dict(os.environ, HOME=str(folder), SPICE_USERINIT_DIR=str(folder))
    try:
        command = ["ngspice", "-b", "deck.sp"]
        if nice:
            command = ["nice", "-n", str(nice)] + command
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice time-out after {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {done.returncode}, see {folder / 'run.log'}")
    try:
        check_log(log, may_fail)
    except SimulationError as error:
        raise SimulationError(f"{deck}: {error} (see {folder / 'run.log'})") from None
    return parse_figures(log)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file into arrays: time and one array per named vector."""
    import numpy

    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}
