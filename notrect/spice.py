import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from notrect.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# ngspice prints these on a failed analysis, often with exit code 0
FAILURES = re.compile(
    r"^(error|.*\berror:|.*timestep too small|.*singular matrix|.*aborted|.*no such vector|"
    r".*could not find|.*unknown subckt|.*fatal)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that the sign-off tool hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.name = environ["SIGNOFF_CORNER"]
            self.process = environ["SIGNOFF_PROCESS"]
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vpk = float(environ["SIGNOFF_VPK"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SimulationError(f"not run by the sign-off tool: {missing} is not set") from None
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)

    @property
    def label(self):
        return f"{self.name} sample {self.seed}" if self.seed else self.name


def run(deck_text, folder, name):
    """Write a deck, run ngspice in batch on one thread, return its log."""
    folder = Path(folder)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log.write_text(result.stdout)
    bad = [line for line in result.stdout.splitlines() if FAILURES.match(line.strip())]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail}")
    return result.stdout


def cpu_seconds():
    """CPU time of this bench and every ngspice run it waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def command(main, name):
    """Run a command testbench: its figures and CPU time, or its reason and a non-zero exit."""
    try:
        main()
    except (SimulationError, MeasureError, ValueError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0
