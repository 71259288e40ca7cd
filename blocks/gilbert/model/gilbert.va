// Behavioural model of the Gilbert down-conversion mixer, with the ports of its schematic and the quad's base nets.
// The parameters of each corner come from fit.py; where two temperatures are fitted, they are interpolated.

`include "disciplines.vams"
`include "constants.vams"

module gilbert_va(vcc, vss, rfp, rfn, lop, lon, ifp, ifn, basep, basen);
  inout vcc, vss, rfp, rfn, lop, lon, ifp, ifn, basep, basen;
  electrical vcc, vss, rfp, rfn, lop, lon, ifp, ifn, basep, basen;
  electrical colp, coln;

  // fitted at two temperatures; equal pairs for a corner fitted at one
  (*type="instance"*) parameter real temp_a = 27.0;
  (*type="instance"*) parameter real temp_b = 27.0;
  (*type="instance"*) parameter real i_half_a = 4e-3;
  (*type="instance"*) parameter real i_half_b = 4e-3;
  (*type="instance"*) parameter real i_rest_a = 0.0;
  (*type="instance"*) parameter real i_rest_b = 0.0;
  (*type="instance"*) parameter real gm_a = 0.05;
  (*type="instance"*) parameter real gm_b = 0.05;
  (*type="instance"*) parameter real lo_gain_a = 0.5;
  (*type="instance"*) parameter real lo_gain_b = 0.5;
  (*type="instance"*) parameter real r_load_a = 200.0 from (0:inf);
  (*type="instance"*) parameter real r_load_b = 200.0 from (0:inf);
  (*type="instance"*) parameter real c_collector_a = 0.0 from [0:inf);
  (*type="instance"*) parameter real c_collector_b = 0.0 from [0:inf);
  (*type="instance"*) parameter real r_filter_a = 500.0 from (0:inf);
  (*type="instance"*) parameter real r_filter_b = 500.0 from (0:inf);
  (*type="instance"*) parameter real c_output_a = 0.0 from [0:inf);
  (*type="instance"*) parameter real c_output_b = 0.0 from [0:inf);
  (*type="instance"*) parameter real r_rf_a = 50.0 from (0:inf);
  (*type="instance"*) parameter real r_rf_b = 50.0 from (0:inf);
  (*type="instance"*) parameter real c_rf_a = 0.0 from [0:inf);
  (*type="instance"*) parameter real c_rf_b = 0.0 from [0:inf);
  (*type="instance"*) parameter real r_lo_a = 50.0 from (0:inf);
  (*type="instance"*) parameter real r_lo_b = 50.0 from (0:inf);
  (*type="instance"*) parameter real c_lo_a = 0.0 from [0:inf);
  (*type="instance"*) parameter real c_lo_b = 0.0 from [0:inf);

  // mismatch: standard normal draws, scaled here by the kit's spreads and the sizes
  (*type="instance"*) parameter real area_sigma = 0.1;
  (*type="instance"*) parameter real rf_units = 16;
  (*type="instance"*) parameter real quad_units = 4;
  (*type="instance"*) parameter real load_sigma = 0.0;
  (*type="instance"*) parameter real r_rf_unit_a = 0.0 from [0:inf);
  (*type="instance"*) parameter real r_rf_unit_b = 0.0 from [0:inf);
  (*type="instance"*) parameter real r_quad_unit_a = 0.0 from [0:inf);
  (*type="instance"*) parameter real r_quad_unit_b = 0.0 from [0:inf);
  (*type="instance"*) parameter real g_emitter_a = 0.0 from [0:inf);
  (*type="instance"*) parameter real g_emitter_b = 0.0 from [0:inf);
  (*type="instance"*) parameter real draw_rf = 0.0;
  (*type="instance"*) parameter real draw_quad_left = 0.0;
  (*type="instance"*) parameter real draw_quad_right = 0.0;
  (*type="instance"*) parameter real draw_load = 0.0;

  real weight, i_half, i_rest, gm, lo_gain, r_load, c_collector, r_filter, c_output, r_rf, c_rf, r_lo, c_lo, r_rf_unit, r_quad_unit, g_emitter;
  real vt, rf_offset, quad_left_offset, quad_right_offset, load_delta;
  real v_rf, v_lo, steer, i_p, i_n, s_left, s_right;

  analog begin
    weight = (temp_b == temp_a) ? 0.0 : ($temperature - `P_CELSIUS0 - temp_a) / (temp_b - temp_a);
    i_half = i_half_a + weight * (i_half_b - i_half_a);
    i_rest = i_rest_a + weight * (i_rest_b - i_rest_a);
    gm = gm_a + weight * (gm_b - gm_a);
    lo_gain = lo_gain_a + weight * (lo_gain_b - lo_gain_a);
    r_load = r_load_a + weight * (r_load_b - r_load_a);
    c_collector = c_collector_a + weight * (c_collector_b - c_collector_a);
    r_filter = r_filter_a + weight * (r_filter_b - r_filter_a);
    c_output = c_output_a + weight * (c_output_b - c_output_a);
    r_rf = r_rf_a + weight * (r_rf_b - r_rf_a);
    c_rf = c_rf_a + weight * (c_rf_b - c_rf_a);
    r_lo = r_lo_a + weight * (r_lo_b - r_lo_a);
    c_lo = c_lo_a + weight * (c_lo_b - c_lo_a);
    r_rf_unit = r_rf_unit_a + weight * (r_rf_unit_b - r_rf_unit_a);
    r_quad_unit = r_quad_unit_a + weight * (r_quad_unit_b - r_quad_unit_a);
    g_emitter = g_emitter_a + weight * (g_emitter_b - g_emitter_a);

    // A unit's area deviation scales its saturation current and its series resistance alike, so it moves V_BE by
    // the area's relative deviation times V_T plus the unit's current through that resistance; k units average k draws.
    // The quad's units are taken at the switching instant, half their side's current each.
    vt = $vt;
    rf_offset = draw_rf * area_sigma * sqrt(2.0 / rf_units) * (vt + i_half / rf_units * r_rf_unit);
    quad_left_offset = draw_quad_left * area_sigma * sqrt(2.0 / quad_units) * (vt + i_half / (2.0 * quad_units) * r_quad_unit);
    quad_right_offset = draw_quad_right * area_sigma * sqrt(2.0 / quad_units) * (vt + i_half / (2.0 * quad_units) * r_quad_unit);
    load_delta = draw_load * load_sigma;

    // input ports
    I(rfp, vss) <+ V(rfp, vss) / r_rf + c_rf * ddt(V(rfp, vss));
    I(rfn, vss) <+ V(rfn, vss) / r_rf + c_rf * ddt(V(rfn, vss));
    I(lop, vss) <+ V(lop, vss) / r_lo + c_lo * ddt(V(lop, vss));
    I(lon, vss) <+ V(lon, vss) / r_lo + c_lo * ddt(V(lon, vss));

    // LO drive at the quad's bases
    V(basep, vss) <+ 0.5 * lo_gain * V(lop, lon);
    V(basen, vss) <+ -0.5 * lo_gain * V(lop, lon);

    // quad's steering; a pair whose on transistor has the lower V_BE lifts its emitter node by that offset
    // while it is on, and the RF side's admittance at the LO rate turns that into current in step with the steering
    v_lo = V(basep, basen);
    s_left = tanh((v_lo + quad_left_offset) / (2.0 * vt));
    s_right = tanh((v_lo + quad_right_offset) / (2.0 * vt));

    // RF pair, limited at the whole tail
    v_rf = V(rfp, rfn) + rf_offset;
    steer = 2.0 * i_half * tanh(gm * v_rf / (2.0 * i_half));
    i_p = i_half + 0.5 * steer + 0.5 * g_emitter * quad_left_offset * s_left;
    i_n = i_half - 0.5 * steer + 0.5 * g_emitter * quad_right_offset * s_right;

    // quad: Q1 and Q2 on i_p, Q4 and Q3 on i_n
    I(colp, vss) <+ 0.5 * i_p * (1.0 + s_left) + 0.5 * i_n * (1.0 - s_right);
    I(coln, vss) <+ 0.5 * i_p * (1.0 - s_left) + 0.5 * i_n * (1.0 + s_right);

    // loads and the IF ladder
    I(vcc, colp) <+ V(vcc, colp) / (r_load * (1.0 + 0.5 * load_delta));
    I(vcc, coln) <+ V(vcc, coln) / (r_load * (1.0 - 0.5 * load_delta));
    I(colp, vss) <+ c_collector * ddt(V(colp, vss));
    I(coln, vss) <+ c_collector * ddt(V(coln, vss));
    I(colp, ifp) <+ V(colp, ifp) / r_filter;
    I(coln, ifn) <+ V(coln, ifn) / r_filter;
    I(ifp, vss) <+ c_output * ddt(V(ifp, vss));
    I(ifn, vss) <+ c_output * ddt(V(ifn, vss));

    // bias chain, mirror reference and the rest of the supply current
    I(vcc, vss) <+ i_rest;
  end
endmodule
