# ----------------------------------------------------------------------------
# tdc.py -- layout of the eight-stage vernier TDC
# ----------------------------------------------------------------------------
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# ---------------------------------------------------------------- layers
DIFF   = (65, 20)
TAP    = (65, 44)
NWELL  = (64, 20)
POLY   = (66, 20)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
NPC    = (95, 20)
LVTN   = (125, 44)
TEXT   = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# ---------------------------------------------------------------- floorplan
# Every device has its own diffusion. Gates meet their net's met2 track in the
# gate channel between the rows; sources and drains reach the supply rails or
# the met2 tracks of the channels outside the rows, and met3 links join a
# net's pieces across the rows.
PITCH      = 1.2            # gate columns
SD         = 0.29           # source and drain length
N_ROWS     = 4.0            # widest NMOS
P_ROWS     = 5.0            # widest PMOS
TRACK      = 0.42           # met2 track pitch
N_TRACKS   = [0.90, 1.32]
Y_NTOP     = N_TRACKS[-1] + 0.48 + N_ROWS
GATE_TRACKS = [Y_NTOP + 0.45 + TRACK * i for i in range(9)]
Y_PBOT     = GATE_TRACKS[-1] + 0.45
P_TRACKS   = [Y_PBOT + P_ROWS + 0.45]
Y_VDD      = P_TRACKS[-1] + 0.34
RAIL       = 0.48

FRONT      = 13             # columns before stage 0
STAGE      = 18             # columns of one stage
STAGES     = 8

# Gate tracks. Every stage is drawn alike, so that every flop sees the same
# coupling and the same offset. Tracks 2 and 7 are left empty in the stages to
# keep the taps off the latch nets.
G_MID      = 0
G_RT       = 1
G_PAD      = 2
G_OUTN     = 3
G_OUTP     = 4
G_Q        = 5
G_QB       = 6
G_ARMB     = 7
G_FT       = 8

# ---------------------------------------------------------------- balance
# Each fb tap and mid must carry the wire of its ref twin within 0.5 fF, as
# summed from the extracted netlist (make tdc-balance). The ref taps get dummy
# poly strips across the gate channel for the clock columns of the fb taps, so
# that the pair also tracks over the cap corners, and dummy met2 past a track's
# end, in um, trims the rest. As drawn, the worst pair differs by 0.08 fF on a
# tap and 0.06 fF on a mid.
STRIPS_RT  = 3
DUMMY_RT   = [0.0] * STAGES
DUMMY_FT   = [0.0] * STAGES
DUMMY_FM   = [0.0] * 7 + [5.0]
DUMMY_RM   = [0.5] * STAGES

# ---------------------------------------------------------------- gate loads
# Finger widths of the slow cell's mid load and of the offset trim on rom, two
# fingers each, as in spice/tdc.sp
LOAD_FM    = 2.7
TRIM_ROM   = 2.75


