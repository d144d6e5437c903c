# ------------------------------------------------------------------
# simulate.py  deck assembly and ngspice runs for the model bench
# ------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_INIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
LIB = re.compile(r"^\s*\.lib\s", re.IGNORECASE)
ECHOED = re.compile(r"^level (\w+) = (\S+)\s*$", re.MULTILINE)

# ngspice reports failures in many forms and often still exits 0
FAILURE = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|doAnalyses:|"
    r"unable to open|no such vector|could not find|can't find|is not a valid|"
    r"undefined parameter|too (few|many) parameters|unknown subckt|singular matrix",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


# ==================================================================
# Deck assembly
# ==================================================================
def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def is_kit_models(text):
    """A file of .lib lines only, which the corner's header replaces."""
    cards = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return bool(cards) and all(LIB.match(line) for line in cards)


def flatten(path, provided):
    """Body of a deck with its includes written out.

    An include is dropped when it holds only kit models, or only
    subcircuits that the sign-off netlist already defines, because a
    second definition of a cell would hide the extracted one.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such deck")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        child = (path.parent / match[1].strip("\"'")).resolve()
        if not child.is_file():
            raise SimulationError(f"{path}: included file {match[1]} does not exist")
        text = child.read_text()
        defined = subcircuits(text)
        if is_kit_models(text) or (defined and defined <= provided):
            continue
        lines.append(f"* from {child.relative_to(ROOT)}")
        lines.extend(flatten(child, provided))
    return lines


def assemble(template, header, netlist, parameters=None):
    """Deck text: title, corner header, sign-off netlist, levels, then the template's body."""
    template = Path(template)
    provided = subcircuits(Path(netlist).read_text())
    body = flatten(template, provided)
    title, body = body[0], body[1:]
    if not title.strip() or title.lstrip().startswith(("*", ".")):
        raise SimulationError(f"{template}: the first line must be the deck's title")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    for name, value in (parameters or {}).items():
        lines.append(f".param {name}={value:.9g}")

    # $ROOT is the project's root, as in the decks that signoff runs itself
    body = [line.replace("$ROOT", str(ROOT)) for line in body]
    return "\n".join(lines + body) + "\n"


# ==================================================================
# Runs
# ==================================================================
def prepare_folder(folder):
    """Run folder with the kit's start-up file and one ngspice thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_init = Path(pdk_root) / KIT_INIT
    if not kit_init.is_file():
        raise SimulationError(f"{kit_init}: the kit's ngspice start-up file is missing")
    text = kit_init.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return folder


def run(deck_text, name, folder, outputs=()):
    """Run one deck in batch mode and return its log; any sign of failure raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    # The kit's start-up file names its OSDI models through $PDK.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.pop("SPICE_USERINIT_DIR", None)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)

    failure = FAILURE.search(text)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({reason}), see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{deck}: ngspice wrote no {output}, see {log}")
    return text


def echoed_levels(text, names, source):
    """Values of the lines 'level NAME = number', each expected exactly once."""
    found = {}
    for name, value in ECHOED.findall(text):
        if name in found:
            raise SimulationError(f"{source}: level {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"{source}: level {name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no level printed for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise SimulationError(f"{source}: level {name} = {found[name]} is not finite")
    return {name: found[name] for name in names}
