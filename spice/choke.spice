* ------------------------------------------------------------------------------
* choke.spice   buffer collector inductor with leads
* ------------------------------------------------------------------------------
* A on the collector (COL), B on the decoupled feed (VFEED).

.subckt choke A B VSS
+ inductance=0.75n q=12 fq=27.5g llead=10p rlead=5m ccoil=3f

* ------------------------------------------------------------------------------
* series loss for Q at fq, 27 C, aluminium 0.39 %/K
* ------------------------------------------------------------------------------
.param rcoil = {2*3.14159265*fq*inductance/q}
.model aluminium R tc1=3.9e-3 tnom=27

* leads, each a strap about 10 um long and 20 um wide on the top metal
Llead_a  A       a_lead  {llead}
Rlead_a  a_lead  a_coil  aluminium r={rlead}
Llead_b  b_coil  b_lead  {llead}
Rlead_b  b_lead  B       aluminium r={rlead}

* coil
Lcoil    a_coil  a_loss  {inductance}
Rcoil    a_loss  b_coil  aluminium r={rcoil}

* coil capacitance, split between the ends
Ccoil_a  a_coil  VSS     {ccoil}
Ccoil_b  b_coil  VSS     {ccoil}
.ends choke
