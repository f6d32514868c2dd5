"""Runs kokinj's ngspice decks: one deck, one folder, one ngspice thread.

Under signoff the corner's header and the cells' netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (with $SIGNOFF_DIR as the work folder). While designing, the same decks run
from the command line at a corner of the locked limits file:

    python3 benches/simulate.py --corner tt benches/ring_free.sp [--param bank=12 ...]

which builds the header itself (models, temperature, vdd, cap_scale) and takes the netlists
that `make netlists` wrote into build/cells/. --temp, --vdd and --cap-scale move one of those
away from the corner's own value, within the corners' envelope, for a run at a crossing of the
ranges (slow devices in the cold, say); signoff never passes them.

A deck is a plain ngspice deck without models or cells: it .includes nothing of the kit. Its
figures are the lines 'name = number' that its .meas and print lines write.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kokinj.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# Lines of an ngspice log that void a run (a failed .meas is handled apart).
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)(?!:\s*measure\b)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s(?:at|from|targ|trig)\b)", re.M)


# RUN-WIDE DECK PARAMETERS
# Set once by a bench's command line and given to every deck its sessions run, below a run's own
# parameters: wire_scale is 1 for the nominal wire loads and 2 for the doubled ones (make margins).
RUN_PARAMS = {}


def add_run_arguments(parser):
    """The command-line options every bench takes for the whole run's decks."""
    parser.add_argument("--wire-scale", type=float, default=1.0,
                        help="every wire load times this in every deck (2: the doubled wire loads of make margins)")


def apply_run_arguments(args):
    """Keep the run-wide deck parameters that add_run_arguments parsed (the nominal ones leave decks as written)."""
    if not args.wire_scale > 0:
        raise SystemExit(f"Error: --wire-scale {args.wire_scale}: must be positive")
    RUN_PARAMS.clear()
    if args.wire_scale != 1.0:
        RUN_PARAMS["wire_scale"] = args.wire_scale


class SimulationFailed(RuntimeError):
    """ngspice stopped, or printed an error: nothing of that run may be used."""


class Corner:
    """One [[corner]] of the locked limits file, or the one signoff gives through its environment."""

    def __init__(self, name, process, vdd, temp, params):
        self.name, self.process, self.vdd, self.temp, self.params = name, process, float(vdd), float(temp), dict(params)

    @classmethod
    def from_limits(cls, name):
        for entry in tomllib.loads(LIMITS.read_text())["corner"]:
            if entry["name"] == name:
                return cls(name, entry["process"], entry["vdd"], entry["temp"], entry.get("params", {}))
        raise SystemExit(f"no corner {name} in {LIMITS}")

    @classmethod
    def from_signoff(cls):
        env = os.environ
        params = {"cap_scale": float(env["SIGNOFF_CAP_SCALE"])} if "SIGNOFF_CAP_SCALE" in env else {}
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"], params)

    def crossed(self, temp=None, vdd=None, cap_scale=None):
        """This corner's devices at another temperature, supply or capacitor spread, for a design run at
        a crossing of the specification's ranges (never a sign-off corner). Each value must lie within
        the envelope of the locked corners; the name records what moved."""
        span = _ranges()
        moved, name = dict(temp=temp, vdd=vdd, cap_scale=cap_scale), self.name
        for key, value in moved.items():
            if value is None:
                continue
            low, high = span[key]
            if not math.isfinite(value) or not low - 1e-9 <= value <= high + 1e-9:
                raise ValueError(f"{key} = {value} lies outside the corners' range {low} to {high}")
        params = dict(self.params)
        if temp is not None:
            name += f"_{temp:g}C"
        if vdd is not None:
            name += f"_{vdd:g}V"
        if cap_scale is not None:
            params["cap_scale"] = float(cap_scale)
            name += f"_cap{cap_scale:g}"
        return Corner(name, self.process, self.vdd if vdd is None else vdd,
                      self.temp if temp is None else temp, params)

    def header(self):
        lines = [f".include {PDK}/asap7/models/ngspice/7nm_{self.process.upper()}.pm",
                 f".temp {self.temp}", f".param vdd={self.vdd}"]
        lines += [f".param {name}={value}" for name, value in self.params.items()]
        return "\n".join(lines) + "\n"


