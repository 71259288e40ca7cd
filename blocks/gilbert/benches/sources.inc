* Supply, LO source, RF source network and IF load shared by every bench of the mixer.
* LO: 10 GHz at 0 dBm available from 100 ohm differential, each side 50 ohm and 0.447 V open-circuit.
* RF: each bench drives rf_source_p and rf_source_n; each side reaches its pin through 50 ohm.
* Both are AC-coupled through 100 nF, so the block sets its own input bias.
* IF: 0.1 pF from each output to ground and 2 kohm across the pair.

* Newton's first attempt at the operating point fails in most runs, since the kit's npn13G2 at zero
* bias, where every dummy sits, gives NaN at 120 C, so the operating point starts from gmin stepping.
.option noopiter

Vcc vcc 0 {vdd}

Vlop lo_source_p 0 dc 0 sin(0 {lo_amplitude} 10g)
Vlon lo_source_n 0 dc 0 sin(0 {-lo_amplitude} 10g)
Rlop lo_source_p lo_coupled_p 50
Rlon lo_source_n lo_coupled_n 50
Clop lo_coupled_p lop 100n
Clon lo_coupled_n lon 100n

Rrfp rf_source_p rf_coupled_p 50
Rrfn rf_source_n rf_coupled_n 50
Crfp rf_coupled_p rfp 100n
Crfn rf_coupled_n rfn 100n

Cifp ifp 0 0.1p
Cifn ifn 0 0.1p
Rif ifp ifn 2k

Xdut vcc 0 rfp rfn lop lon ifp ifn gilbert
