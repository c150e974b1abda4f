# ----------------------------------------------------------------------------
# logic_plant.py -- cycle-level DCO, divider and TDC for the logic bench
# ----------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.blocks import (BANDS, DIVIDE, FINE_CODES, TDC_LINES, DcoPoint, DcoTable, Divider,
                          FitError, Tdc, fit_uniform_dco)
from model.loop import CODE_DELAY, F_TARGET, dco_frequency, tdc_word
from model.sequencer import Inputs

ALL_LINES = (1 << TDC_LINES) - 1
HALF      = DIVIDE // 2


@dataclass(frozen=True)
class Setting:
    """DCO, divider, TDC and swing of one corner, with the run behind each."""
    name:        str
    dco:         DcoTable
    divider:     Divider
    tdc:         Tdc
    trip_tail:   int        # lowest tail code at which amp_ok is high
    temperature: float      # C, where the cases start
    runs:        dict

    def frequency(self, band, fine, temperature=None):
        temperature = self.temperature if temperature is None else temperature
        return float(self.dco.frequency(band, fine, temperature))

    def span(self, temperature=None):
        """Lowest and highest DCO frequency over every band and fine code."""
        return (self.frequency(BANDS - 1, FINE_CODES - 1, temperature),
                self.frequency(0, 0, temperature))


def fit_one_temperature(points):
    """1/f^2 = a + b band + c fine at a single temperature, held at every temperature.

    Two fine codes can't tell the lines apart, so they weigh 1, 2, 4 and 8.
    """
    if len(points) < 4:
        raise FitError(f"{len(points)} DCO points, at least 4 needed")
    if len({point.band for point in points}) < 2 or len({point.fine for point in points}) < 2:
        raise FitError("the DCO points do not vary both codes")
    design = np.array([[1.0, point.band, point.fine] for point in points])
    target = np.array([1.0 / point.frequency ** 2 for point in points])
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    if solution[1] <= 0 or solution[2] <= 0:
        raise FitError("the DCO frequency does not fall as a code rises")
    coefficients = np.zeros((3, 3))
    coefficients[:, 0] = solution
    table = DcoTable.uniform(coefficients, (points[0].temperature,))
    residual = max(abs(table.frequency(point.band, point.fine, 0.0) / point.frequency - 1)
                   for point in points)
    return DcoTable.uniform(coefficients, (points[0].temperature,), residual)


def load_setting(path):
    """A corner's setting from its TOML case file."""
    path = Path(path)
    try:
        text = tomllib.loads(path.read_text())
        name = str(text["name"])
        temperature = float(text["temperature"])
        dco, tdc, divider, swing = text["dco"], text["tdc"], text["divider"], text["swing"]
        points = [DcoPoint(float(row[0]), int(row[1]), int(row[2]), float(row[3]) * 1e9)
                  for row in dco["points"]]
        thresholds = np.array([float(value) * 1e-12 for value in tdc["thresholds_ps"]])
        dither_step = float(tdc["dither_step_ps"]) * 1e-12
        release = float(divider["release_delay_ns"]) * 1e-9
        latency = float(divider["latency_ps"]) * 1e-12
        trip_tail = int(swing["trip_tail"])
        runs = {part: str(text[part]["run"]) for part in ("dco", "tdc", "divider", "swing")}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, IndexError) as error:
        raise FitError(f"{path}: {error!r}") from error

    if any(len(row) != 4 for row in dco["points"]):
        raise FitError(f"{path}: a DCO point is not temperature, band, fine, GHz")
    if len(thresholds) != TDC_LINES or np.any(np.diff(thresholds) <= 0):
        raise FitError(f"{path}: the TDC needs {TDC_LINES} rising thresholds")
    values = [temperature, dither_step, release, latency, *thresholds]
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{path}: a figure is not finite")
    if not 0 < latency < release or dither_step <= 0 or not 0 <= trip_tail <= 31:
        raise FitError(f"{path}: divider, dither or swing figures out of range")

    temperatures = sorted({point.temperature for point in points})
    table = fit_uniform_dco(points) if len(temperatures) == 3 else \
        fit_one_temperature(points) if len(temperatures) == 1 else None
    if table is None:
        raise FitError(f"{path}: DCO points at {len(temperatures)} temperatures, need 1 or 3")
    return Setting(name, table, Divider(release, latency), Tdc(thresholds, dither_step),
                   trip_tail, temperature, runs)


# ---------------------------------------------------------------- plant

