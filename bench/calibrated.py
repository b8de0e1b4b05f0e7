#!/usr/bin/env python3
# ==============================================================================
# calibrated.py : calibrate once, then measure at the stored code
# ==============================================================================
"""Run the calibration deck with the controller co-simulated, read the stored
code, then run a measuring deck with that code on the code pins, in the same
run folder, and once more in a folder of its own for each case. Every deck
takes the sign-off header and netlist of this run."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|undefined parameter|unable to open|failed!", re.I | re.M)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

# The drawn level's schematics, for benches that read noise by device or probe
# inner nets, which the flat extraction renames.
SCHEMATIC_LEVEL = ["bias_dac", "transconductor", "switching_pair", "if_load", "replica", "mixer_core",
                   "lo_bias", "reference_divider", "strongarm", "port_termination", "mixer"]


def corner_params(header):
    """The corner's own .param lines, which the header gives after .temp."""
    found, after_temp = [], False
    for line in header.read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".temp":
            after_temp = True
        elif after_temp and words and words[0].lower() == ".param":
            found.append(line)
    return found


def assemble(deck, params, conditions=None, schematic_level=False, text=None, schematic_blocks=()):
    """The deck's body on this run's models and cells, with params set last.
    conditions (temp, vdd) replace the corner's own, for drift runs. The level
    comes from the run's netlist, extracted, unless schematic_level is set,
    which puts the level's schematics ahead of that netlist.
    schematic_blocks adds the schematics of blocks that a deck wires itself.
    text, when given, stands for the deck's own text."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    lines = (deck.read_text() if text is None else text).split("\n")
    body = [lines[0], f'.include "{header}"']
    # ngspice keeps the first of two subcircuits of one name, so the
    # schematic level goes ahead of the run's netlist
    if schematic_level:
        body += [f'.include "{ROOT / "circuit" / f"{name}.sp"}"' for name in SCHEMATIC_LEVEL]
    body.append(f'.include "{netlist}"')
    body += [f'.include "{ROOT / "circuit" / f"{name}.sp"}"' for name in schematic_blocks]
    if conditions:
        body += [f".temp {conditions[0]}", f".param vdd={conditions[1]}"]

    # ngspice keeps the last definition of a parameter, so the corner's own
    # (IBIAS among them) are set again after the deck's defaults. A drift
    # run keeps its own supply.
    restated = corner_params(Path(header))
    if conditions:
        restated = [line for line in restated if not re.match(r"(?i)\.param\s+vdd\s*=", line)]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".include":
            target = (deck.parent / words[1].strip("'\"")).resolve()
            if not target.is_file():
                raise BenchError(f"{deck.name}: cannot find {words[1]}")
            line = f'.include "{target}"'
        if words and words[0].lower() == ".end":
            body += restated
            body += [f".param {name}={value}" for name, value in params.items()]
        body.append(line)
    return "\n".join(body) + "\n"


def simulate(deck, params, folder, conditions=None, schematic_level=False, text=None, schematic_blocks=()):
    """Run one deck in the folder and return its log; any ngspice error raises."""
    target = folder / deck.name
    target.write_text(assemble(deck, params, conditions, schematic_level, text, schematic_blocks))
    log = target.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", target.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {target.name}; see {log}")
    if found := ERRORS.search(text):
        raise BenchError(f"{target.name}: '{found.group(0).strip()}'; see {log}")
    return text


def figures(text):
    return {match[1].lower(): float(match[2])
            for match in re.finditer(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", text)}


def with_analysis():
    """The environment, with the project's analysis package importable."""
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return os.environ | {"PYTHONPATH": path}


def link_controller(folder):
    """ngspice lowers the case of the controller's path, so it is linked here."""
    link = folder / "calibration_cosim.vvp"
    built = ROOT / "build" / "cosim" / "calibration_cosim.vvp"
    if not built.is_file():
        raise BenchError(f"{built} is missing; run make first")
    link.unlink(missing_ok=True)
    link.symlink_to(built)


def calibrate(folder, deck=ROOT / "bench" / "calibrate.sp", conditions=None):
    """Stored code and cycle count of one calibration with the controller."""
    found = figures(simulate(deck, {}, folder, conditions))
    for name in ("code", "cycles"):
        if name not in found:
            raise BenchError(f"the calibration deck printed no {name}")
    code = found["code"]
    if code != int(code) or not 0 <= code <= 31:
        raise BenchError(f"the calibration deck printed code = {code}, not a 5-bit code")
    return int(code), int(found["cycles"])


# ------------------------------------------------------------------------------
# Replica tracking
# ------------------------------------------------------------------------------
# The replica's drop is read with cal_en held and the LO parked, as the
# calibration saw it, and the main drop with the LO and RF running.

