"""Bench decks of tb/ run by a command bench, under the corner header and cells that signoff hands it."""

import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class DeckError(Exception):
    pass


class Corner:
    """The header, netlist and run folder of one corner of a command bench."""

    def __init__(self, root=None):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise DeckError(f"{missing} is not set")
        self.root = Path(root or Path.cwd())
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not kit.is_file():
            raise DeckError(f"no kit .spiceinit at {kit}")
        shutil.copy(kit, self.folder / ".spiceinit")
        self.cpu = {}

    def write(self, body, name, cells=None, parameters=None):
        """A deck from the lines of a tb/ deck: title, header, cells, then the body with rooted includes."""
        lines = [body[0], f".include {self.header}", f".include {cells or self.netlist}"]
        lines += [f".param {key} = {value:g}" for key, value in (parameters or {}).items()]
        lines += self.inline(body[1:])
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def inline(self, lines):
        """The project's own includes typed in, with $ROOT made the project's root for d_cosim."""
        out = []
        for line in lines:
            if line.startswith(".include "):
                included = self.root / line.split(None, 1)[1].strip()
                if not included.is_file():
                    raise DeckError(f"no file {included}")
                out += self.inline(included.read_text().splitlines())
            else:
                out.append(line.replace("$ROOT", str(self.root)))
        return out

    def run(self, path, timeout=3600):
        """ngspice on one deck in the run folder; its output, or DeckError when it fails."""
        environment = dict(os.environ, PDK="ihp-sg13g2")
        before = self.children_cpu()
        try:
            run = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=environment,
                                 capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise DeckError(f"ngspice timed out on {path.name}")
        self.cpu[path.stem] = self.children_cpu() - before
        log = path.with_suffix(".log")
        log.write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise DeckError(f"ngspice failed on {path.name}, see {log}")
        return run.stdout

    @staticmethod
    def children_cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def bench(self, name, edits=(), cells=None, parameters=None, timeout=3600, run_name=None):
        """Runs tb/NAME.spice with each (old, new) edit made once, as RUN_NAME.sp; returns its output."""
        text = (self.root / "tb" / f"{name}.spice").read_text()
        for old, new in edits:
            if text.count(old) != 1:
                raise DeckError(f"tb/{name}.spice: expected one '{old}'")
            text = text.replace(old, new)
        path = self.write(text.splitlines(), run_name or name, cells, parameters)
        return self.run(path, timeout)


def figures(text):
    """Every 'name = number' line of an ngspice output; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise DeckError(f"unreadable figure: {line.strip()}")
            if not math.isfinite(value):
                raise DeckError(f"figure not finite: {line.strip()}")
            found[match.group(1)] = value
    return found
