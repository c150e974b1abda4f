* run at tt, 1.8 V, 27 C
.param imbalance=-2e-15
.param start=-1.2e-10
.param cycles=107
.include cells.spice
.param start = -86p
.param cycles      = 90
.param imbalance = 0
.param imbalance=-2e-15
.param start=-1.2e-10
.param cycles=107