class Plant:
    """DCO phase, divider and TDC, advanced half a reference cycle at a time.

    Codes and enables take effect CODE_DELAY after the clock edge that sets
    them, the enables on the rising edge and the code lines on the falling
    one. The divider's first feedback edge lands release_delay after its
    release at the frequency of that moment, and every DIVIDE DCO cycles
    after that.
    """

    def __init__(self, setting):
        self.setting = setting
        self.coefficients = setting.dco.packed()
        self.thresholds = np.ascontiguousarray(setting.tdc.thresholds, dtype=np.float64)
        self.phase = 0.0            # DCO cycles
        self.released = False
        self.next_count = 0.0       # DCO phase of the next counted edge
        self.edges = []             # feedback rising edges, s
        self.stopped = False        # divider output held low
        self.stuck_word = None      # TDC output held at one word
        self.frozen_band = None     # coarse bank held at one band
        self.trip_tail = setting.trip_tail
        self.frequency = 0.0

    def kick(self):
        """Start of a reference cycle, where a plant with phase noise adds it."""

    def advance(self, start, stop, band, fine, dco_en, div_rst, temperature):
        """Run from start + CODE_DELAY to stop + CODE_DELAY at the codes set at start.

        Returns the feedback rising edges (s) counted in the interval.
        """
        if stop <= start:
            raise ValueError("the interval must move forward")
        if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
            raise ValueError(f"band {band} or fine code {fine} out of range")
        if self.frozen_band is not None:
            band = self.frozen_band
        coded = float(dco_frequency(self.coefficients, band, fine, temperature))
        frequency = coded if dco_en else 0.0
        latency = self.setting.divider.latency
        if div_rst:
            self.released = False
        elif not self.released:
            self.released = True
            self.next_count = self.phase + (self.setting.divider.release_delay - latency) * coded

        begin = start + CODE_DELAY
        end = self.phase + frequency * (stop - start)
        found = []
        while self.released and frequency > 0 and self.next_count <= end:
            edge = begin + (self.next_count - self.phase) / frequency + latency
            if not self.stopped:
                found.append(edge)
            self.next_count += DIVIDE
        self.phase = end
        self.frequency = frequency
        self.edges = (self.edges + found)[-8:]
        return found

    def word(self, reference, armed, dither, period):
        """TDC code of one reference edge.

        The feedback edge nearest the reference edge within half a period is
        measured. With none, every line reads on, as for a very late edge; a
        TDC that is not armed reads no line.
        """
        if not armed:
            return 0
        if self.stuck_word is not None:
            return self.stuck_word
        near = [edge - reference for edge in self.edges if abs(edge - reference) < period / 2]
        if not near:
            return ALL_LINES
        error = min(near, key=abs)
        return int(tdc_word(error, self.thresholds, self.setting.tdc.dither_step, dither))

    def amp_ok(self, dco_en, tail):
        return int(bool(dco_en) and tail >= self.trip_tail)

    def fall(self, rise):
        """Falling edge of the feedback pulse that rises at rise."""
        frequency = self.frequency or self.setting.frequency(16, 32)
        return rise + HALF / frequency


def lock_codes(setting, temperature=None, frequency=F_TARGET):
    """Real fine code of frequency in each band that reaches it."""
    temperature = setting.temperature if temperature is None else temperature
    fine = {band: float(setting.dco.fine_code(band, frequency, temperature)) for band in range(BANDS)}
    return {band: code for band, code in fine.items() if 0 <= code <= FINE_CODES - 1}


# ---------------------------------------------------------------- twin in the loop

class TwinLoop:
    """The controller twin closed round the plant, as the logic bench closes the RTL.

    Time runs in whole reference periods from zero. Feedback edges are counted
    in the cycle they fall in.
    """

    def __init__(self, setting, controller, period=10e-9):
        self.setting = setting
        self.controller = controller
        self.plant = Plant(setting)
        self.period = period
        self.cycle = 0
        self.rises = []
        self.armed = 0
        self.dither = 0
        self.temperature = setting.temperature
        self.outputs = controller.outputs(controller.pending)

    def inside(self, now):
        return sum(1 for rise in self.rises if now < rise < now + self.period)

    def step(self, pins):
        """One cycle on the bus, standby and rst_n of pins, with tdc_q, fb_edges and amp_ok from the plant."""
        now = self.cycle * self.period
        middle = now + self.period / 2
        after = self.controller.edge()
        temperature = self.temperature(self.cycle) if callable(self.temperature) else self.temperature

        # rising edge to falling edge, on the code lines of the falling edge before
        self.plant.kick()
        self.rises += self.plant.advance(now, middle, *line_codes(after), after["dco_en"],
                                         after["div_rst"], temperature)
        word = self.plant.word(now, self.armed, self.dither, self.period)
        counted = self.inside(now)
        self.controller.drive(Inputs(tdc_q=word, fb_edges=counted,
                                     amp_ok=self.plant.amp_ok(after["dco_en"], after["tail"]),
                                     standby=pins.standby, rst_n=pins.rst_n, psel=pins.psel,
                                     penable=pins.penable, pwrite=pins.pwrite, paddr=pins.paddr,
                                     pwdata=pins.pwdata))
        self.outputs = self.controller.fall()

        # falling edge to the next rising edge, on the new code lines
        self.rises += self.plant.advance(middle, now + self.period, *line_codes(self.outputs),
                                         after["dco_en"], after["div_rst"], temperature)
        self.controller.feedback(self.inside(now) - counted)
        self.rises = [rise for rise in self.rises if rise >= now + self.period]
        self.armed, self.dither = self.outputs["tdc_arm"], self.outputs["tdc_dither"]
        self.cycle += 1
        return self.outputs


def line_codes(outputs):
    """Band and fine code on the coarse_th and fine_seg lines."""
    segments = outputs["fine_seg"]
    return bin(outputs["coarse_th"]).count("1"), 8 * bin(segments >> 3).count("1") + (segments & 7)
