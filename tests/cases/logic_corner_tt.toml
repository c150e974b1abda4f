# ----------------------------------------------------------------------------
# logic_corner_tt.toml -- plant setting of the logic bench at tt
# ----------------------------------------------------------------------------
name        = "tt"
temperature = 27.0      # C, the tt corner

[dco]
run = "model bench at tt (signoff sim signoff/foscholder.toml model --corner tt), schematic, lines 'dco:'"
points = [
    # C     band  fine  GHz
    [-40.0,   11,   16, 3.25459],
    [-40.0,   12,   16, 3.23360],
    [-40.0,   13,   16, 3.21301],
    [-40.0,   13,   48, 3.18538],
    [-40.0,   14,   16, 3.19283],
    [-40.0,   15,   16, 3.17316],
    [ 27.0,   11,   16, 3.24725],
    [ 27.0,   12,   16, 3.22658],
    [ 27.0,   13,   16, 3.20622],
    [ 27.0,   13,   48, 3.17881],
    [ 27.0,   14,   16, 3.18621],
    [ 27.0,   15,   16, 3.16677],
    [125.0,   11,   16, 3.23525],
    [125.0,   12,   16, 3.21518],
    [125.0,   13,   16, 3.19518],
    [125.0,   13,   48, 3.16813],
    [125.0,   14,   16, 3.17548],
    [125.0,   15,   16, 3.15636],
]

[tdc]
run            = "tdc bench at tt with its dither run (signoff sim signoff/foscholder.toml tdc --corner tt --at dither=1), schematic of the TDC sized for matching, tdc_sweep.txt through measure.tdc's threshold function; step 7.812 ps, offset 0.73 ps, dither 1.82 ps"
thresholds_ps  = [-21.24, -13.54, -7.35, 0.73, 8.86, 16.84, 25.00, 33.45]
dither_step_ps = 1.82

[divider]
run              = "model bench at tt, schematic, line 'divider: first feedback edge'"
release_delay_ns = 10.0494
latency_ps       = 724.6

[swing]
run       = "every transistor bench runs the fixed tail code 7, so amp_ok is taken to rise there"
trip_tail = 7
