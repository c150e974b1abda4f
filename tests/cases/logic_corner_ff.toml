# ----------------------------------------------------------------------------
# logic_corner_ff.toml -- plant setting of the logic bench at ff
# ----------------------------------------------------------------------------
name        = "ff"
temperature = -40.0     # C, the ff corner

[dco]
# The model bench has no ff run yet. The loop bench fits the DCO at the
# corner's temperature only, so the plant holds these points at every
# temperature.
run = "loop bench at ff (signoff sim signoff/foscholder.toml loop --corner ff), schematic, lines 'fit:'"
points = [
    # C     band  fine  GHz
    [-40.0,   13,   16, 3.4233],
    [-40.0,   13,   48, 3.3951],
    [-40.0,   14,   48, 3.3751],
    [-40.0,   23,   16, 3.2352],
    [-40.0,   23,   48, 3.2114],
    [-40.0,   24,   48, 3.1945],
    [-40.0,   24,   16, 3.2181],
    [-40.0,   24,   48, 3.1946],
    [-40.0,   25,   48, 3.1780],
]

[tdc]
run            = "tdc bench at ff with its dither run (signoff sim signoff/foscholder.toml tdc --corner ff --at dither=1), schematic of the TDC sized for matching, tdc_sweep.txt through measure.tdc's threshold function; step 6.364 ps, offset 5.02 ps, dither 1.47 ps"
thresholds_ps  = [-12.83, -6.76, -0.66, 5.02, 11.20, 17.29, 25.69, 31.71]
dither_step_ps = 1.47

[divider]
# The loop bench prints the release delay at ff but not the divider latency,
# which is taken from the model bench at tt.
run              = "loop bench at ff, schematic, line 'settle: fitted divider'; latency from the model bench at tt"
release_delay_ns = 9.8927
latency_ps       = 724.6

[swing]
run       = "every transistor bench runs the fixed tail code 7, so amp_ok is taken to rise there"
trip_tail = 7
