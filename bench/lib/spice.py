import os
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit",
    re.M,
)


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff hands a command bench."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is unset") from None


def stdcells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# ngspice runs no noise analysis under KLU
NOISE = re.compile(r"^\s*\.?noise\s", re.M | re.I)

# cells of the kit whose first two ports are the ends of an r3_cmc resistor
KIT_RESISTORS = {"rppd", "rsil", "rhigh"}


def deck(title, body, corner_info, includes=()):
    """A deck at the corner: models, the listed cells, then the levels above them.

    Every deck runs on KLU, which takes the drawn ring core in about a sixteenth of the time
    of ngspice's sparse solver, except a deck with a noise analysis.
    """
    netlist = Path(corner_info["netlist"])
    files = [netlist, *[ROOT / path for path in includes if not held(netlist, path)]]
    solver = "sparse" if NOISE.search(body) else "klu"
    lines = [title, f".include {corner_info['header']}", *[f".include {path}" for path in files]]
    lines += [f".option {solver}", settable(body.strip(), files), ".end", ""]
    return "\n".join(lines)


def defines(netlist, cell):
    """Whether a netlist file holds the subcircuit cell."""
    text = Path(netlist).read_text(errors="replace")
    return re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I) is not None


def held(netlist, include):
    """Whether a schematic of the project's own that a deck includes is a cell that the run's
    netlist already holds, drawn and extracted, so that the deck must not define it again."""
    path = Path(include)
    if path.is_absolute() or path.parts[0] != "spice":
        return False
    cells = re.findall(r"^\s*\.subckt\s+(\S+)", (ROOT / path).read_text(errors="replace"), re.M | re.I)
    return bool(cells) and all(defines(netlist, cell) for cell in cells)


def core_node(netlist, path):
    """A node inside the ring core by its path below the core (xdac.pref).

    The drawn core's extracted netlist is flat, and names the node xdac_pref.
    """
    return path.replace(".", "_") if defines(netlist, "ring_core") else path


def settable(body, files):
    """body with each .ic and .nodeset entry dropped whose node has no diagonal entry in the matrix.

    KLU cannot add the diagonal entry that holds such a node, so it stops the run. The kit's
    r3_cmc resistor carries each end's contact resistance as a branch current, so a node that
    only joins resistor ends (the coarse DAC's rt) has none, and the operating point sets it.
    """
    if not re.search(r"^\s*\.(ic|nodeset)\s", body, re.M | re.I):
        return body
    netlist = Netlist([body, *[Path(path).read_text(errors="replace") for path in files]])
    lines = []
    for line in body.splitlines():
        keyword = line.split(maxsplit=1)[0].lower() if line.strip() else ""
        if keyword not in (".ic", ".nodeset"):
            lines.append(line)
            continue
        entries = re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line, re.I)
        kept = [f"v({node})={value}" for node, value in entries if netlist.on_diagonal(node)]
        if kept:
            lines.append(f"{keyword} " + " ".join(kept))
    return "\n".join(lines)


class Netlist:
    """The deck's instances by subcircuit, enough to tell which devices a node joins."""

    def __init__(self, texts):
        self.cells = {"": ([], [])}
        self.seen = set()
        for text in texts:
            self.read(text)
        self.memo = {}

    def read(self, text):
        joined = []
        for line in text.splitlines():
            line = line.split(";", 1)[0].strip().lower()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                joined.append(line)
        cell, control = "", False
        for line in joined:
            words = line.replace("[", " ").replace("]", " ").split()
            if words[0] in (".control", ".endc"):
                control = words[0] == ".control"
            elif control:
                continue
            elif words[0] == ".include":
                path = Path(words[1].strip("\"'"))
                if path not in self.seen and path.is_file():
                    self.seen.add(path)
                    self.read(path.read_text(errors="replace"))
            elif words[0] == ".subckt":
                cell = words[1]
                self.cells[cell] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                cell = ""
            elif not words[0].startswith("."):
                self.cells.setdefault(cell, ([], []))[1].append([word for word in words if "=" not in word])

    def on_diagonal(self, node):
        """Whether a node, named by its instance path, joins a device that puts an entry on its
        diagonal. Any device or cell the netlist does not show counts as one."""
        *path, net = node.lower().split(".")
        cell = ""
        for name in path:
            found = [words[-1] for words in self.cells[cell][1] if words[0] == name]
            if not found or found[0] not in self.cells:
                return True
            cell = found[0]
        return self.joins_diagonal(cell, net)

    def joins_diagonal(self, cell, net):
        if (cell, net) in self.memo:
            return self.memo[cell, net]
        self.memo[cell, net] = True
        found = False
        for words in self.cells[cell][1]:
            if net not in words[1:-1]:
                continue
            if not words[0].startswith("x"):
                found = True
            elif words[-1] in KIT_RESISTORS:
                found = net in words[3:-1]
            elif words[-1] in self.cells:
                ports = self.cells[words[-1]][0]
                found = any(self.joins_diagonal(words[-1], ports[index])
                            for index, word in enumerate(words[1:-1]) if word == net and index < len(ports))
            else:
                found = True
            if found:
                break
        self.memo[cell, net] = found
        return found


