* pair and varactor lines of a vco_core netlist, as the extraction writes them
.subckt vco_core VDD VSS DP DN GP GN CS VTUNE IREF VBV NC N0 N1 N2 SBIAS0 SBIAS1 SBIAS2
X0 VTUNE vg1 VTUNE VSS sg13_lv_nmos l=0.2u w=2u m=96
X20 CS GP DP VSS sg13_lv_nmos l=0.13u w=2u m=32
X21 CS GN DN VSS sg13_lv_nmos l=0.13u w=2u m=32
.ends
