* passives.sp
*----------------------------------------------------------------------------
* Lumped coil and centre-tapped transformer models
*----------------------------------------------------------------------------
* Winding loss is a series resistance 2 pi f0 L / Q, with Q taken at the
* frequency each part works at, and every winding end has 10 fF to ground.
* These are planning values for top-metal spirals, outside the drawn core.

*------------------------------------------------------------ coil
.subckt coil a b l=1n f0=27e9 q=10
Lw    a  mid  {l}
Rw    mid b   {6.2832*f0*l/q}
Ca    a  0    10f
Cb    b  0    10f
.ends coil

*------------------------------------------------------------ xfmr
* lp is the primary, ls the whole secondary. The halves are each ls/3,
* because their mutual (k = 0.5) adds half of each again. Primary to one
* half is 0.7 * sqrt(3) / 2, which puts k = 0.7 on the whole secondary.
.subckt xfmr p1 p2 s1 ct s2 lp=1n ls=1n f0=18e9 q=10
Lp    p1  pm   {lp}
Rp    pm  p2   {6.2832*f0*lp/q}
Ls1   s1  sm1  {ls/3}
Rs1   sm1 ct   {6.2832*f0*ls/3/q}
Ls2   ct  sm2  {ls/3}
Rs2   sm2 s2   {6.2832*f0*ls/3/q}
Kps1  Lp  Ls1  0.6062
Kps2  Lp  Ls2  0.6062
Ks12  Ls1 Ls2  0.5
Cp1   p1  0    10f
Cp2   p2  0    10f
Cs1   s1  0    10f
Cct   ct  0    10f
Cs2   s2  0    10f
.ends xfmr
