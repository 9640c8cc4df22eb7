"""Reference model of the sequencer: bit decode, DAC steps, trim select, and its transistor count."""

import re

CAPS = ("1", "2", "3", "4", "5", "c")
# caps switched after each cycle: normal frames follow the bits, calibration frames the threshold steps
NORMAL_STEPS = {1: ("1",), 2: ("2", "3"), 3: ("4", "5")}
CAL_STEPS = {1: ("2",), 2: ("3", "4"), 3: ("5", "c")}
# trim register and one-hot select (sel2, sel1, sel0) of the cycles that use the time comparator
SELECT = {2: ("16", (0, 0, 1)), 3: ("4", (0, 1, 0)), 4: ("1", (1, 0, 0))}

# a comparator decision that comes after the sign window, and a cycle with no decision at all
LATE = "late"
MISSING = None

# share of the supply below which a node reads 0 and above which it reads 1
LOW_SHARE = 0.2
HIGH_SHARE = 0.8


def kept_decisions(decisions):
    """The (s, g) that the sequencer keeps for each resolve cycle.

    A decision that comes after the sign window, or none at all, leaves the
    previous sign, and the time comparator has sampled valid low, so g is 0.
    The sign before the first cycle is taken as 0.
    """
    kept, last = [], 0
    for sign, late in decisions:
        if sign in (LATE, MISSING):
            kept.append((last, 0))
        else:
            kept.append((sign, late))
            last = sign
    return kept


def frame_bits(decisions):
    """Seven bits, b1 first, from the (s, g) pair of C1 to C4.

    s is the sign of the cycle and g the time comparator's output; g of C1 is
    not used. The low bit of each later pair is s xnor g.
    """
    if len(decisions) != 4:
        raise ValueError("a frame has four resolve cycles")
    bits = [decisions[0][0]]
    for sign, late in decisions[1:]:
        bits += [sign, int(sign == late)]
    return bits


def code_of(bits):
    code = 0
    for bit in bits:
        code = 2 * code + bit
    return code


def controls_in(bits, cycle, calibrating=False, polarity=1):
    """hi and lo of every cap while the comparator decides in a cycle.

    cycle is 0 for SAMPLE and 1 to 4 for C1 to C4, and the caps switched
    after every earlier resolve cycle are set. hi steps the residue down and
    lo steps it up. In a normal frame a cap follows its own bit (1 is hi). In
    a calibration frame with polarity 1 the b2 cap steps the residue up by 16
    LSB after C1, and the caps switched after C2 and C3 step it back down;
    polarity 0 mirrors every step.
    """
    if cycle not in range(5):
        raise ValueError(f"no cycle {cycle} in a frame")
    state = {cap: (0, 0) for cap in CAPS}
    steps = CAL_STEPS if calibrating else NORMAL_STEPS
    bit_of = {"1": 0, "2": 1, "3": 2, "4": 3, "5": 4}
    for after in range(1, cycle):
        for cap in steps[after]:
            if calibrating:
                high = polarity if cap != "2" else 1 - polarity
            else:
                high = bits[bit_of[cap]]
            state[cap] = (high, 1 - high)
    return state


def select_in(cycle):
    """Trim register on code and (sel2, sel1, sel0) while the comparator decides in a cycle.

    The register is None in SAMPLE and C1, where the delay line is idle and
    every select is low.
    """
    if cycle not in range(5):
        raise ValueError(f"no cycle {cycle} in a frame")
    return SELECT.get(cycle, (None, (0, 0, 0)))


def logic_of(value, vdd):
    """0 or 1 for a node at a full level, None between 20 and 80 percent of the supply."""
    if value <= LOW_SHARE * vdd:
        return 0
    if value >= HIGH_SHARE * vdd:
        return 1
    return None


def sign_verdict(sign, complement, vdd):
    """Read a sign and its complement: (level, undecided, equal).

    level is the sign's logic level or None. undecided is true when the sign
    lies between 20 and 80 percent of the supply, and equal when the two
    nodes are on the same side of mid-supply.
    """
    level = logic_of(sign, vdd)
    equal = (sign >= vdd / 2) == (complement >= vdd / 2)
    return level, level is None, equal


MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$", re.I)


def _instances(text):
    """Subcircuit bodies of a netlist: {name: [instance lines]}, and the top-level lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    bodies, top, current = {}, [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]}")
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif keyword[0] in "xm":
            (bodies[current] if current is not None else top).append(words)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return bodies, top


def mos_count(text, cell):
    """Transistors in one subcircuit of a netlist, counted through every level below it.

    Each instance counts once whatever its m, and other devices of the kit
    count nothing. A subcircuit that the netlist does not define raises
    ValueError.
    """
    bodies, _ = _instances(text)
    counted = {}

    def count(name, trail):
        if name in trail:
            raise ValueError(f"{name} instantiates itself")
        if name not in bodies:
            raise ValueError(f"no subcircuit {name}")
        if name not in counted:
            total = 0
            for words in bodies[name]:
                model = [word for word in words[1:] if "=" not in word][-1]
                if MOS_MODEL.match(model):
                    total += 1
                elif words[0][0] in "mM":
                    total += 1
                elif KIT_DEVICE.match(model):
                    continue
                else:
                    total += count(model.lower(), trail + (name,))
            counted[name] = total
        return counted[name]

    return count(cell.lower(), ())