def _ranges():
    """Temperature, supply and capacitor spread: the envelope of the locked limits file's corners."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    values = {"temp": [float(c["temp"]) for c in corners], "vdd": [float(c["vdd"]) for c in corners],
              "cap_scale": [float(c.get("params", {}).get("cap_scale", 1.0)) for c in corners]}
    return {key: (min(v), max(v)) for key, v in values.items()}


def add_crossing_arguments(parser):
    """--corner and the design-run overrides of its temperature, supply and capacitor spread."""
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature instead of the corner's (C)")
    parser.add_argument("--vdd", type=float, help="supply instead of the corner's (V)")
    parser.add_argument("--cap-scale", type=float, help="ideal capacitors' spread instead of the corner's")


def corner_from_arguments(args):
    corner = Corner.from_limits(args.corner)
    if args.temp is None and args.vdd is None and args.cap_scale is None:
        return corner
    try:
        return corner.crossed(args.temp, args.vdd, args.cap_scale)
    except ValueError as error:
        raise SystemExit(str(error))


def spiceinit(folder):
    """The start-up file that signoff also writes: the BSIM-CMG OSDI model, one thread."""
    text = (f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / ".spiceinit").write_text(text)
    return {"SPICE_USERINIT_DIR": str(folder)}


def dev_netlist(folder):
    """Every leaf cell's netlist from build/cells, each subcircuit once (as signoff's netlist holds them)."""
    seen, parts = set(), []
    for path in sorted((ROOT / "build" / "cells").glob("*.spice")):
        # As signoff does for this kit: a schematic's M device becomes an N (OSDI) instance, no w.
        text = re.sub(r"(?im)^M(\S*)(\s.*?\s[np]mos_(?:lvt|rvt|slvt|sram)\b.*)$",
                      lambda m: "N" + m.group(1) + re.sub(r"(?i)\sw=\S+", "", m.group(2)), path.read_text())
        for block in re.findall(r"(?ims)^\.subckt\s.*?^\.ends\b[^\n]*", text):
            name = block.split()[1].lower()
            if name not in seen:
                seen.add(name)
                parts.append(block)
    if not parts:
        raise SystemExit("build/cells holds no netlist: run `make netlists` first")
    out = folder / "cells.spice"
    out.write_text("* leaf cells from build/cells (make netlists)\n" + "\n".join(parts) + "\n")
    return out


class Session:
    """Where a bench's decks run: its folder, header and netlist, under signoff or from the command line."""

    def __init__(self, folder=None, corner=None):
        if "SIGNOFF_HEADER" in os.environ and corner is None:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = Corner.from_signoff()
            self.env = dict(os.environ)
        else:
            self.corner = corner or Corner.from_limits("tt")
            self.folder = Path(folder or ROOT / "build" / "dev" / self.corner.name).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(f"* {self.corner.name}\n" + self.corner.header())
            self.netlist = dev_netlist(self.folder)
            self.env = dict(os.environ) | spiceinit(self.folder)
        # Decks include the project's files as $ROOT/...; ngspice reads it from the environment.
        self.env["ROOT"] = str(ROOT)
        self.runs = 0

    def worker(self, name):
        """A session of its own for a run that goes side by side with others: same corner, header,
        netlist and environment, its own folder under this one's."""
        other = object.__new__(Session)
        other.__dict__.update(self.__dict__)
        other.folder = self.folder / name
        other.folder.mkdir(parents=True, exist_ok=True)
        other.runs = 0
        return other

    def run(self, deck, params=None, name=None, may_fail=(), timeout_minutes=None):
        """Run one deck (a path or its text) with .param overrides; returns {figure: value}.

        A failed .meas gives nan, unless it is listed in may_fail, and nothing else of the run is
        voided by it; an ngspice error or a non-zero exit raises SimulationFailed."""
        self.runs += 1
        params = RUN_PARAMS | dict(params or {})
        text = Path(deck).read_text() if isinstance(deck, Path) else deck
        stem = name or (Path(deck).stem if isinstance(deck, Path) else f"run{self.runs}")
        title = text.split("\n", 1)[0] if not text.startswith(".") else f"* {stem}"
        body = text.split("\n", 1)[1] if not text.startswith(".") else text
        body = re.sub(r"\$ROOT\b", str(ROOT), body)
        lines = [title, f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f".param {key}={value}" for key, value in (params or {}).items()]
        path = self.folder / f"{stem}.sp"
        # Parameters given here come after the deck's own defaults, so they win.
        body = re.sub(r"(?im)^\.end\s*$", "", body)
        path.write_text("\n".join(lines[:3]) + "\n" + body + "\n" + "\n".join(lines[3:]) + "\n.end\n")
        log = path.with_suffix(".log")
        with open(log, "w") as stream:
            returncode, cpu = _run_counted(["stdbuf", "-oL", "ngspice", "-b", path.name], self.folder, self.env,
                                           stream, None if timeout_minutes is None else timeout_minutes * 60)
        with open(self.folder / CPU_LOG, "a") as stream:
            stream.write(f"{path.stem},{cpu:.2f}\n")
        out = log.read_text(errors="replace")
        if returncode != 0 or ERROR.search(out):
            first = ERROR.search(out)
            raise SimulationFailed(f"{path.name}: " + (first.group(0) if first else f"exit code {returncode}")
                                   + f" (see {log})")
        if "Doing analysis at TEMP" not in out and "Transient Analysis" not in out and "No. of Data Rows" not in out:
            raise SimulationFailed(f"{path.name}: ran no analysis (see {log})")
        figures = {}
        for match in VALUE.finditer(out):
            figures[match.group(1).lower()] = float(match.group(2))
        for match in FAILED.finditer(out):
            figure = (match.group(1) or match.group(2)).lower()
            if figure not in may_fail:
                figures[figure] = math.nan
            else:
                figures.pop(figure, None)
        return figures


# CPU PER DECK
# Every run appends "deck,cpu_seconds" to its folder's deck_cpu.csv: user and system time of that
# ngspice process from the kernel's accounting (wait4), which a busy run's printed times are not.
CPU_LOG = "deck_cpu.csv"


def _run_counted(command, folder, env, stream, timeout_seconds):
    """Run command to its end; returns (exit code, CPU seconds). Past the time-out the process is
    killed and subprocess.TimeoutExpired raised, as subprocess.run does."""
    process = subprocess.Popen(command, cwd=folder, env=env, stdout=stream, stderr=subprocess.STDOUT)
    expired = threading.Event()

    def kill():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout_seconds, kill) if timeout_seconds is not None else None
    if timer:
        timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        if timer:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise subprocess.TimeoutExpired(command, timeout_seconds)
    return process.returncode, usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck", type=Path)
    add_crossing_arguments(parser)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    session = Session(args.folder, corner_from_arguments(args))
    params = dict(item.split("=", 1) for item in args.param)
    figures = session.run(args.deck.resolve(), params)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"log: {session.folder / (args.deck.stem + '.log')}", file=sys.stderr)


if __name__ == "__main__":
    main()
