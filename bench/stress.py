#!/usr/bin/env python3
# ==============================================================================
# stress.py : diffusion-edge stress between M1, M1r and M_ref
# ==============================================================================
"""Read every finger of M1, M1r and M_ref from the layout script's gm row,
with its distances to the ends of its diffusion (SA, SB), and print how far
the kit's stress model moves the M1 to M1r and M1 to M_ref current ratios.
The sign-off extraction carries no SA or SB, so this is the only run that
sees them."""

import importlib.util
import re
import sys
from pathlib import Path

from calibrated import ROOT, BenchError, environment, simulate

SCRIPT = ROOT / "layout" / "mixer_core.py"
COUNTS = {"m1": 56, "m1r": 7, "mref": 3}

# Bias of the copies: M1 and M1r drains at a running tail, M_ref a diode
GATE_VOLTS = 0.9
DRAIN_VOLTS = 0.6
FINGER = "w=2.08 l=0.25 nf=1 ad=0.3016 as=0.3016 pd=2.37 ps=2.37"


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def load_script(path=SCRIPT):
    spec = importlib.util.spec_from_file_location("mixer_core_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def classify(gate, sides):
    """Device of a finger from its gate net and the nets on its two sides."""
    if gate == "gate":
        return "m1"
    if gate == "mirror" and "xrep_tail" in sides:
        return "m1r"
    if gate == "mirror" and "mirror" in sides:
        return "mref"
    return None


def fingers(module):
    """(device, SA, SB) of every active finger in the drawn gm row."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    row = module.gm_row(layout, 0.0)
    stripes = {round(xc, 4): net for xc, net, _ in row.regions}
    length, sd = module.FINGER_L, module.SD
    found = []
    for left, right, island in row.islands:
        for x, gate in island:
            sides = {stripes.get(round(x - sd / 2, 4)), stripes.get(round(x + length + sd / 2, 4))}
            kind = classify(gate, sides)
            if kind:
                found.append((kind, x - left, right - (x + length)))
    counts = {kind: sum(k == kind for k, _, _ in found) for kind in COUNTS}
    if counts != COUNTS:
        raise BenchError(f"the gm row holds {counts} active fingers, not {COUNTS}")
    return found


def extracted_counts(text):
    """Fingers of M1, M1r and M_ref in the run's extracted core, by the same
    rule, so that the row read from the script is the one simulated."""
    counts = dict.fromkeys(COUNTS, 0)
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "mixer_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and "sky130_fd_pr__nfet_01v8" in words and "w=2.08" in words and "l=0.25" in words:
            kind = classify(words[2], {words[1], words[3]})
            if kind:
                counts[kind] += 1
    return counts


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(found):
    """Each finger twice at the same bias, with its SA/SB and without. The
    run's models and cells are added as for every bench deck."""
    drains = {"m1": "drain", "m1r": "drain_replica", "mref": "gate"}
    lines = ["stress: gm row fingers with and without their drawn SA and SB",
             f"Vgate gate 0 {GATE_VOLTS}", f"Vdrain drain 0 {DRAIN_VOLTS}",
             f"Vreplica drain_replica 0 {DRAIN_VOLTS}"]
    probes = {(copy, kind): [] for copy in ("stressed", "plain") for kind in drains}
    for n, (kind, sa, sb) in enumerate(found):
        for copy, extra in (("stressed", f" sa={sa:.3f} sb={sb:.3f}"), ("plain", "")):
            node = f"{copy}_{kind}_{n}"
            lines.append(f"V{node} {drains[kind]} {node} 0")
            lines.append(f"X{node} {node} gate 0 0 sky130_fd_pr__nfet_01v8 {FINGER}{extra}")
            probes[copy, kind].append(f"i(v{node})")
    lines += [".control", "set num_threads=1", "op"]
    for (copy, kind), currents in probes.items():
        lines.append(f"let {kind}_{copy} = {' + '.join(currents)}")
    lines += ["let m1_m1r_shift_pct = ((m1_stressed / m1r_stressed) / (m1_plain / m1r_plain) - 1) * 100",
              "let m1_mref_shift_pct = ((m1_stressed / mref_stressed) / (m1_plain / mref_plain) - 1) * 100",
              "print m1_m1r_shift_pct m1_mref_shift_pct", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shifts(text):
    """The two ratio shifts printed by the deck, each exactly once."""
    found = {}
    for name in ("m1_m1r_shift_pct", "m1_mref_shift_pct"):
        values = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"the stress deck printed {len(values)} values of {name}")
        found[name] = float(values[0])
    return found


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    found = fingers(load_script())
    extracted = extracted_counts(Path(environment("SIGNOFF_NETLIST")).read_text())
    if extracted != COUNTS:
        raise BenchError(f"the run's core holds {extracted} fingers of M1, M1r and M_ref, not {COUNTS}")
    text = simulate(ROOT / "bench" / "stress.sp", {}, folder, text=deck(found))
    for name, value in shifts(text).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
