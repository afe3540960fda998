* ---------------------------------------------------------------------------
* tank.spice : centre-tapped output tank, lumped and ideal
* ---------------------------------------------------------------------------
*
* The inductor is placed off the cell and the kit has no inductor model, so
* each half is an ideal L with the series R that gives qtank at fcentre.

.subckt tank OUT_P OUT_N LCT
.param ltank   = 4n
.param qtank   = 10
.param fcentre = 2.4425e9
.param rtank   = {2*3.14159265358979*fcentre*ltank/qtank}

LP      OUT_P    TP       {ltank}
RP      TP       LCT      {rtank}
LN      OUT_N    TN       {ltank}
RN      TN       LCT      {rtank}
.ends
