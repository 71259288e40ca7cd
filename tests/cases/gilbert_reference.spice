* The exploration's reference netlist of the sized mixer: the schematic's devices and nets, with numbers where the schematic has parameters; the RF pair has 16 units a side since commit 1fdb0bb.
.subckt gilbert VCC VSS RFP RFN LOP LON IFP IFN
XQRF_P1 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N1 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P2 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N2 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P3 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N3 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P4 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N4 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P5 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N5 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P6 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N6 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P7 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N7 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P8 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N8 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P9 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N9 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P10 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N10 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P11 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N11 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P12 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N12 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P13 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N13 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P14 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N14 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P15 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N15 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQRF_P16 quad_emitter_p rf_base_p rf_emitter_p VSS npn13G2 Nx=2
XQRF_N16 quad_emitter_n rf_base_n rf_emitter_n VSS npn13G2 Nx=2
XQ1_1 out_p lo_base_p quad_emitter_p VSS npn13G2 Nx=2
XQ2_1 out_n lo_base_n quad_emitter_p VSS npn13G2 Nx=2
XQ3_1 out_p lo_base_n quad_emitter_n VSS npn13G2 Nx=2
XQ4_1 out_n lo_base_p quad_emitter_n VSS npn13G2 Nx=2
XQ1_2 out_p lo_base_p quad_emitter_p VSS npn13G2 Nx=2
XQ2_2 out_n lo_base_n quad_emitter_p VSS npn13G2 Nx=2
XQ3_2 out_p lo_base_n quad_emitter_n VSS npn13G2 Nx=2
XQ4_2 out_n lo_base_p quad_emitter_n VSS npn13G2 Nx=2
XQ1_3 out_p lo_base_p quad_emitter_p VSS npn13G2 Nx=2
XQ2_3 out_n lo_base_n quad_emitter_p VSS npn13G2 Nx=2
XQ3_3 out_p lo_base_n quad_emitter_n VSS npn13G2 Nx=2
XQ4_3 out_n lo_base_p quad_emitter_n VSS npn13G2 Nx=2
XQ1_4 out_p lo_base_p quad_emitter_p VSS npn13G2 Nx=2
XQ2_4 out_n lo_base_n quad_emitter_p VSS npn13G2 Nx=2
XQ3_4 out_p lo_base_n quad_emitter_n VSS npn13G2 Nx=2
XQ4_4 out_n lo_base_p quad_emitter_n VSS npn13G2 Nx=2
XRE_P rf_emitter_p tail VSS rppd w=24.0u l=0.5u
XRE_N rf_emitter_n tail VSS rppd w=24.0u l=0.5u
XRL_P1 VCC load_mid_p VSS rppd w=6.0u l=2.04u
XRL_P2 load_mid_p out_p VSS rppd w=6.0u l=2.04u
XRL_N1 VCC load_mid_n VSS rppd w=6.0u l=2.04u
XRL_N2 load_mid_n out_n VSS rppd w=6.0u l=2.04u
XCS_P out_p VSS cap_cmim w=14.14u l=14.14u
XCS_N out_n VSS cap_cmim w=14.14u l=14.14u
XRF_P1 out_p filter_mid_p VSS rppd w=4.0u l=3.58u
XRF_P2 filter_mid_p IFP VSS rppd w=4.0u l=3.58u
XRF_N1 out_n filter_mid_n VSS rppd w=4.0u l=3.58u
XRF_N2 filter_mid_n IFN VSS rppd w=4.0u l=3.58u
XCF_P IFP VSS cap_cmim w=7.07u l=7.07u
XCF_N IFN VSS cap_cmim w=7.07u l=7.07u
XMT_1 tail mirror_gate VSS VSS sg13_hv_nmos w=40.0u l=0.5u ng=4
XMT_2 tail mirror_gate VSS VSS sg13_hv_nmos w=40.0u l=0.5u ng=4
XMT_3 tail mirror_gate VSS VSS sg13_hv_nmos w=40.0u l=0.5u ng=4
XMT_4 tail mirror_gate VSS VSS sg13_hv_nmos w=40.0u l=0.5u ng=4
XMT_5 tail mirror_gate VSS VSS sg13_hv_nmos w=40.0u l=0.5u ng=4
XMT_6 tail mirror_gate VSS VSS sg13_hv_nmos w=40.0u l=0.5u ng=4
XMT_7 tail mirror_gate VSS VSS sg13_hv_nmos w=40.0u l=0.5u ng=4
XMT_8 tail mirror_gate VSS VSS sg13_hv_nmos w=40.0u l=0.5u ng=4
XMR mirror_gate mirror_gate VSS VSS sg13_hv_nmos w=10.0u l=0.5u ng=1
XRREF VCC mirror_gate VSS rppd w=1.0u l=31.455000000000002u
XRT_RFP RFP VSS VSS rppd w=4.0u l=0.5u
XRT_RFN RFN VSS VSS rppd w=4.0u l=0.5u
XRT_LOP LOP VSS VSS rppd w=4.0u l=0.5u
XRT_LON LON VSS VSS rppd w=4.0u l=0.5u
XCC_RFP rf_base_p RFP cap_cmim w=25.82u l=25.82u
XCC_RFN rf_base_n RFN cap_cmim w=25.82u l=25.82u
XCC_LOP lo_base_p LOP cap_cmim w=25.82u l=25.82u
XCC_LON lo_base_n LON cap_cmim w=25.82u l=25.82u
XRB_RFP rf_bias rf_base_p VSS rppd w=1.0u l=3.6u
XRB_RFN rf_bias rf_base_n VSS rppd w=1.0u l=3.6u
XRB_LOP lo_bias lo_base_p VSS rppd w=1.0u l=1.665u
XRB_LON lo_bias lo_base_n VSS rppd w=1.0u l=1.665u
XRCH_TOP VCC lo_bias VSS rppd w=1.0u l=13.66u
XQD_LO lo_bias lo_bias chain_lo VSS npn13G2 Nx=1
XRCH_MID chain_lo rf_bias VSS rppd w=1.0u l=2.05u
XQD_RF rf_bias rf_bias chain_rf VSS npn13G2 Nx=1
XRCH_BOT chain_rf VSS VSS rppd w=1.0u l=8.24u
XCD_LO lo_bias VSS cap_cmim w=36.515u l=36.515u
XCD_RF rf_bias VSS cap_cmim w=36.515u l=36.515u
XQDUM_RF1 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_RF2 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q1 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q2 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q3 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q4 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q5 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q6 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q7 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q8 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q9 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q10 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q11 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q12 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q13 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q14 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q15 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q16 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q17 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q18 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q19 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q20 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q21 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q22 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q23 VSS VSS VSS VSS npn13G2 Nx=2
XQDUM_Q24 VSS VSS VSS VSS npn13G2 Nx=2
XRDUM_L1 VSS VSS VSS rppd w=6.0u l=2.04u
XRDUM_F1 VSS VSS VSS rppd w=4.0u l=3.58u
XMDUM1 VSS VSS VSS VSS sg13_hv_nmos w=40.0u l=0.5u ng=4
XRDUM_L2 VSS VSS VSS rppd w=6.0u l=2.04u
XRDUM_F2 VSS VSS VSS rppd w=4.0u l=3.58u
XMDUM2 VSS VSS VSS VSS sg13_hv_nmos w=40.0u l=0.5u ng=4
.ends gilbert
