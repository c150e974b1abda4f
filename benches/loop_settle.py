# ----------------------------------------------------------------------------
# loop_settle.py -- behavioural DCO and divider for the settling run
# ----------------------------------------------------------------------------
import math

from benches.cosim.deck import CODE_LINES

HOLD_CYCLES  = 20           # lock must hold this long before the run stops
SETTLE_LIMIT = 200          # reference cycles without lock before giving up
LINE_LOAD    = "10f"        # wire and switch gate on every controller line
FB_LOAD      = "15f"        # the route from the divider to the TDC
RESET_LOAD   = "20f"        # the divider's reset inputs


def held_phase(delay, frequency):
    """Divider phase, in feedback cycles, held while div_rst is high.

    fb rises at whole phases, so the first rising edge comes `delay` after
    the release. The phase is held just above a whole number, which keeps
    fb high until half a period after the release, as long as the delay is
    a little under one feedback period.
    """
    phase = 1 - delay * frequency / 32
    if not 0.002 <= phase <= 0.45:
        raise ValueError(f"a release-to-edge delay of {delay * 1e9:.3f} ns holds the divider "
                         f"at phase {phase:.4f}, outside 0.002 to 0.45")
    return phase


def edge_gain(rise_time, frequency):
    """Gain inside tanh(gain sin(2 pi phase)) for a 10 to 90 % rise of rise_time."""
    return 2 * math.atanh(0.8) / (2 * math.pi * frequency / 32 * rise_time)


def dco_divider(fit, delay, rise_time, frequency):
    """Subcircuit of the fitted DCO and divider, driven by the code lines.

    fit holds band, fine, f_hz (at that band and fine code), hz_per_fine
    and hz_per_band, the last two signed. frequency is the one the DCO runs
    at after the release, which sets the held phase and the edge gain.
    """
    thermometer = " + ".join(f"v(coarse_th{bit})" for bit in range(31))
    segments = " + ".join(f"v(fine_seg{bit})" for bit in range(3, 10))
    ports = CODE_LINES + ["dco_en", "div_rst", "fb", "vdd", "vss"]
    return "\n".join([
        ".subckt dco_divider_fitted",
        *["+ " + " ".join(ports[start:start + 8]) for start in range(0, len(ports), 8)],
        "",
        "* band and fine code from the line levels",
        f"bband band vss v = ({thermometer})/v(vdd)",
        f"bfine fine vss v = (8*({segments}) + 4*v(fine_seg2) + 2*v(fine_seg1)"
        " + v(fine_seg0))/v(vdd)",
        "benable enable vss v = 0.5*(1 + tanh((v(dco_en) - v(vdd)/2)/50m))",
        "breset  held   vss v = 0.5*(1 + tanh((v(div_rst) - v(vdd)/2)/50m))",
        "",
        "* frequency in GHz",
        f"bfrequency frequency vss v = v(enable)*1e-9*({fit['f_hz']:.6e}"
        f" + {fit['hz_per_band']:.6e}*(v(band) - {fit['band']})"
        f" + {fit['hz_per_fine']:.6e}*(v(fine) - {fit['fine']}))",
        "",
        "* divider phase in feedback cycles, 1 nF so that 1 A is one cycle a ns",
        "bphase vss phase i = (1 - v(held))*v(frequency)/32"
        f" + v(held)*({held_phase(delay, frequency):.6f} - v(phase))",
        "cphase phase vss 1n",
        "* A DC path for the operating point, which found none for the bare integrator",
        "* at ff with the extracted TDC. Its time constant is 1000 s.",
        "rphase phase vss 1e12",
        "",
        "* fb rises at every whole phase",
        f"bfb fb_source vss v = v(vdd)*0.5*(1 + tanh({edge_gain(rise_time, frequency):.3f}"
        "*sin(2*pi*v(phase))))",
        "rfb fb_source fb 100",
        ".ends dco_divider_fitted",
        "",
    ])


def line_loads():
    """Line loads of the analog top, with about the divider's reset inputs on div_rst."""
    lines = CODE_LINES + ["bias_en", "dco_en", "tdc_arm", "out_en"]
    return ([f"cload_{line} {line} 0 {LINE_LOAD}" for line in lines]
            + [f"cload_div_rst div_rst 0 {RESET_LOAD}"])


def lock_monitor():
    """lock_held counts 10 ns periods of held lock, 1 V a period, and clears when lock falls."""
    high = "0.5*(1 + tanh((v(lock) - v(vdd)/2)/50m))"
    return [
        f"bmonitor 0 lock_held i = 1e-4*{high} - (1 - {high})*v(lock_held)*10m",
        "cmonitor lock_held 0 1p",
        "rmonitor lock_held 0 1e12",
    ]


def stop_line(hold=HOLD_CYCLES):
    return f"stop when v(lock_held) > {hold}"
