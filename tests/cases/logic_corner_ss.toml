# ----------------------------------------------------------------------------
# logic_corner_ss.toml -- plant setting of the logic bench at ss
# ----------------------------------------------------------------------------
name        = "ss"
temperature = 125.0     # C, the ss corner

[dco]
run = "model bench at ss (signoff sim signoff/foscholder.toml model --corner ss), schematic, lines 'dco:'"
points = [
    # C     band  fine  GHz
    [-40.0,    1,   16, 3.30095],
    [-40.0,    2,   16, 3.27494],
    [-40.0,    3,   16, 3.24955],
    [-40.0,    3,   48, 3.21570],
    [-40.0,    4,   16, 3.22474],
    [-40.0,    5,   16, 3.20068],
    [ 27.0,    1,   16, 3.29107],
    [ 27.0,    2,   16, 3.26548],
    [ 27.0,    3,   16, 3.24041],
    [ 27.0,    3,   48, 3.20689],
    [ 27.0,    4,   16, 3.21589],
    [ 27.0,    5,   16, 3.19212],
    [125.0,    1,   16, 3.27514],
    [125.0,    2,   16, 3.25042],
    [125.0,    3,   16, 3.22584],
    [125.0,    3,   48, 3.19282],
    [125.0,    4,   16, 3.20175],
    [125.0,    5,   16, 3.17845],
    [125.0,   11,   16, 3.04718],
    [125.0,   12,   16, 3.02810],
    [125.0,   13,   16, 3.00820],
    [125.0,   13,   48, 2.98128],
    [125.0,   14,   16, 2.98859],
    [125.0,   15,   16, 2.96957],
]

[tdc]
run            = "tdc bench at ss with its dither run (signoff sim signoff/foscholder.toml tdc --corner ss --at dither=1), schematic of the TDC sized for matching, tdc_sweep.txt through measure.tdc's threshold function; step 9.767 ps, offset -3.24 ps, dither 3.43 ps"
thresholds_ps  = [-30.90, -23.33, -13.21, -3.24, 7.07, 17.24, 27.06, 37.47]
dither_step_ps = 3.43

[divider]
run              = "model bench at ss, schematic, line 'divider: first feedback edge'"
release_delay_ns = 9.9421
latency_ps       = 608.5

[swing]
run       = "every transistor bench runs the fixed tail code 7, so amp_ok is taken to rise there"
trip_tail = 7
