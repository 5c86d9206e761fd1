"""Shared plumbing for the command benches run by signoff."""

import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# a supply source that starts from 0 V: vsup supply 0 pwl(0 0 1n {vdd})
SUPPLY_RAMP = re.compile(r"^\s*v\w*\s+(\w*(vdd|sup)\w*)\s+(0|gnd)\s+pwl\s*\(\s*0\s+0(\.0*)?\s",
                         re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run under signoff: " + ", ".join(missing) + " unset")
    env = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    env["dir"] = Path(env["dir"])
    env["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def defined_subcircuits(path):
    """Subcircuit names in a netlist and in the files it includes."""
    text = Path(path).read_text()
    names = {name.lower() for name in SUBCKT.findall(text)}
    for included in INCLUDE.findall(text):
        included = Path(included.strip("'\""))
        if included.exists():
            names |= {name.lower() for name in SUBCKT.findall(included.read_text())}
    return names


def kit_cells(env):
    """The kit's standard cells that the leaf netlist does not already hold.

    signoff adds only the kit cells that the listed leaves use, while dline.spice and the
    benches use a few more, so the rest are written to the run folder.
    """
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    if not library.exists():
        raise BenchError(f"{library} is missing")
    defined = defined_subcircuits(env["netlist"])
    blocks = list(re.finditer(r"^\s*\.subckt\s+(\S+)[^\n]*\n.*?^\s*\.ends\b[^\n]*\n", library.read_text(),
                              re.IGNORECASE | re.MULTILINE | re.DOTALL))
    if not blocks:
        raise BenchError(f"no subcircuit read from {library}")
    kept = [block.group(0) for block in blocks if block.group(1).lower() not in defined]
    path = Path(env["dir"]) / "kitcells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "* kit standard cells not in the leaf netlist\n" + "".join(kept)

    # The model bench builds decks from two threads while ngspice reads this file, so it is
    # written once and replaced whole, never rewritten in place.
    if not path.exists() or path.read_text() != text:
        partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
        partial.write_text(text)
        os.replace(partial, path)
    return path


def deck_head(env, title, *levels):
    """Title, corner header, leaf netlist, missing kit cells and the SPICE levels above them."""
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}",
             f".include {kit_cells(env)}"]
    lines += [f".include {ROOT / level}" for level in levels]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, folder, name):
    """Write and run one batch deck; return its log. Any ngspice error fails the bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.cir"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    log_path = folder / f"{name}.log"
    returncode, seconds = run_counted(["ngspice", "-b", deck.name], folder, env, log_path)
    log = log_path.read_text(errors="replace")
    bad = log_failures(log, deck_text)
    if returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck} (exit {returncode}): " + "; ".join(bad[:3]))
    return log, seconds


def run_counted(command, folder, env, log_path):
    """Exit code and CPU seconds of one child, its output and then its errors in log_path.

    The child is reaped with wait4, so its seconds are its own even while another thread of
    the bench has a run of its own going.
    """
    log_path = Path(log_path)
    errors_path = log_path.with_name(log_path.name + ".stderr")
    with open(log_path, "w") as log, open(errors_path, "w") as errors:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=log, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path, "a") as log:
        log.write(errors_path.read_text(errors="replace"))
    errors_path.unlink()
    return process.returncode, usage.ru_utime + usage.ru_stime


def log_failures(log, deck_text):
    """Log lines that void a run.

    ngspice tries gmin stepping and then source stepping, and when the last of them fails it
    only warns and goes on from whatever it holds. Such a run fails, unless the deck ramps its
    supply up from 0 V: there the operating point is taken with the supply off, and the
    transient builds the state that counts. A failed gmin step that source stepping then
    completes is a good operating point.
    """
    ramped = SUPPLY_RAMP.search(deck_text) is not None
    bad = []
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith(("error", "fatal")) or "simulation(s) aborted" in lower or "timestep too small" in lower:
            bad.append(line.strip())
    stepping = failed_stepping(log)
    if stepping and not ramped:
        bad.append(stepping)
    return bad


def failed_stepping(log):
    """The last stepping line of the log when it reports a failure, else None."""
    last = None
    for line in log.splitlines():
        lower = line.lower()
        if "stepping failed" in lower:
            last = line.strip()
        elif "stepping completed" in lower:
            last = None
    return last


def emit(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def table_or_bench(description, collect, main, label):
    """Write a committed table from a signoff sim folder with --table FOLDER, or run the bench."""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--table", metavar="FOLDER", help="write the line table from the nominal runs in a signoff sim folder")
    arguments = parser.parse_args()
    if not arguments.table:
        main_guard(main)
        return
    try:
        collect(arguments.table)
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"{label}: {error}")


def main_guard(function):
    """Run a bench body; a failure prints its reason and exits non-zero."""
    try:
        function()
    except (BenchError, ValueError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
