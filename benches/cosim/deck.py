# ----------------------------------------------------------------------------
# deck.py -- controller subcircuit with its bridges for d_cosim
# ----------------------------------------------------------------------------
# ---------------------------------------------------------------- lines
# Digital vectors follow the module's ports, inputs before outputs, most
# significant bit first. The subcircuit's own ports run from bit 0 upward.
INPUTS = ["clk_ref", "rst_n"] + [f"q{bit}" for bit in range(7, -1, -1)]
OUTPUTS = ([f"coarse_th{bit}" for bit in range(30, -1, -1)]
           + [f"fine_seg{bit}" for bit in range(9, -1, -1)]
           + [f"tail{bit}" for bit in range(4, -1, -1)]
           + ["tail_fast", "dither1", "dither0", "bias_en", "dco_en", "div_rst", "tdc_arm", "out_en",
              "lock"])
CODE_LINES = ([f"coarse_th{bit}" for bit in range(31)] + [f"fine_seg{bit}" for bit in range(10)]
              + [f"tail{bit}" for bit in range(5)])
PORTS = (["clk_ref", "rst_n"] + [f"q{bit}" for bit in range(8)] + CODE_LINES
         + ["tail_fast", "dither0", "dither1", "bias_en", "dco_en", "div_rst", "tdc_arm", "out_en", "lock"])

# Each line leaves through 2 kOhm, the output resistance of a standard cell.
LINE_RESISTANCE = "2k"
CLOCK_TO_OUTPUT = "100p"


# ---------------------------------------------------------------- codes

def coarse_lines(band):
    return [1 if bit < band else 0 for bit in range(31)]


def fine_lines(code):
    binary = [(code >> bit) & 1 for bit in range(3)]
    thermometer = [1 if line < code >> 3 else 0 for line in range(7)]
    return binary + thermometer


def tail_lines(code):
    return [(code >> bit) & 1 for bit in range(5)]


def as_word(bits):
    return sum(bit << index for index, bit in enumerate(bits))


def start_levels(band, fine, tail):
    """Every controller output at time zero: presets loaded, enables on, divider held.

    The loop is not locked yet, so the tail filter is bypassed.
    """
    levels = dict(zip(CODE_LINES, coarse_lines(band) + fine_lines(fine) + tail_lines(tail)))
    levels.update({"tail_fast": 1, "bias_en": 1, "dco_en": 1, "div_rst": 1, "tdc_arm": 1,
                   "out_en": 1, "dither0": 0, "dither1": 0, "lock": 0})
    return levels


def start_parameters(band, fine, tail):
    """The module parameters that carry the same start levels."""
    return {"START_COARSE": as_word(coarse_lines(band)), "START_FINE": as_word(fine_lines(fine)),
            "START_TAIL": as_word(tail_lines(tail))}


# ---------------------------------------------------------------- subcircuit

def wrapped(names, width=8):
    return ["+ " + " ".join(names[start:start + width]) for start in range(0, len(names), width)]


def controller_subckt(start_levels, vvp="build/cosim/foscholder_ctrl_cosim.vvp"):
    """foscholder_ctrl_cosim with its line bridges.

    start_levels maps every output line to its level (0 or 1) at time zero.
    The module sends each line as its difference from that level, so a line
    that starts high leaves through an inverting bridge.
    """
    missing = set(OUTPUTS) - set(start_levels)
    if missing:
        raise ValueError(f"no start level for {sorted(missing)}")
    digital = [f"d_{name}" for name in OUTPUTS]
    lines = [".subckt foscholder_ctrl_cosim", *wrapped(PORTS), ""]

    # inputs, read at half supply
    lines += ["aread", "+ [" + " ".join(INPUTS) + "]",
              "+ [" + " ".join(f"d_{name}" for name in INPUTS) + "]", "+ read_half_supply",
              ".model read_half_supply adc_bridge",
              "+ in_low = {vdd/2}  in_high = {vdd/2}  rise_delay = 1p  fall_delay = 1p", ""]

    # controller
    lines += ["acontroller", "+ [" + " ".join(f"d_{name}" for name in INPUTS) + "]",
              "+ [", *wrapped(digital), "+ ]", "+ controller",
              ".model controller d_cosim",
              '+ simulation = "ivlng"',
              f'+ sim_args   = ["{vvp}"]',
              f"+ delay      = {CLOCK_TO_OUTPUT}", ""]

    # outputs
    for level, model in ((0, "drive_from_low"), (1, "drive_from_high")):
        names = [name for name in OUTPUTS if start_levels[name] == level]
        if not names:
            continue
        lines += [f"a{model}", "+ [", *wrapped([f"d_{name}" for name in names]), "+ ]",
                  "+ [", *wrapped([f"o_{name}" for name in names]), "+ ]", f"+ {model}"]
    lines += [".model drive_from_low dac_bridge",
              "+ out_low = 0  out_high = {vdd}  out_undef = 0  t_rise = 20p  t_fall = 20p",
              ".model drive_from_high dac_bridge",
              "+ out_low = {vdd}  out_high = 0  out_undef = {vdd}  t_rise = 20p  t_fall = 20p", ""]
    lines += [f"r_{name} o_{name} {name} {LINE_RESISTANCE}" for name in OUTPUTS]
    lines += [".ends foscholder_ctrl_cosim", ""]
    return "\n".join(lines)
