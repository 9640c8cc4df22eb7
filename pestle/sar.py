"""Bit decode and DAC steps of a conversion frame, as the sequencer must make them."""

CAPS = ("1", "2", "3", "4", "5", "c")
# caps switched after each cycle: normal frames follow the bits, calibration frames the threshold steps
NORMAL_STEPS = {1: ("1",), 2: ("2", "3"), 3: ("4", "5")}
CAL_STEPS = {1: ("2",), 2: ("3", "4"), 3: ("5", "c")}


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


def dac_state(bits, cycle, calibrating=False, polarity=1):
    """hi and lo of every cap at the end of a cycle (1 to 4) of a frame.

    hi steps the residue down and lo steps it up. In a normal frame a cap
    follows its own bit (1 is hi). In a calibration frame with polarity 1 the
    b2 cap steps the residue up by 16 LSB after C1, and the caps switched
    after C2 and C3 step it back down; polarity 0 mirrors every step.
    """
    state = {cap: (0, 0) for cap in CAPS}
    steps = CAL_STEPS if calibrating else NORMAL_STEPS
    bit_of = {"1": 0, "2": 1, "3": 2, "4": 3, "5": 4}
    for after in range(1, min(cycle, 3) + 1):
        for cap in steps[after]:
            if calibrating:
                high = polarity if cap != "2" else 1 - polarity
            else:
                high = bits[bit_of[cap]]
            state[cap] = (high, 1 - high)
    return state
