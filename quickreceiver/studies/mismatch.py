"""Random ratio error of a current mirror: the estimate from the kit's mismatch terms, and a Monte Carlo of the bare pair.

python -m quickreceiver.studies.mismatch nfet_01v8 2.5 3.5 4 4 --samples 200
"""

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from quickreceiver import spice, tech
from quickreceiver.sizing.compensation import with_mismatch

CURRENT = 50e-6
# bare pairs in one deck, each instance drawing its own mismatch
PAIRS = 20


class MismatchError(RuntimeError):
    pass


def continuous_models():
    folder = spice.model_library().parent / "continuous"
    found = [folder / "models_fet.spice", folder / "models_global.spice"]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise MismatchError(f"the kit's model files are missing: {', '.join(missing)}")
    return found


def subcircuit_parts(text, device):
    """The parameter text and the instance text of the kit's subcircuit of device, continuations joined."""
    match = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s.*?(?=^\.model)", text, re.S | re.M)
    if not match:
        raise MismatchError(f"the kit's models hold no subcircuit sky130_fd_pr__{device}")
    lines = [line for line in match.group(0).splitlines()[1:] if line.strip() and not line.startswith("*")]
    instance = next((index for index, line in enumerate(lines) if line[:1] in "Mm"), None)
    if instance is None:
        raise MismatchError(f"sky130_fd_pr__{device} holds no transistor in the kit's models")
    joined = [" ".join(line.lstrip("+").strip() for line in part) for part in (lines[:instance], lines[instance:])]
    return joined[0].removeprefix(".param"), joined[1]


def assignments(text):
    """name = value pairs of a SPICE parameter text, a value being a number, a word or a braced expression."""
    return dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", text))


def vth_sigma(device, w, l):
    """The kit's standard deviation of one finger's threshold shift (V), w and l in um.

    The library that the sign-off simulates varies only delvto in nfet_01v8 and pfet_01v8, so the slope
    is read from delvto's response to its one AGAUSS draw, with the kit's geometry factor included.
    """
    if device not in tech.TRANSISTORS:
        raise MismatchError(f"device {device!r} is not one of {', '.join(tech.TRANSISTORS)}")
    fet, global_ = (path.read_text() for path in continuous_models())
    parameter_text, instance_text = subcircuit_parts(fet, device)
    params = assignments(parameter_text)
    params["delvto"] = assignments(instance_text).get("delvto")
    slopes = {name: float(value) for name, value in re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+\d.eE]+)", global_, re.M)}
    if params["delvto"] is None:
        raise MismatchError(f"sky130_fd_pr__{device} has no delvto in the kit's models")

    def evaluate(draw):
        names = dict(slopes, l=l, w=w, mult=1, nf=1, MC_MM_SWITCH=1, mismatch_factor=1, sqrt=math.sqrt,
                     AGAUSS=lambda *_: draw)

        def value(name):
            if name in names:
                return names[name]
            if name in params:
                names[name] = run(params[name])
                return names[name]
            # corner offsets of the threshold, nothing of mismatch
            if name.startswith("sw_") and not name.startswith("sw_mm_"):
                return 0.0
            raise MismatchError(f"sky130_fd_pr__{device}: delvto needs {name}, which the kit's models do not give")

        def run(expression):
            body = expression.strip("{}'")
            words = set(re.findall(r"[A-Za-z_]\w*", body))
            scope = {word: value(word) for word in words}
            return eval(body, {"__builtins__": {}}, scope)

        return run(params["delvto"])

    sigma = abs(evaluate(1.0) - evaluate(0.0))
    if not sigma > 0:
        raise MismatchError(f"sky130_fd_pr__{device}: delvto does not respond to its mismatch draw")
    return sigma


def model_name(device):
    return f"m.xa.msky130_fd_pr__{device}"


def operating_point(device, finger_w, l, current, folder, corner="tt"):
    """gm/Id (1/V) and |Vgs| (V) of one diode-connected finger carrying current (A), from an ngspice operating point."""
    entry = spice.corner(corner)
    if device == "pfet_01v8":
        lines = [f"Vdd vdd 0 {entry.vdd}", f"I1 d 0 {current}", f"Xa d d vdd vdd sky130_fd_pr__{device} w={finger_w} l={l}"]
        diode = f"{entry.vdd} - v(d)"
    else:
        lines = [f"I1 0 d {current}", f"Xa d d 0 0 sky130_fd_pr__{device} w={finger_w} l={l}"]
        diode = "v(d)"
    name = model_name(device)
    deck = "\n".join([f"* gm/Id of one {device} finger", spice.header(entry).rstrip(), *lines, ".control", "op",
                      f"let gm_id = abs(@{name}[gm] / @{name}[id])", f"let diode_v = {diode}", "print gm_id",
                      "print diode_v", ".endc", ".end", ""])
    output = spice.run(deck, folder)
    return spice.value(output, "gm_id"), spice.value(output, "diode_v")


@dataclass(frozen=True)
class Estimate:
    gm_id: float
    finger_sigma_v: float
    sigma_pct: float
    diode_v: float = float("nan")

    @property
    def three_sigma_pct(self):
        return 3 * self.sigma_pct