def run(text, folder, name, timeout_s=3600):
    """Run one deck with one thread; raise on any ngspice error or a non-zero exit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            ["ngspice", "-b", str(path)], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout_s,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: timed out") from None
    output = done.stdout.decode(errors="replace")
    log.write_text(output)
    errors = [match.group(0) for match in ERROR.finditer(output)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{path}: exit {done.returncode}, {errors[:3]} (log {log})")
    return output



class Session:
    """One ngspice process in pipe mode that takes commands for one deck.

    The deck is read once, so a search or a paused run pays the start-up of ngspice once.
    ngspice buffers what it prints, so each command ends by touching a file, and a thread
    drains the output to keep the pipe from filling.
    """

    def __init__(self, text, folder, name, timeout_s):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.timeout_s = timeout_s
        self.commands = 0
        self.text = None
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        self.log = []
        self.started = time.monotonic()
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=self.folder,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.reader = threading.Thread(target=lambda: self.log.extend(self.process.stdout), daemon=True)
        self.reader.start()
        self.command([])

    def command(self, lines):
        done = self.folder / f"{self.name}_{self.commands}.done"
        self.commands += 1
        done.unlink(missing_ok=True)
        try:
            self.process.stdin.write("\n".join(lines + [f"shell touch {done.name}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise SimulationError(f"{self.name}: ngspice ended early (log {self.name}.log)") from None
        deadline = time.monotonic() + self.timeout_s
        while not done.exists():
            if self.process.poll() is not None:
                self.close()
                raise SimulationError(f"{self.name}: ngspice ended early (log {self.name}.log)")
            if time.monotonic() > deadline:
                self.process.kill()
                self.close()
                raise SimulationError(f"{self.name}: no answer from ngspice in {self.timeout_s} s")
            time.sleep(0.05)
        done.unlink()

    def close(self):
        """Ends ngspice and keeps its log; raises on an error in the log, at every call."""
        if self.text is None:
            if self.process.poll() is None:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.close()
                    self.process.wait(timeout=60)
                except (subprocess.TimeoutExpired, BrokenPipeError):
                    self.process.kill()
                    self.process.wait()
            self.reader.join(timeout=10)
            self.text = "".join(self.log)
            (self.folder / f"{self.name}.log").write_text(self.text)
        errors = [match.group(0) for match in ERROR.finditer(self.text)]
        if errors:
            raise SimulationError(f"{self.name}: {errors[:3]} (log {self.name}.log)")
        return self.text


def read_table(path, columns=None):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of arrays.

    A missing, empty, cut, ragged or non-numeric file raises, so a cut run never reads as data.
    ngspice ends every row with a line end, so a file without one was cut inside its last row.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SimulationError(f"{path}: empty")
    if not text.endswith("\n"):
        raise SimulationError(f"{path}: truncated inside the last row")
    lines = text.splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: too short")

    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise SimulationError(f"{path}: no vector names in the first line (wr_vecnames unset)")
    if len(set(names)) != len(names):
        raise SimulationError(f"{path}: repeated vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            kind = "truncated" if number == len(lines) else "ragged"
            raise SimulationError(f"{path}: {kind}, line {number} has {len(words)} of {len(names)} fields")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}: garbled line {number}: {line.strip()[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")

    table = {name: data[:, index] for index, name in enumerate(names)}
    for column in columns or ():
        if column not in table:
            raise SimulationError(f"{path}: no column {column}")
    return table


def measure(output, name):
    """A value that a deck printed as 'name = number'; a failed or missing measure raises."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
    if not found:
        raise SimulationError(f"measure {name} missing")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"measure {name} failed: {found[-1]}") from None
