"""Block simulations of a command bench through the sign-off header and netlist"""

import os
import re
import shutil
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# decks of one run folder may run side by side; the encoder image is copied
# into the folder once, never while another deck's d_cosim may be loading it
IMAGE_LOCK = threading.Lock()


class SimulationError(Exception):
    pass


class Run:
    """The corner, sample and cells that sign-off hands a command bench."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = folder or os.environ.get("SIGNOFF_DIR")
        self.header = header or os.environ.get("SIGNOFF_HEADER")
        self.netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        for name, value in (("SIGNOFF_DIR", self.folder), ("SIGNOFF_HEADER", self.header),
                            ("SIGNOFF_NETLIST", self.netlist)):
            if not value:
                raise SimulationError(f"{name} is not set")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"no file {path}")
        with open(self.netlist) as handle:
            text = handle.read()
        # a drawn comparator comes flat, with its inner nets named xlat_lp
        self.flat_latch = not re.search(r"^\.subckt\s+latch\b", text, re.M | re.I)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.seed = os.environ.get("SIGNOFF_SEED", "")

    def expand(self, path, seen=()):
        """Inline the project's includes, so that $ROOT needs no shell."""
        if path in seen:
            raise SimulationError(f"{path} includes itself")
        lines = []
        with open(path) as handle:
            for line in handle:
                match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
                if match:
                    lines.extend(self.expand(os.path.join(ROOT, match.group(1)), seen + (path,)))
                    continue
                line = line.replace("$ROOT/build/encoder.vvp", "./encoder.vvp")
                line = line.replace("$ROOT", ROOT)
                if self.flat_latch:
                    line = re.sub(r"\.xlat\.(\w+)", r".xlat_\1", line)
                lines.append(line)
        return lines

    def simulate(self, name, title, body, parameters=None, output=None):
        """Run one deck in the run folder and return the path of its record."""
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"{title}\n")
            handle.write(f".include {self.header}\n")
            handle.write(f".include {self.netlist}\n")
            for key, value in (parameters or {}).items():
                handle.write(f".param {key}={value}\n")
            handle.writelines(self.expand(os.path.join(ROOT, body)))
            handle.write(".end\n")

        # give d_cosim the encoder image beside the deck
        image = os.path.join(ROOT, "build", "encoder.vvp")
        with IMAGE_LOCK:
            beside = os.path.join(self.folder, "encoder.vvp")
            if os.path.isfile(image) and not os.path.isfile(beside):
                shutil.copy(image, beside)

        log = os.path.join(self.folder, f"{name}.log")
        print(f"simulating {name} at {self.corner or 'its corner'}", file=sys.stderr, flush=True)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
        for pattern in (r"^Error", r"simulation\(s\) aborted", r"Timestep too small",
                        r"no such vector"):
            if re.search(pattern, text, re.M | re.I):
                raise SimulationError(f"'{pattern}' in {log}")
        if output is not None:
            path = os.path.join(self.folder, output)
            if not os.path.isfile(path):
                raise SimulationError(f"{name} wrote no {output}, see {log}")
            return path
        return log
