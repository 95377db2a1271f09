* ------------------------------------------------------------------------------
* siapush.spice   top level of the push-push VCO macro
* ------------------------------------------------------------------------------
* Needs transformer.spice, choke.spice, the leaf netlists and the compiled
* sequencer (sequencer.vvp in the run folder).

.subckt siapush VDD VSS RFOUT VTUNE IREF EN TEST CLK RST_N BAND0 BAND1 BAND2
+ VTH AMPP AMPN DONE PASS0 PASS1 PASS2 PASS3 PASS4 PASS5 PASS6 PASS7
+ wl_core=0 wl_control=1 wl_buffer=1 wl_detector=1 wl_strongarm=1

* ==============================================================================
* Supply strap and centre-tap decoupling
* ==============================================================================
Lgrid    VDD     vddi    30p
Rgrid    vddi    vddg    0.1
Lctp     vddg    ctp     10p
Lcts     vddg    cts     10p
XCCP     ctp     VSS     cap_cmim w=25u l=25u m=16
XCCS     cts     VSS     cap_cmim w=25u l=25u m=16

* ==============================================================================
* Tank, core and 2f0 output
* ==============================================================================
* S1 faces P1 (DP), so the gate of the DP device takes S2 (GP).
XT       DP  DN  GN  GP  ctp  cts  VSS          transformer
Xcore    vddi VSS DP DN GP GN CS VTUNE IREF VBV NC N0 N1 N2 SBIAS0 SBIAS1 SBIAS2
+        ENK  vco_core
Xctl     vddi VSS VTUNE IREF EN CODE0 CODE1 CODE2 VBV NC N0 N1 N2 SBIAS0 SBIAS1
+        SBIAS2 ENK  core_control
Xbase    CS  CSB VSS                            base_coil
Xbuffer  vddi VSS CSB EN COL VFEED RFOUT IREF   buffer
Xchoke   COL VFEED VSS                          choke

* ==============================================================================
* Test mode: detector, comparator, sequencer
* ==============================================================================
Xdet     vddi VSS DP DN TEST VPK VREP AMPP AMPN  peak_detector
Xcmp     vddi VSS CLK VPK VTH CMP                strongarm

* The threshold sits at mid supply with no undefined band, because a clock
* passing through x gives Verilog two rising edges.
Aseq_in  [CLK RST_N TEST BAND2 BAND1 BAND0 CMP]
+        [d_clk d_rst_n d_test d_band2 d_band1 d_band0 d_cmp] seq_in
.model   seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The compiled RTL is linked into the run folder by the bench, because ngspice
* neither expands $ROOT nor keeps upper case in a .model string.
Aseq     [d_clk d_rst_n d_test d_band2 d_band1 d_band0 d_cmp]
+        [d_code2 d_code1 d_code0 d_pass7 d_pass6 d_pass5 d_pass4 d_pass3
+         d_pass2 d_pass1 d_pass0 d_done] sequencer_rtl
.model   sequencer_rtl d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=100p

Aseq_out [d_code2 d_code1 d_code0 d_pass7 d_pass6 d_pass5 d_pass4 d_pass3
+         d_pass2 d_pass1 d_pass0 d_done]
+        [CODE2 CODE1 CODE0 PASS7 PASS6 PASS5 PASS4 PASS3 PASS2 PASS1 PASS0 DONE]
+        seq_out
.model   seq_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* ==============================================================================
* Wire loads, one group for each leaf
* ==============================================================================
* A drawn leaf sets its own group to 0. Inter-cell wires stay here.
Cw_core_dp        DP     VSS  {8f*wl_core}
Cw_core_dn        DN     VSS  {8f*wl_core}
Cw_core_gp        GP     VSS  {5f*wl_core}
Cw_core_gn        GN     VSS  {5f*wl_core}
Cw_core_cs        CS     VSS  {6f*wl_core}
Cw_control_code0  CODE0  VSS  {2f*wl_control}
Cw_control_code1  CODE1  VSS  {2f*wl_control}
Cw_control_code2  CODE2  VSS  {2f*wl_control}
Cw_control_n0     N0     VSS  {2f*wl_control}
Cw_control_n1     N1     VSS  {2f*wl_control}
Cw_control_n2     N2     VSS  {2f*wl_control}
Cw_control_sb0    SBIAS0 VSS  {2f*wl_control}
Cw_control_sb1    SBIAS1 VSS  {2f*wl_control}
Cw_control_sb2    SBIAS2 VSS  {2f*wl_control}
Cw_control_vbv    VBV    VSS  {2f*wl_control}
Cw_control_nc     NC     VSS  {3f*wl_control}
Cw_buffer_csb     CSB    VSS  {3f*wl_buffer}
Cw_buffer_col     COL    VSS  {4f*wl_buffer}
Cw_buffer_rfout   RFOUT  VSS  {6f*wl_buffer}
Cw_detector_vpk   VPK    VSS  {3f*wl_detector}
Cw_detector_vrep  VREP   VSS  {3f*wl_detector}
Cw_strongarm_cmp  CMP    VSS  {2f*wl_strongarm}
Cw_strongarm_vth  VTH    VSS  {4f*wl_strongarm}

* inter-cell wires
Cw_top_dp         DP     VSS  4f
Cw_top_dn         DN     VSS  4f
Cw_top_cs         CS     VSS  3f
Cw_top_vpk        VPK    VSS  5f
.ends siapush
