Gilbert mixer model
===================

``blocks/gilbert/model/gilbert.va`` is a behavioural Verilog-A model of the mixer for system simulation. ``make`` compiles it with OpenVAF to ``build/model/gilbert.osdi``; ``blocks/gilbert/model/gilbert.spice`` wraps it in a subcircuit ``gilbert`` with the schematic's eight ports, so a bench instantiates it as it does the transistor level. ``signoff/gilbert_model.toml`` runs the mixer's conv, ifbw and lo benches on it with ``signoff sim``.

Ports
-----

=====  =========  ===================================================================
port   direction  model
=====  =========  ===================================================================
VCC    supply     the two loads, and a fixed current for the bias chain and the rest
VSS    supply     reference of every branch
RFP    in         R ‖ C to VSS; the RF pair's input is the pin difference
RFN    in         as RFP
LOP    in         R ‖ C to VSS; the quad's drive is the pin difference times a gain
LON    in         as LOP
IFP    out        the IF ladder: R_L and C at the collector, R_F, C at the pin
IFN    out        as IFP
=====  =========  ===================================================================

Inside the subcircuit the nets ``lo_base_p`` and ``lo_base_n`` carry the quad's LO drive, as the labelled base nets of the layout do, so the lo bench's steering gate reads the model with the probes it uses on the transistor level.

The model
---------

The RF pair is a transconductance g_m on the pin difference, limited at the whole tail (2 I tanh(g_m v / 2 I)). Each quad pair steers its side's current by tanh((v_LO + ΔV) / 2 V_T), where v_LO is the drive at the bases. The collector currents flow into the two-section ladder: R_L to VCC and C_coll at each collector node, then R_F to the IF pin and C_out there, so the IF response has the ladder's two poles and the bench's load acts on it as on the transistor level. The RF and LO ports are each R ‖ C to VSS.

The model's mismatch has four terms, each a standard normal draw in the subcircuit (``agauss``), scaled in the model:

- the RF pair's ΔV_BE and each quad pair's ΔV_BE: the kit's area spread of one npn13G2 instance (``qarea``, 10 %, read from the kit's mismatch library) moves V_BE by that fraction of V_T plus the unit's current through its emitter resistance and base resistance over β + 1, all scaled with the area; a side of k units averages k draws, a pair differs by two sides;
- ΔR_L / R_L between the loads: the kit's rppd spreads (``smm_rsh``, ``smm_w``, ``smm_l``) over the drawn load halves, the heads left out.

A quad pair whose on transistor has the lower V_BE holds its emitter node higher by that offset while it is on. The RF side answers that node with an admittance at the LO rate, so it delivers more current while the pair steers one way than the other. The model adds the real part of that admittance, g_e, as a current of g_e ΔV / 2 in step with the steering. None of these spreads is fitted to a Monte Carlo run of the mixer.

``mismatch=0`` on the instance leaves the draws out. Without it every run draws, and signoff's fixed seeds give every sample its own draw; a nominal run at seed 1 carries that seed's draw.

Parameters and fit
------------------

``make fit-model`` (``blocks/gilbert/model/fit.py``) writes the table ``blocks/gilbert/model/parameters.csv`` and the subcircuit from it; both are generated and committed. For each corner of ``signoff/gilbert.limits.toml`` it reads:

- the op bench on the own extracted netlist: the IF pins' DC level gives the load current I = (VCC − V_IF) / R_L, and the supply current less 2 I the rest;
- the ifbw bench on the own extracted netlist: the gain at its 40 IF points, the RF pin amplitude of each tone and the LO amplitude at the pins and at the quad's bases. One scale on both ladder capacitances fits the gain's shape in dB; g_m then sets the gain at 50 MHz with the quad's conversion factor for the measured base drive; the LO gain is the base amplitude over the pin amplitude; each port's C follows from its pin amplitude with R the drawn termination;
- the design: R_L, R_F and the termination from the sizes and the kit's resistor corner, the ladder capacitances from the sizes, the collector junctions and the extracted wiring (``wiring.json``), as the sizing counts them;
- an AC run of the schematic at the corner: g_e, the real part of the admittance into the RF pair's collectors at 10 GHz.

