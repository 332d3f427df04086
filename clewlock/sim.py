# =============================================================================
# sim.py  ngspice runs at one corner, one thread each
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "clewlock.limits.toml"
NETLIST = ROOT / "build" / "netlist"
OSDI = ROOT / "build" / "osdi"

# Lines that void a run. ngspice can exit 0 after an aborted transient.
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                   r"Timestep too small|doAnalyses: TRAN|no such command|Unable to open|"
                   r"^Undefined parameter|Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|unknown subckt", re.M)
MEASURE_FAILED = re.compile(r"^\s*(?:error: measure\s+|\.?meas\S*\s+\w+\s+)(\S+).*failed", re.M | re.I)


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner_name, cwire="0.15f"):
    """What signoff's header holds at a corner: models, temperature and parameters."""
    table = corners()
    if corner_name not in table:
        raise SimulationError(f"no corner named {corner_name}; the corners are {', '.join(table)}")
    corner = table[corner_name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines.append(f".param cwire={cwire}")
    lines.append(".param mismatch=0")
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]
    lines += [f"osdi '{path}'" for path in sorted(OSDI.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def kit_cells(names):
    """The kit's standard cells by name, with the parasitic subcircuits under them, written for ngspice."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set, so the kit's cells can't be found")
    text = Path(pdk, "asap7/netlist/asap7sc7p5t_28_L.sp").read_text()
    wanted, done, out = list(names), set(), []
    while wanted:
        name = wanted.pop()
        if name.lower() in done:
            continue
        done.add(name.lower())
        found = re.search(rf"(?msi)^\.subckt {re.escape(name)}\s.*?^\.ends", text)
        if not found:
            raise SimulationError(f"the kit has no cell {name}")
        body = found.group(0).replace("\n+", " ")
        for line in body.split("\n")[1:]:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0] in "xX":
                wanted.append(words[-1])
        body = re.sub(r"(?m)^M(\w+)", r"NM\1", body)
        out.append(re.sub(r"\sW=\S+", "", re.sub(r"\s\$[XY]=\S+", "", body)))
    return "\n".join(out) + "\n"


def leaf(name):
    path = NETLIST / f"{name}.spice"
    if not path.exists():
        raise SimulationError(f"{path} is missing; run make netlist")
    return path


def run(deck, folder, name="run"):
    """Run one deck in its own folder and return the log. Any fatal line raises."""
    return run_timed(deck, folder, name)[0]


def run_timed(deck, folder, name="run"):
    """Run one deck in its own folder and return the log and the CPU seconds of its ngspice.

    The CPU time is the run's own, taken when its process is reaped, so runs
    side by side in threads each get theirs. Any fatal line raises.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.out", "w+") as out, open(folder / f"{name}.err", "w+") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err,
                                       stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on the PATH, so no deck can run") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read() + err.read()
    for stream in ("out", "err"):
        (folder / f"{name}.{stream}").unlink()
    (folder / f"{name}.log").write_text(log)
    found = FATAL.search(log)
    if process.returncode != 0 or found:
        why = log[found.start():].split("\n")[0].strip() if found else f"exit code {process.returncode}"
        raise SimulationError(f"ngspice failed in {path}: {why}")
    return log, usage.ru_utime + usage.ru_stime


def run_with_shunt_retry(ctx, name, text, shunt, stops, note):
    """Run a deck through ctx, and once more with a node shunt if it stops with one of the stops phrases.

    The sign-off voids a run whose output carries ngspice's failure text, so
    the retry is announced in words of its own. Returns the log and CPU of
    the run that went through, and whether it was the retry.
    """
    try:
        log, cpu = ctx.run(name, text)
        return log, cpu, False
    except SimulationError as error:
        if not any(phrase in str(error) for phrase in stops):
            raise
    print(f"# {note}, run again with rshunt={shunt}", flush=True)
    log, cpu = ctx.run(f"{name}_retry", text.replace(".end\n", f".option rshunt={shunt}\n.end\n"))
    return log, cpu, True


def values(log):
    """Every 'name = number' line of a log, lower-cased names. Failed measures raise."""
    if failed := MEASURE_FAILED.findall(log):
        raise SimulationError(f"measure {', '.join(failed)} failed")
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=\s|$)(?! *bytes)", log, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder, one per worker")
    parser.add_argument("--cells", default="", help="leaf cells to include, comma separated")
    parser.add_argument("--spice", action="append", default=[], help="parent SPICE files to include")
    parser.add_argument("--kit", default="", help="more kit standard cells, comma separated")
    parser.add_argument("--cwire", default="0.15f")
    args = parser.parse_args(argv)
    try:
        return _main(args)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1


def _main(args):
    body = Path(args.deck).read_text()
    title, _, rest = body.partition("\n")
    parts = [title, header(args.corner, args.cwire)]
    leaves = [leaf(name) for name in filter(None, args.cells.split(","))]
    parts += [f'.include "{path}"' for path in leaves]
    parts += [f'.include "{Path(path).resolve()}"' for path in args.spice]
    # Kit cells that the deck or its cells name come along unless listed.
    text = body + "".join(Path(path).read_text() for path in [*leaves, *args.spice])
    named = set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", text)) | set(filter(None, args.kit.split(",")))
    if named:
        parts.append(kit_cells(sorted(named)))
    parts.append(rest)
    log = run("\n".join(parts), args.dir, Path(args.deck).stem)
    for key, value in values(log).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
