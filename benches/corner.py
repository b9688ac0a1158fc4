"""What the transistor benches share: the corner's environment from the sign-off, the ngspice runner,
the bench error, and the logic levels of static control inputs."""
import os
import re
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


# a singular matrix that gmin stepping resolves is only a warning, so it is not matched here
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", re.I | re.M)
# the loop must start from a physical operating point, which these fall-backs do not give
HARD_START = re.compile(r"starting true gmin stepping|starting source stepping|transient op started", re.I)
FIRST_PRIORITY = -10


def environment():
    """Model header, netlist and run folder that the sign-off gives a command bench at its corner."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from missing
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    return header, netlist, folder


class Corner:
    def __init__(self):
        self.header, self.netlist, self.folder = environment()
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"environment variable {missing} is not set") from missing
        self.cpu = {}

    def preamble(self, title):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n"

    def run(self, name, deck, physical_start=False, first=False):
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        # wait4 gives this run's own CPU time, which getrusage cannot split between parallel runs
        process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(path)], cwd=self.folder,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        if first:
            # The lock bench's runs up to its ripple window set the length of the CI run, so they go
            # ahead of the rest where the user may raise a priority (root), and run at the normal one
            # elsewhere.
            try:
                os.setpriority(os.PRIO_PROCESS, process.pid, FIRST_PRIORITY)
            except (PermissionError, ProcessLookupError):
                pass
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = self.cpu.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace") if log.exists() else ""
        bad = ERROR_PATTERN.search(text)
        if process.returncode != 0 or bad:
            where = bad.group(0) if bad else f"exit {process.returncode}"
            raise BenchError(f"{name}: ngspice failed ({where}), see {log}")
        if physical_start and HARD_START.search(text):
            raise BenchError(f"{name}: the operating point needed {HARD_START.search(text).group(0).lower()}")
        return text


def logic(name, level):
    return f"V{name} {name} 0 {'{vdd}' if level else 0}\n"


def codes(prefix, value, width):
    return "".join(logic(f"{prefix}{bit}", (value >> bit) & 1) for bit in range(width))