The subcircuit tells the corners apart by the kit's rppd sheet resistance, which differs between the typ, wcs and bcs resistor corners, and fast from fast_hot by temperature: where a resistor corner has two fitted temperatures, every parameter runs linearly between them.

Left out
--------

The model has no noise, no intermodulation beyond the tanh of the RF pair and the quad, no LO feedthrough other than that of the RF pair's and the quad's mismatch (its worst isolation of 40 samples at fast_hot, 53.0 dB in the check's runs on commit ``18bf42a``, is 7 dB above the transistor level's 45.7 dB, and the check does not compare isolation), no dependence on the supply voltage, and no temperature dependence where a resistor corner was fitted at one temperature. The op bench does not run on it, since it reads transistor nets. The load current comes from the IF level and the design's R_L; at tt, fast and fast_hot the rest of the supply current comes out slightly negative (−0.03 to −0.42 mA), so the split between the loads and the rest is off by that much, though the total and the IF level are the transistor level's.

The check
---------

``make check-model`` (``blocks/gilbert/model/check.py``, in ``make test``) runs the conv bench and the lo bench with 40 mismatch samples on the own extracted netlist (``signoff/gilbert.toml``) and on the model (``signoff/gilbert_model.toml``), at every corner of the locked limits. The conv gain must agree within 0.5 dB, and the offset's \|mean\| + 3σ within 20 % of the transistor level's or 3 mV, whichever is larger. The fit reads neither bench. It fails on a missing ``.osdi``, a failed run, a sample without figures or an unreadable figure, and writes its table to ``build/check-model/report.txt``. ``tests/test_check_model.py`` holds its limits, its worst-corner choice and its inputs, and runs the model through the lo bench, steering gate included.

The check on commit ``18bf42a`` (``taskset -c 4-7 make check-model``, 118 s on four cores, of which 82 s the transistor level's lo runs):

========  ==================  =============  ==========  =====================  ================  ==========
corner    gain, transistor    gain, model    Δ (dB)      offset, transistor     offset, model     Δ (mV)
========  ==================  =============  ==========  =====================  ================  ==========
tt        11.708 dB           11.697 dB      −0.011      12.838 mV              12.261 mV         −0.577
slow      9.183 dB            9.180 dB       −0.003      14.936 mV              13.273 mV         −1.663
fast      13.654 dB           13.631 dB      −0.024      11.634 mV              10.203 mV         −1.431
fast_hot  10.530 dB           10.516 dB      −0.015      16.115 mV              15.104 mV         −1.011
========  ==================  =============  ==========  =====================  ================  ==========

The model's offset lies under the transistor level's at every corner. Without the admittance term (the model of commit ``654f084``, ``signoff sim signoff/gilbert_model.toml lo --corner CORNER``) it read 10.57, 11.06, 9.40 and 13.35 mV, 2.2 to 3.8 mV under, and slow missed its 3 mV bound. The term was found by ngspice runs, outside the repository, on a copy of ``make check-schematic``'s lo deck at tt with every mismatch left out: 1 mV in series with the bases of Q1 moved the offset by 1.26 mV, by 0.80 mV with ideal current sinks in place of the RF pair, as the tanh alone predicts, and by 2.07 and 0.84 mV at half and twice the LO amplitude. The part that does not scale with 1/A_LO comes from the RF side. With g_e from the AC run (4.19 mS at tt) the model moves by 1.05 mV for the same 1 mV, so about a third of that part is still missing, most likely the admittance at the LO's harmonics.

``tests/test_model.py`` sets the ladder to one pole by hand and holds the model's gain at 500 MHz to the hand value of the pole response within 0.1 dB; it also holds the load's and a quad unit's spreads to a device Monte Carlo of the kit's models (200 pairs at tt) within 15 %, and the committed subcircuit to the committed table.
