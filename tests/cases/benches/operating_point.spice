* The mixer's internal nets held at fixed voltages, with a known load on the supply.
* The test gives supply_resistance, ifp_volts, ifn_volts and one <net>_volts for each net below.

.subckt gilbert vcc vss rfp rfn lop lon ifp ifn
Rsupply vcc vss {supply_resistance}
Rterm_rfp rfp vss 50
Rterm_rfn rfn vss 50
Rterm_lop lop vss 50
Rterm_lon lon vss 50
Vifp ifp vss {ifp_volts}
Vifn ifn vss {ifn_volts}

Vout_p out_p vss {out_p_volts}
Vout_n out_n vss {out_n_volts}
Vquad_emitter_p quad_emitter_p vss {quad_emitter_p_volts}
Vquad_emitter_n quad_emitter_n vss {quad_emitter_n_volts}
Vrf_emitter_p rf_emitter_p vss {rf_emitter_p_volts}
Vrf_emitter_n rf_emitter_n vss {rf_emitter_n_volts}
Vlo_bias lo_bias vss {lo_bias_volts}
Vchain_lo chain_lo vss {chain_lo_volts}
Vrf_bias rf_bias vss {rf_bias_volts}
Vchain_rf chain_rf vss {chain_rf_volts}
Vtail tail vss {tail_volts}
.ends gilbert
