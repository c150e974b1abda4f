* ----------------------------------------------------------------------------
* divider.sp -- five-stage TSPC divide-by-32 chain
* ----------------------------------------------------------------------------
* Every stage toggles on the rising edge of the q before it, and rst holds
* every q high. The chain therefore counts down from 31, fb falls on the 16th
* rising clk edge after release and rises first on the 32nd.
.subckt divider clk rst d1 d2 fb vdd vss

* ---------------------------------------------------------------- stages
* Stages 1 and 2 need the low-Vt NMOS of tspc_div2. The later stages use the
* same cell, since a second variant would save well under 0.1 mW.
xstage1 clk rst d1 q1b vdd vss tspc_div2
xstage2 d1  rst d2 q2b vdd vss tspc_div2
xstage3 d2  rst q3 q3b vdd vss tspc_div2
xstage4 q3  rst q4 q4b vdd vss tspc_div2
xstage5 q4  rst fb q5b vdd vss tspc_div2

* ---------------------------------------------------------------- wire loads
cwq3  q3  vss 3f     $ stage to stage
cwq4  q4  vss 3f
cwq1b q1b vss 0.5f   $ unused complements, stub only
cwq2b q2b vss 0.5f
cwq3b q3b vss 0.5f
cwq4b q4b vss 0.5f
cwq5b q5b vss 0.5f
.ends divider