def snap(value):
    return round(value / 0.005) * 0.005


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = defaultdict(list)     # (channel, index, net) -> x list
        self.links = {}                     # net -> x
        self.link_ends = defaultdict(list)  # net -> y of via2
        self.stubs = []

    # ------------------------------------------------------------ shapes
    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0],
                                  texttype=TEXT[layer][1]))

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.rect(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)

    # ------------------------------------------------------------ contacts
    def contact_column(self, x, y0, y1):
        """Licons, li1 and mcons down one source or drain; returns the met1 span."""
        span = y1 - y0 - 0.12
        count = int((span - 0.17) / 0.34 + 1e-6) + 1
        first = (y0 + y1) / 2 - (count - 1) * 0.34 / 2
        for i in range(count):
            self.square(LICON, x, first + 0.34 * i, 0.17)
        li0 = first - 0.085 - 0.09
        li1 = first + (count - 1) * 0.34 + 0.085 + 0.09
        self.rect(LI, x - 0.085, li0, x + 0.085, li1)
        count = int((li1 - li0 - 0.17) / 0.36 + 1e-6) + 1
        first = (li0 + li1) / 2 - (count - 1) * 0.36 / 2
        for i in range(count):
            self.square(MCON, x, first + 0.36 * i, 0.17)
        return first - 0.085 - 0.06, first + (count - 1) * 0.36 + 0.085 + 0.06

    # ------------------------------------------------------------ devices
    def mos(self, kind, x, w, l, left, right, lvt=False):
        """One MOSFET on its gate column x; left and right are its diffusion nets."""
        if kind == "n":
            y0, y1 = Y_NTOP - w, Y_NTOP
        else:
            y0, y1 = Y_PBOT, Y_PBOT + w
        half = l / 2 + SD
        self.rect(DIFF, x - half, y0, x + half, y1)
        if kind == "n":
            self.rect(POLY, x - l / 2, y0 - 0.13, x + l / 2, y1)
        else:
            self.rect(POLY, x - l / 2, y0, x + l / 2, y1 + 0.13)
        if lvt:
            self.rect(LVTN, x - l / 2 - 0.18, y0 - 0.18, x + l / 2 + 0.18, y1 + 0.18)
        for side, net in ((-1, left), (1, right)):
            if net is None:
                continue
            xs = x + side * (l / 2 + 0.165)
            m0, m1 = self.contact_column(xs, y0, y1)
            self.stubs.append((kind, xs, m0, m1, net))

    def gate(self, x, net, track, n_dev=None, p_dev=None):
        """Gate poly of one column from its devices to a contact on the track."""
        y = GATE_TRACKS[track]
        widths = []
        if n_dev:
            w, l = n_dev
            self.rect(POLY, x - l / 2, Y_NTOP, x + l / 2, y)
            widths.append(l)
        if p_dev:
            w, l = p_dev
            self.rect(POLY, x - l / 2, y, x + l / 2, Y_PBOT)
            widths.append(l)
        half = max(max(widths, default=0.15) / 2, 0.135)
        self.rect(POLY, x - half, y - 0.165, x + half, y + 0.165)
        self.square(LICON, x, y, 0.17)
        self.square(NPC, x, y, 0.37)
        self.rect(LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
        self.square(MCON, x, y, 0.17)
        self.rect(MET1, x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        self.via1(x, y)
        self.tracks[("g", track, net)].append(x)

    def strip(self, x, net, track):
        """Dummy poly across the gate channel, contacted to the net's track."""
        self.rect(POLY, x - 0.075, Y_NTOP + 0.2, x + 0.075, Y_PBOT - 0.2)
        self.gate(x, net, track)

    def column(self, x, gate_net, track, n=None, p=None):
        """A gate column: n and p are (w, l, left, right[, lvt]) or None."""
        if n:
            self.mos("n", x, n[0], n[1], n[2], n[3], lvt=len(n) > 4 and n[4])
        if p:
            self.mos("p", x, p[0], p[1], p[2], p[3])
        self.gate(x, gate_net, track, n and n[:2], p and p[:2])

    # ------------------------------------------------------------ wiring
    def route_stubs(self, n_track, p_track, bridges):
        """Stubs to the rails, to a channel track or to their net's link."""
        for kind, xs, m0, m1, net in self.stubs:
            if kind == "n":
                if net in bridges and abs(self.links[net] - xs) > 1e-6:
                    pass
                elif net == "vss":
                    m0 = 0.0
                elif net in n_track:
                    y = N_TRACKS[n_track[net]]
                    m0 = y - 0.16
                    self.via1(xs, y)
                    self.tracks[("n", n_track[net], net)].append(xs)
                else:
                    m0, m1 = self.link_stack(xs, m0, m1, net)
            else:
                if net == "vdd":
                    m1 = Y_VDD + RAIL
                elif net in p_track:
                    y = P_TRACKS[p_track[net]]
                    m1 = y + 0.16
                    self.via1(xs, y)
                    self.tracks[("p", p_track[net], net)].append(xs)
                else:
                    m0, m1 = self.link_stack(xs, m0, m1, net)
            self.rect(MET1, xs - 0.13, m0, xs + 0.13, m1)
        for net, (x0, x1) in bridges.items():
            self.rect(MET1, x0 - 0.13, Y_NTOP - 0.36, x1 + 0.13, Y_NTOP - 0.06)

    def link_stack(self, xs, m0, m1, net):
        if abs(self.links.get(net, -1e9) - xs) > 1e-6:
            raise ValueError(f"stub of {net} at {xs:.3f} is off its link")
        y = (m0 + m1) / 2
        self.via1(xs, y)
        self.via2(xs, y)
        self.link_ends[net].append(y)
        return min(m0, y - 0.16), max(m1, y + 0.16)

    def draw_tracks(self, extend):
        rows = {"n": N_TRACKS, "g": GATE_TRACKS, "p": P_TRACKS}
        for (channel, index, net), xs in self.tracks.items():
            y = rows[channel][index]
            if net in self.links:
                xs = xs + [self.links[net]]
                self.via2(self.links[net], y)
                self.link_ends[net].append(y)
            lo, hi = min(xs), max(xs)
            if channel == "g":
                hi += extend.get(net, 0.0)
            self.rect(MET2, lo - 0.2, y - 0.14, hi + 0.2, y + 0.14)
        for net, x in self.links.items():
            ys = self.link_ends[net]
            if len(ys) < 2:
                raise ValueError(f"link of {net} joins fewer than two pieces")
            self.rect(MET3, x - 0.17, min(ys) - 0.165, x + 0.17, max(ys) + 0.165)


def col_x(index):
    return 0.6 + PITCH * index


# ---------------------------------------------------------------- front end
def front_end(lay, n_track, p_track, bridges):
    """Arm inverter, both input cells, offset cell and dither switches."""
    c = [col_x(i) for i in range(FRONT)]
    e = 0.075 + 0.165
    lay.column(c[0], "arm", G_PAD, n=(0.42, 0.15, "vss", "armb"), p=(0.84, 0.15, "vdd", "armb"))
    lay.links["armb"] = c[0] + e
    for base, pin, inb, out, stack in ((1, "ref", "inb_r", "r0", "stack_r"),
                                      (10, "fb", "inb_f", "ft0", "stack_f")):
        x = c[base:base + 3]
        lay.column(x[0], pin, G_PAD, n=(4.0, 0.15, "vss", inb, True),
                   p=(0.42, 0.15, "vdd", inb))
        lay.column(x[1], inb, 3, n=(0.5, 0.15, "vss", out), p=(5.0, 0.15, stack, out))
        lay.column(x[2], "armb", G_ARMB, n=(0.42, 0.15, out, "vss"), p=(5.0, 0.15, stack, "vdd"))
        lay.links[inb] = x[0] + e
        lay.links[out] = x[1] + e
        bridges[out] = (x[1] + e, x[2] - e)
        p_track[stack] = 0
    lay.column(c[4], "r0", 4, n=(1.0, 0.15, "vss", "rom"), p=(2.0, 0.15, "vdd", "rom"))
    lay.column(c[5], "rom", G_MID, n=(2.0, 0.15, "vss", "rt0"), p=(4.0, 0.15, "vdd", "rt0"))
    for x in c[6:8]:
        lay.column(x, "rom", G_MID, n=(TRIM_ROM, 0.15, "vss", "vss"))
    lay.column(c[8], "dither0", G_PAD, n=(0.42, 0.3, None, "rom"))
    lay.column(c[9], "dither1", G_PAD, n=(0.84, 0.3, None, "rom"))
    lay.links["rom"] = c[4] + e
    lay.links["rt0"] = c[5] + e
    n_track["rom"] = 1
    for net, x in (("ref", c[1]), ("fb", c[10]), ("arm", c[0]),
                   ("dither0", c[8]), ("dither1", c[9])):
        lay.label(MET2, net, x, GATE_TRACKS[G_PAD])


# ---------------------------------------------------------------- stage
def stage(lay, k, n_track, p_track):
    """Fast cell, slow cell and flop of tap k."""
    c = [col_x(FRONT + STAGE * k + j) for j in range(STAGE)]
    s = f"s{k}_"
    rt, rm, rt_next = f"rt{k}", f"rm{k}", f"rt{k + 1}"
    ft, fm, ft_next = f"ft{k}", f"fm{k}", f"ft{k + 1}"
    tail, x1, x2 = s + "tail", s + "x1", s + "x2"
    outn, outp, q, qb = s + "outn", s + "outp", f"q{7 - k}", s + "qb"
    va1, va2 = s + "va1", s + "va2"
    g_rt, g_ft = G_RT, G_FT
    e15, e30 = 0.075 + 0.165, 0.15 + 0.165

    # hold latch, first NAND
    lay.column(c[0], qb, G_QB, n=(0.84, 0.15, "vss", va1), p=(0.84, 0.15, "vdd", q))
    lay.column(c[1], outn, G_OUTN, n=(0.84, 0.15, va1, q), p=(0.84, 0.15, "vdd", q))

    # StrongARM latch
    lay.column(c[2], rt, g_rt, n=(2.0, 0.3, x1, tail))
    lay.column(c[3], ft, g_ft, n=(0.84, 0.3, tail, x1), p=(0.42, 0.15, x1, "vdd"))
    lay.column(c[4], outp, G_OUTP, n=(1.68, 0.3, x1, outn), p=(1.68, 0.3, "vdd", outn))
    lay.column(c[5], ft, g_ft, n=(0.5, 0.15, tail, "vss"), p=(0.42, 0.15, outn, "vdd"))
    lay.column(c[6], ft, g_ft, n=(0.5, 0.15, "vss", tail), p=(0.42, 0.15, "vdd", outp))
    lay.column(c[7], outn, G_OUTN, n=(1.68, 0.3, outp, x2), p=(1.68, 0.3, outp, "vdd"))
    lay.column(c[8], ft, g_ft, n=(0.84, 0.3, x2, tail), p=(0.42, 0.15, "vdd", x2))
    lay.column(c[9], rm, G_MID, n=(2.0, 0.3, tail, x2))

    # hold latch, second NAND
    lay.column(c[10], outp, G_OUTP, n=(0.84, 0.15, qb, va2), p=(0.84, 0.15, qb, "vdd"))
    lay.column(c[11], q, G_Q, n=(0.84, 0.15, va2, "vss"), p=(0.84, 0.15, qb, "vdd"))

    # fast and slow delay cells
    lay.column(c[12], rt, g_rt, n=(2.0, 0.15, "vss", rm), p=(4.0, 0.15, "vdd", rm))
    lay.column(c[13], rm, G_MID, n=(2.0, 0.15, "vss", rt_next), p=(4.0, 0.15, "vdd", rt_next))
    lay.column(c[14], ft, g_ft, n=(2.0, 0.15, "vss", fm), p=(4.0, 0.15, "vdd", fm))
    lay.column(c[15], fm, G_MID, n=(2.0, 0.15, "vss", ft_next), p=(4.0, 0.15, "vdd", ft_next))
    for x in c[16:18]:
        lay.column(x, fm, G_MID, n=(LOAD_FM, 0.15, "vss", "vss"))

    # links and channel tracks
    lay.links.update({
        q: c[1] + e15, x1: c[3] - e15, outn: c[4] + e30, outp: c[7] - e30,
        x2: c[8] + e15, qb: c[10] - e15, rm: c[12] + e15, rt_next: c[13] + e15,
        fm: c[14] + e15, ft_next: c[15] + e15,
    })
    n_track.update({tail: 0, x1: 1, x2: 1, va1: 1, va2: 1})
    p_track.update({q: 0, outn: 0, outp: 0, qb: 0})
    lay.label(MET2, q, lay.links[q], GATE_TRACKS[G_Q])

    # dummy strips of the ref tap, clear of the contacts on track 0
    for j in range(3, 3 + STRIPS_RT):
        lay.strip(c[j] + PITCH / 2, rt, g_rt)


# ---------------------------------------------------------------- top
def build():
    lay = Layout("tdc")
    n_track, p_track, bridges = {}, {}, {}
    front_end(lay, n_track, p_track, bridges)
    for k in range(STAGES):
        stage(lay, k, n_track, p_track)
    lay.route_stubs(n_track, p_track, bridges)
    extend = {}
    for k in range(STAGES):
        extend[f"rt{k}"] = DUMMY_RT[k]
        extend[f"ft{k}"] = DUMMY_FT[k]
        extend[f"fm{k}"] = DUMMY_FM[k]
    lay.draw_tracks(extend)
    for k in range(STAGES):
        if DUMMY_RM[k]:
            x = col_x(FRONT + STAGE * k + 9)
            y = GATE_TRACKS[G_MID]
            lay.rect(MET2, x - 0.2 - DUMMY_RM[k], y - 0.14, x, y + 0.14)

    # rails, taps, wells and implants
    width = col_x(FRONT + STAGE * STAGES - 1) + 0.6
    x0, x1 = -0.2, width + 0.2
    for y, tap_implant, name in ((0.0, PSDM, "vss"), (Y_VDD, NSDM, "vdd")):
        lay.rect(MET1, x0, y, x1, y + RAIL)
        lay.rect(TAP, x0 + 0.1, y + 0.07, x1 - 0.1, y + 0.41)
        lay.rect(tap_implant, x0 - 0.025, y - 0.055, x1 + 0.025, y + 0.535)
        lay.rect(LI, x0 + 0.1, y + 0.075, x1 - 0.1, y + 0.405)
        count = int((x1 - x0 - 0.4) / 0.51)
        for i in range(count):
            x = x0 + 0.32 + 0.51 * i
            lay.square(LICON, x, y + 0.24, 0.17)
            lay.square(MCON, x, y + 0.24, 0.17)
        lay.label(MET1, name, x0 + 1.0, y + RAIL / 2)
    lay.rect(NWELL, x0 - 0.3, Y_PBOT - 0.3, x1 + 0.3, Y_VDD + 0.7)
    lay.rect(NSDM, x0, Y_NTOP - N_ROWS - 0.125, x1, Y_NTOP + 0.125)
    lay.rect(PSDM, x0, Y_PBOT - 0.125, x1, Y_PBOT + P_ROWS + 0.125)
    return lay.cell


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds/tdc.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("tdc", unit=1e-6, precision=1e-9)
    top = build()
    library.add(top)
    library.write_gds(str(out))
    box = top.bounding_box()
    print(f"{out}: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")


if __name__ == "__main__":
    main(sys.argv)