def estimate(device, finger_w, l, fingers_a, fingers_b, folder, current=CURRENT, corner="tt"):
    """The random ratio error of A (fingers_a, diode, carrying current) against B at the same finger current.

    A device of N fingers averages N independent draws, so its threshold varies by sigma / sqrt(N), and B's
    output moves by gm/Id times the difference of the two thresholds.
    """
    for count in (fingers_a, fingers_b):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise MismatchError(f"finger counts must be whole numbers of at least 1, not {count!r}")
    sigma = vth_sigma(device, finger_w, l)
    gm_id, diode = operating_point(device, finger_w, l, current / fingers_a, folder, corner)
    spread = sigma * math.sqrt(1 / fingers_a + 1 / fingers_b)
    return Estimate(gm_id, sigma, 100 * gm_id * spread, diode)


def per_bin_header(entry):
    """The older per-bin models under libs.tech/ngspice, whose nfet and pfet draw vth0, voff and toxe, at entry's process."""
    library = tech.pdk_root() / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    if not library.is_file():
        raise MismatchError(f"the kit's per-bin model library is missing: {library}")
    return f".lib {library} {entry.process}\n.temp {entry.temp}\n.param vdd={entry.vdd}\n"


def pair_deck(device, finger_w, l, fingers_a, fingers_b, current, pairs=PAIRS, per_bin=False):
    """Bare pairs of separate finger instances, each with its output held at its reference's drain voltage."""
    entry = spice.corner("tt")
    ratio = fingers_b / fingers_a
    header = per_bin_header(entry) if per_bin else spice.header(entry)
    lines = [f"* {pairs} bare {device} pairs of {fingers_a} and {fingers_b} fingers", header.rstrip()]
    pfet = device == "pfet_01v8"
    rail = "vdd" if pfet else "0"
    if pfet:
        lines.append(f"Vdd vdd 0 {entry.vdd}")
    control = [".control", "op"]
    for pair in range(pairs):
        a, b, held = f"a{pair}", f"b{pair}", f"h{pair}"
        lines.append(f"I{pair} {a} 0 {current}" if pfet else f"I{pair} 0 {a} {current}")
        for finger in range(fingers_a):
            lines.append(f"Xa{pair}_{finger} {a} {a} {rail} {rail} sky130_fd_pr__{device} w={finger_w} l={l}")
        for finger in range(fingers_b):
            lines.append(f"Xb{pair}_{finger} {b} {a} {rail} {rail} sky130_fd_pr__{device} w={finger_w} l={l}")
        lines.append(f"E{pair} {held} 0 {a} 0 1")
        # the sense source carries the output current in the direction that the mirror drives it
        lines.append(f"Vs{pair} {b} {held} 0" if pfet else f"Vs{pair} {held} {b} 0")
        control += [f"let pair{pair}_error = 100 * (i(vs{pair}) / ({ratio} * {current}) - 1)", f"print pair{pair}_error"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def monte_carlo(device, finger_w, l, fingers_a, fingers_b, folder, seeds, current=CURRENT, per_bin=False):
    """Ratio errors (%) of PAIRS bare pairs for each seed, the kit's mismatch switched on."""
    deck = pair_deck(device, finger_w, l, fingers_a, fingers_b, current, per_bin=per_bin)
    errors = []
    for seed in seeds:
        output = spice.run(with_mismatch(deck, seed), Path(folder) / f"seed_{seed}")
        found = [spice.value(output, f"pair{pair}_error") for pair in range(PAIRS)]
        errors += found
    # Nominal samples still differ by solver noise, far under 1e-4 %, so that is the floor.
    if len(errors) < 2 or statistics.pstdev(errors) < 1e-4:
        raise MismatchError("the samples agree within 1e-4 %, so mismatch was not on")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.studies.mismatch", description=__doc__.splitlines()[0])
    parser.add_argument("device", choices=sorted(tech.TRANSISTORS))
    parser.add_argument("finger_w", type=float, help="um")
    parser.add_argument("l", type=float, help="um")
    parser.add_argument("fingers_a", type=int)
    parser.add_argument("fingers_b", type=int)
    parser.add_argument("--samples", type=int, default=200, help=f"a multiple of {PAIRS}")
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--corner", default="tt", help="corner of the estimate's operating point; the Monte Carlo is at tt")
    parser.add_argument("--per-bin", action="store_true",
                        help="run the Monte Carlo on the older per-bin models, which the sign-off does not load")
    options = parser.parse_args(argv)
    if options.samples < PAIRS or options.samples % PAIRS:
        parser.error(f"--samples must be a multiple of {PAIRS}")
    try:
        found = estimate(options.device, options.finger_w, options.l, options.fingers_a, options.fingers_b,
                         Path(options.out) / "op", corner=options.corner)
        errors = monte_carlo(options.device, options.finger_w, options.l, options.fingers_a, options.fingers_b,
                             Path(options.out) / "mc", range(1, options.samples // PAIRS + 1), per_bin=options.per_bin)
    except (MismatchError, spice.SimulationError, tech.TechError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    sigma = statistics.stdev(errors)
    print(f"at {options.corner}: gm/Id {found.gm_id:.3f} 1/V and diode |Vgs| {found.diode_v:.3f} V, "
          f"finger threshold sigma {1e3 * found.finger_sigma_v:.4f} mV")
    print(f"estimate at {options.corner}: sigma {found.sigma_pct:.3f} %, 3-sigma {found.three_sigma_pct:.3f} %")
    models = "the older per-bin models" if options.per_bin else "the sign-off's models"
    print(f"Monte Carlo of {len(errors)} bare pairs on {models}: mean {statistics.mean(errors):.3f} %, sigma {sigma:.3f} %, "
          f"3-sigma {3 * sigma:.3f} %, largest {max(errors, key=abs):.3f} %")
    print(f"samples' sigma over the estimate: {sigma / found.sigma_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