REPLICA_DECK = ROOT / "bench" / "replica_drop.sp"


def tracking_pct(main_drop, replica_drop):
    """How far the main drop sits from the replica's, in percent of the latter."""
    if not (replica_drop > 0 and main_drop > 0):
        raise BenchError(f"drops of {main_drop} and {replica_drop} mV cannot be compared")
    return 100.0 * (main_drop - replica_drop) / replica_drop


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------
# The code is kept through power-down while temperature and supply move. A
# slow part loses gain when hot at low supply, a fast part gains when cold at
# high supply, so each is calibrated at the opposite end of both ranges.

DRIFT = {
    "ss": ((-40, 1.98), (85, 1.62)),
    "tt": ((-40, 1.98), (85, 1.62)),
    "ff": ((85, 1.62), (-40, 1.98)),
}


def drift_conditions():
    process = environment("SIGNOFF_PROCESS")
    if process not in DRIFT:
        raise BenchError(f"no drift direction is set for process {process}")
    return DRIFT[process]


# ------------------------------------------------------------------------------
# Measuring cases
# ------------------------------------------------------------------------------
# One calibration can serve several runs of the measuring deck, each with its
# own parameters, folder and post command output.

def parameters(items):
    found = {}
    for item in items:
        name, equals, value = item.partition("=")
        if not (equals and name and value):
            raise BenchError(f"'{item}' is not NAME=VALUE")
        found[name] = value
    return found


def post(command, folder):
    done = subprocess.run(command, shell=True, cwd=folder, capture_output=True, text=True, env=with_analysis())
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the post command failed in {folder.name}: {done.stderr.strip()[-300:]}")
    return done.stdout


def case_figure(text, figure):
    """The one figure that the post command printed for a case."""
    found = figures(text)
    if len(found) != 1:
        raise BenchError(f"case {figure}: the post command printed {len(found)} figures, not one")
    return next(iter(found.values()))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, help="measuring deck")
    parser.add_argument("--calibration", type=Path, default=ROOT / "bench" / "calibrate.sp")
    parser.add_argument("--post", default="", help="command run in the folder after the measuring deck")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE for the measuring deck")
    parser.add_argument("--figures", default="", help="comma-separated measures of the measuring deck to print")
    parser.add_argument("--drift", action="store_true",
                        help="calibrate at one end of temperature and supply, measure at the other")
    parser.add_argument("--case", nargs="+", action="append", default=[], metavar=("FIGURE", "NAME=VALUE"),
                        help="run the measuring deck again with these parameters added, in a folder of its own, "
                             "and print the one figure of the post command there as FIGURE")
    parser.add_argument("--tracking", action="store_true",
                        help="also read the replica's drop at the stored code and print how far the measuring "
                             "deck's main_drop_mv sits from it")
    arguments = parser.parse_args()
    folder = Path(environment("SIGNOFF_DIR"))
    if arguments.case and not arguments.post:
        raise BenchError("--case measures with the post command, so it needs --post")

    link_controller(folder)

    calibrate_at, measure_at = drift_conditions() if arguments.drift else (None, None)
    code, cycles = calibrate(folder, arguments.calibration.resolve(), calibrate_at)
    print(f"code = {code}")
    print(f"cycles = {cycles}")

    params = {"code": code} | parameters(arguments.param)
    measured = figures(simulate(arguments.deck.resolve(), params, folder, measure_at))
    for name in filter(None, arguments.figures.split(",")):
        if name not in measured:
            raise BenchError(f"the measuring deck printed no {name}")
        print(f"{name} = {measured[name]:.6g}")

    if arguments.tracking:
        if "main_drop_mv" not in measured:
            raise BenchError("the measuring deck printed no main_drop_mv")
        replica = figures(simulate(REPLICA_DECK, {"code": code}, folder, measure_at))
        if "drop_mv" not in replica:
            raise BenchError(f"{REPLICA_DECK.name} printed no drop_mv")
        print(f"main_drop_mv = {measured['main_drop_mv']:.6g}")
        print(f"replica_drop_mv = {replica['drop_mv']:.6g}")
        print(f"tracking_pct = {tracking_pct(measured['main_drop_mv'], replica['drop_mv']):.6g}")

    if arguments.post:
        sys.stdout.write(post(arguments.post, folder))

    for figure, *settings in arguments.case:
        case_params = params | parameters(settings)
        case_folder = folder / figure
        case_folder.mkdir(exist_ok=True)
        simulate(arguments.deck.resolve(), case_params, case_folder, measure_at)
        print(f"{figure} = {case_figure(post(arguments.post, case_folder), figure):.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
