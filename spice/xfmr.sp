* ----------------------------------------------------------------------------
* xfmr.sp -- 1:2 centre-tapped transformer, coupled pi model
* ----------------------------------------------------------------------------
* The dots are on p1 and s1, so s1 swings in phase with p1 in the lower mode.
* Series losses follow the global parameter qcoil, taken at 3.2 GHz.

.subckt xfmr p1 p1ct p2 s1 s2ct s2 vss

* -------------------------------------------------------------- parameters
* Each winding is two halves coupled by khalf, so a half is L / (2 (1 + khalf)).
* The four half-to-half cross couplings are equal and sum to k sqrt(L1 L2).
* khalf = 0.5 is an estimate for a symmetric spiral and only sets the
* common-mode inductance at the taps.
.param twopi  = 6.28318531
.param fq     = 3.2e9
.param lprim  = 1e-9
.param lsec   = 2e-9
.param kwind  = 0.75
.param khalf  = 0.5
.param lhalf1 = {lprim / (2 * (1 + khalf))}
.param lhalf2 = {lsec / (2 * (1 + khalf))}
.param kcross = {kwind * (1 + khalf) / 2}
.param rhalf1 = {twopi * fq * lprim / qcoil / 2}
.param rhalf2 = {twopi * fq * lsec / qcoil / 2}

* -------------------------------------------------------------- primary
Rpa   p1    pa    {rhalf1}
Lpa   pa    p1ct  {lhalf1}
Lpb   p1ct  pb    {lhalf1}
Rpb   pb    p2    {rhalf1}

* -------------------------------------------------------------- secondary
Rsa   s1    sa    {rhalf2}
Lsa   sa    s2ct  {lhalf2}
Lsb   s2ct  sb    {lhalf2}
Rsb   sb    s2    {rhalf2}

* -------------------------------------------------------------- coupling
Kp    Lpa   Lpb   {khalf}
Ks    Lsa   Lsb   {khalf}
Kaa   Lpa   Lsa   {kcross}
Kab   Lpa   Lsb   {kcross}
Kba   Lpb   Lsa   {kcross}
Kbb   Lpb   Lsb   {kcross}

* -------------------------------------------------------------- substrate shunts
* Oxide capacitance and substrate resistance at each end are estimates for a
* top-metal spiral, not extracted values.
Coxp1 p1    bp1   5f
Rsbp1 bp1   vss   400
Coxp2 p2    bp2   5f
Rsbp2 bp2   vss   400
Coxs1 s1    bs1   8f
Rsbs1 bs1   vss   400
Coxs2 s2    bs2   8f
Rsbs2 bs2   vss   400

* -------------------------------------------------------------- lead routing
* About 40 um of top-metal lead from each winding end to the core and banks.
Clp1  p1    vss   3f
Clp2  p2    vss   3f
Cls1  s1    vss   3f
Cls2  s2    vss   3f
Clp1ct p1ct vss   2f
Cls2ct s2ct vss   2f

.ends xfmr
