* ------------------------------------------------------------------------------
* choke.spice   buffer collector and base coils with leads
* ------------------------------------------------------------------------------
* A and B are the coil ends. The choke runs from the collector (COL) to the
* decoupled feed (VFEED), the base coil from CS to the buffer input.

.subckt coil A B VSS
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
.ends coil

* resonates the collector capacitance at 2f0
.subckt choke A B VSS
Xcoil    A  B  VSS  coil inductance=0.75n
.ends choke

* The base coil cancels most of the input reactance of C1 and the base, so the
* buffer draws 2f0 power from CS instead of loading it with 35 fF. Full
* conjugate match drove Q1 past the model's knee at fast and cold.
.subckt base_coil A B VSS
Xcoil    A  B  VSS  coil inductance=0.5n
.ends base_coil
