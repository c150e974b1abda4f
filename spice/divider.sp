* ----------------------------------------------------------------------------
* divider.sp -- five-stage TSPC divide-by-32 chain
* ----------------------------------------------------------------------------
* rst holds every q high. Stage 3 toggles on the falling edge of d2 (rising
* q2b), the others on the rising edge of the q before them, so after release
* fb rises first on the 30th rising clk edge. The two periods short of 32
* cancel the converter, chain and reset delay (about 0.73 ns at tt), so the
* first feedback edge lands near the reference edge that follows a release
* on a reference edge. Every later fb period is 32 clk periods.
.subckt divider clk rst d1 d2 fb vdd vss

* ---------------------------------------------------------------- stages
* Stages 1 and 2 need the low-Vt NMOS of tspc_div2. The later stages use the
* same cell, since a second variant would save well under 0.1 mW.
xstage1 clk rst d1 q1b vdd vss tspc_div2
xstage2 d1  rst d2 q2b vdd vss tspc_div2
xstage3 q2b rst q3 q3b vdd vss tspc_div2
xstage4 q3  rst q4 q4b vdd vss tspc_div2
xstage5 q4  rst fb q5b vdd vss tspc_div2

* ---------------------------------------------------------------- wire loads
cwq2b q2b vss 3f     $ stage to stage
cwq3  q3  vss 3f
cwq4  q4  vss 3f
cwq1b q1b vss 0.5f   $ unused complements, stub only
cwq3b q3b vss 0.5f
cwq4b q4b vss 0.5f
cwq5b q5b vss 0.5f
.ends divider
