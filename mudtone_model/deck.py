"""Run decks of the command benches, built from a bench deck and signoff's header and netlist."""

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "mudtone.osdi"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# ngspice lowercases the file names in a model's sim_args, so every run reaches the project through a
# link of this name in its own folder rather than by the project's absolute path
PROJECT_LINK = Path("project")

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)


class RunError(Exception):
    """A simulation that did not run to its end or left no raw file."""


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def expand(deck, netlist_cells=frozenset(), root=PROJECT_LINK):
    """The deck's lines with every include read in, nested ones too, except files whose subcircuits
    the netlist already holds; $ROOT becomes root, by default the link to the project in a run's folder."""
    deck = Path(deck).resolve()
    return expand_lines(deck.read_text().splitlines()[1:], deck, netlist_cells, root)


def expand_lines(text_lines, source, netlist_cells, root):
    """Lines of one file with its includes read in, each resolved beside the file that names it."""
    lines = []
    for line in text_lines:
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(root)))
            continue
        path = (source.parent / match.group(1)).resolve()
        if not path.is_file():
            raise RunError(f"{source.name} includes {match.group(1)}, which does not exist")
        text = path.read_text()
        cells = subcircuits(text)
        if cells and cells <= netlist_cells:
            continue
        lines += expand_lines(text.splitlines(), path, netlist_cells, root)
    return lines


def assemble(deck, header=None, netlist=None, params=None, extra="", root=PROJECT_LINK):
    """Title, header and netlist, the deck's own lines, then the header's parameters again and the
    given ones, so that a corner's supply and a bench's settings win over the deck's defaults."""
    deck = Path(deck)
    title = deck.read_text().splitlines()[0]
    head, tail, cells = [], [], frozenset()
    if header is not None:
        header_text = Path(header).read_text()
        head.append(f".include {Path(header).resolve()}")
        tail += [line for line in header_text.splitlines() if PARAM.match(line)]
    if netlist is not None:
        cells = frozenset(subcircuits(Path(netlist).read_text()))
        head.append(f".include {Path(netlist).resolve()}")
    body = [line for line in expand(deck, cells, root) if line.strip().lower() != ".end"]
    body += extra.splitlines()
    for name, value in (params or {}).items():
        tail.append(f".param {name}={value}")
    return "\n".join([title, *head, *body, *tail, ".end", ""])


@dataclass
class Run:
    folder: Path
    process: subprocess.Popen
    started: float
    log: object

    def wait(self):
        """Waits for ngspice and returns its wall and CPU seconds."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        wall = time.monotonic() - self.started
        cpu = usage.ru_utime + usage.ru_stime
        if self.process.returncode != 0:
            raise RunError(f"ngspice in {self.folder} exited with {self.process.returncode}; see its run.log")
        text = (self.folder / "run.log").read_text(errors="replace")
        for marker in ("Error:", "error:", "Timestep too small", "simulation(s) aborted", "doAnalyses",
                       "Unable to open input file"):
            if marker in text:
                raise RunError(f"ngspice in {self.folder} reports '{marker}'; see its run.log")
        return wall, cpu


def start(folder, text):
    """Writes the deck and a .spiceinit in folder and starts one single-thread ngspice on it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    link = folder / PROJECT_LINK
    if not link.is_symlink():
        link.symlink_to(ROOT)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    return Run(folder, process, time.monotonic(), log)


def run(folder, text):
    return start(folder, text).wait()


