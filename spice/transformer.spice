* ------------------------------------------------------------------------------
* transformer.spice   lumped tank transformer with leads
* ------------------------------------------------------------------------------
* Primary P1-P2 on the drains, secondary S1-S2 on the gates, S1 facing P1.
* Each coil is two coupled halves around its centre tap, so the common-mode
* 2f0 current sees the low half-to-half inductance and the centre-tap strap.
*
* k is the differential coupling of primary and secondary. A primary half
* couples to the secondary half it faces (kface) and to the far half (kcross,
* kratio times kface), so k = (kface + kcross)/(1 + khalf). The common modes
* couple with (kface - kcross)/(1 - khalf), 0.47 at k = 0.538.

.subckt transformer P1 P2 S1 S2 CTP CTS VSS
+ lhalf=90p lsec=172p khalf=0.45 k=0.538 kratio=0.5 q=12 fq=13.75g
+ lct=5p llead=20p rlead=0.05 ccoil=6f cwind=4f

* ------------------------------------------------------------------------------
* series loss for the differential Q at fq, 27 C, aluminium 0.39 %/K
* ------------------------------------------------------------------------------
.param rhalf = {2*3.14159265*fq*lhalf*(1+khalf)/q}
.param rsec  = {2*3.14159265*fq*lsec*(1+khalf)/q}

* leads, core side to coil
Lp1 P1  p1c {llead}
Lp2 P2  p2c {llead}
Ls1 S1  s1c {llead}
Ls2 S2  s2c {llead}
Rp1 p1c p1r {rlead}
Rp2 p2c p2r {rlead}
Rs1 s1c s1r {rlead}
Rs2 s2c s2r {rlead}

* coil halves
Rpa p1r pa  {rhalf} tc1=3.9e-3
Lpa pa  ctp_coil {lhalf}
Rpb p2r pb  {rhalf} tc1=3.9e-3
Lpb pb  ctp_coil {lhalf}
Rsa s1r sa  {rsec} tc1=3.9e-3
Lsa sa  cts_coil {lsec}
Rsb s2r sb  {rsec} tc1=3.9e-3
Lsb sb  cts_coil {lsec}

* coupling, halves entered from their outer ends
.param kface  = {k*(1+khalf)/(1+kratio)}
.param kcross = {kratio*kface}
Kpp Lpa Lpb {-khalf}
Kss Lsa Lsb {-khalf}
Kpa Lpa Lsa {kface}
Kpb Lpb Lsb {kface}
Kx1 Lpa Lsb {-kcross}
Kx2 Lpb Lsa {-kcross}

* centre-tap straps to the decoupling at the coil
Lctp ctp_coil CTP {lct}
Lcts cts_coil CTS {lct}

* coil and winding capacitance
Cp1 p1r VSS {ccoil}
Cp2 p2r VSS {ccoil}
Cs1 s1r VSS {ccoil}
Cs2 s2r VSS {ccoil}
Cw1 p1r s1r {cwind}
Cw2 p2r s2r {cwind}
.ends transformer
