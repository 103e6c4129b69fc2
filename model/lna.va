`include "constants.vams"
`include "disciplines.vams"

module lna(RFIN, RFOUT, VDD, VSS, IBIAS, HI);
inout RFIN, RFOUT, VDD, VSS, IBIAS, HI;
electrical RFIN, RFOUT, VDD, VSS, IBIAS, HI;
electrical input_current, input_charge, collector, load_current, output_current, output_charge;
electrical hold, filter, decision, state;

// small signal at the design frequency
parameter real frequency = 860e6 from (0:inf);
parameter real port_resistance = 50 from (0:inf);
parameter real gain_low = 13.5;
parameter real gain_high = 18.0;
parameter real rin_low = 50 from [0:inf);
parameter real xin_low = 0;
parameter real rin_high = 50 from [0:inf);
parameter real xin_high = 0;
parameter real rout_low = 50 from [0:inf);
parameter real xout_low = 0;
parameter real rout_high = 50 from [0:inf);
parameter real xout_high = 0;
parameter real rt_low = 0;
parameter real xt_low = -100;
parameter real rt_high = 0;
parameter real xt_high = -100;
parameter real lg = 16e-9 from (0:inf);
parameter real lload = 16e-9 from (0:inf);

// linearity
parameter real iip3_low = -12;
parameter real iip3_high = 1;
parameter real f1 = 840e6 from (0:inf);
parameter real f2 = 880e6 from (0:inf);

// supply
parameter real current_low = 2e-3 from [0:inf);
parameter real current_high = 10e-3 from [0:inf);
parameter real rbias = 18e3 from (0:inf);

// detector
parameter real det_offset = -10e-3;
parameter real det_slope = 2.5e-3 from (0:inf);
parameter real det_envelope = 66e-3 from (0:inf);
parameter real det_vt = 26e-3 from (0:inf);
parameter real det_bleed = 16e-6 from (0:inf);
parameter real det_hold = 1e-12 from (0:inf);
parameter real det_filter = 8e-9 from (0:inf);

// comparator and bias state
parameter real trip_up = 8e-3;
parameter real trip_down = 3e-3;
parameter real cmp_delay = 10e-9 from (0:inf);
parameter real tau_up = 20e-9 from (0:inf);
parameter real tau_down = 20e-9 from (0:inf);
parameter real rhi = 1e3 from (0:inf);
parameter integer hold_state = -1 from [-1:1];

// internal node scales
parameter real rscale = 1e3 from (0:inf);
parameter real cscale = 1e-12 from (0:inf);

// a series capacitor has no dc path, so its charge node gets a leak far below w cscale
parameter real leakage = 1e-9 from [0:inf);

real w, s, target, tau;
real elastance_low, elastance_high, elastance;
real ylow_re, ylow_im, yhigh_re, yhigh_im, den_re, den_im, magnitude;
real gload_low, cload_low, r2_low, s2_low, gload_high, cload_high, r2_high, s2_high;
real gload, cload, r2, s2;
real gm_low, gm_high, isat_low, isat_high, gm, isat;
real lower, upper, fundamental, intermod, amplitude;
real coupling, goal, x_low, x_high, x_mid;
real fold, width, centre, slope_gain;
real i_in, v_control, i_out, i_load, i_series, v_series, z, v_detector;
integer n;

// |v across the input capacitor / source emf| at f
analog function real control_ratio;
  input f, elastance, rin, lg, rs;
  real f, elastance, rin, lg, rs, w;
  begin
    w = 2 * `M_PI * f;
    control_ratio = elastance / sqrt(pow(elastance - w * w * lg, 2) + pow(w * (rs + rin), 2));
  end
endfunction

// |v(RFOUT) / collector current| at f into rl
analog function real transfer;
  input f, g, c, l, r2, s2, rl;
  real f, g, c, l, r2, s2, rl, w, y_re, y_im, z_re, z_im;
  begin
    w = 2 * `M_PI * f;
    y_re = g;
    y_im = w * c - 1 / (w * l);
    z_re = r2 + rl;
    z_im = -s2 / w;
    transfer = rl / sqrt(pow(z_re * y_re - z_im * y_im + 1, 2) + pow(z_re * y_im + z_im * y_re, 2));
  end
endfunction

// x I1(x) / I0(x), the rectifier's rise per neper of envelope over its vt
analog function real bessel_slope;
  input x;
  real x, term0, term1, sum0, sum1;
  integer m;
  begin
    term0 = 1;
    term1 = x / 2;
    sum0 = term0;
    sum1 = term1;
    for (m = 1; m < 80; m = m + 1) begin
      term0 = term0 * (x / 2) * (x / 2) / (m * m);
      term1 = term1 * (x / 2) * (x / 2) / (m * (m + 1));
      sum0 = sum0 + term0;
      sum1 = sum1 + term1;
    end
    bessel_slope = x * sum1 / sum0;
  end
endfunction

analog begin
  w = 2 * `M_PI * frequency;

  // input: rin, lg and a series capacitor of elastance s_c, so xin = w lg - s_c / w
  elastance_low = w * (w * lg - xin_low);
  elastance_high = w * (w * lg - xin_high);
  if (elastance_low <= 0 || elastance_high <= 0)
    $fatal(1, "lna: xin at or above the reactance of lg");

  // output: shunt y1 at the collector, series z2 to RFOUT, from zout and zt
  // y1 = rl / (zt (zout + rl)) and z2 = zout - 1 / y1
  den_re = rt_low * (rout_low + port_resistance) - xt_low * xout_low;
  den_im = rt_low * xout_low + xt_low * (rout_low + port_resistance);
  magnitude = den_re * den_re + den_im * den_im;
  ylow_re = port_resistance * den_re / magnitude;
  ylow_im = -port_resistance * den_im / magnitude;
  magnitude = ylow_re * ylow_re + ylow_im * ylow_im;
  gload_low = ylow_re;
  cload_low = (ylow_im + 1 / (w * lload)) / w;
  r2_low = rout_low - ylow_re / magnitude;
  s2_low = -w * (xout_low + ylow_im / magnitude);

  den_re = rt_high * (rout_high + port_resistance) - xt_high * xout_high;
  den_im = rt_high * xout_high + xt_high * (rout_high + port_resistance);
  magnitude = den_re * den_re + den_im * den_im;
  yhigh_re = port_resistance * den_re / magnitude;
  yhigh_im = -port_resistance * den_im / magnitude;
  magnitude = yhigh_re * yhigh_re + yhigh_im * yhigh_im;
  gload_high = yhigh_re;
  cload_high = (yhigh_im + 1 / (w * lload)) / w;
  r2_high = rout_high - yhigh_re / magnitude;
  s2_high = -w * (xout_high + yhigh_im / magnitude);

  if (gload_low < 0 || gload_high < 0 || cload_low < 0 || cload_high < 0 || s2_low <= 0 || s2_high <= 0)
    $fatal(1, "lna: zout and zt give no passive shunt and series-capacitor output network");

  // gain: s21 = 2 zt gm (v_c / emf)
  gm_low = pow(10, gain_low / 20) / (2 * transfer(frequency, gload_low, cload_low, lload, r2_low, s2_low, port_resistance)
           * control_ratio(frequency, elastance_low, rin_low, lg, port_resistance));
  gm_high = pow(10, gain_high / 20) / (2 * transfer(frequency, gload_high, cload_high, lload, r2_high, s2_high, port_resistance)
            * control_ratio(frequency, elastance_high, rin_high, lg, port_resistance));

  // third order: i = isat tanh(gm v / isat) has g3 = gm^3 / (3 isat^2), and the intercept is taken
  // as the two-tone measurement takes it, from the smaller tone and the larger product
  amplitude = sqrt(8 * port_resistance * 1e-3 * pow(10, iip3_low / 10));
  lower = control_ratio(f1, elastance_low, rin_low, lg, port_resistance);
  upper = control_ratio(f2, elastance_low, rin_low, lg, port_resistance);
  fundamental = min(lower * transfer(f1, gload_low, cload_low, lload, r2_low, s2_low, port_resistance),
                    upper * transfer(f2, gload_low, cload_low, lload, r2_low, s2_low, port_resistance));
  intermod = max(lower * lower * upper * transfer(2 * f1 - f2, gload_low, cload_low, lload, r2_low, s2_low, port_resistance),
                 upper * upper * lower * transfer(2 * f2 - f1, gload_low, cload_low, lload, r2_low, s2_low, port_resistance));
  isat_low = gm_low * amplitude * sqrt(intermod / fundamental) / 2;

  amplitude = sqrt(8 * port_resistance * 1e-3 * pow(10, iip3_high / 10));
  lower = control_ratio(f1, elastance_high, rin_high, lg, port_resistance);
  upper = control_ratio(f2, elastance_high, rin_high, lg, port_resistance);
  fundamental = min(lower * transfer(f1, gload_high, cload_high, lload, r2_high, s2_high, port_resistance),
                    upper * transfer(f2, gload_high, cload_high, lload, r2_high, s2_high, port_resistance));
  intermod = max(lower * lower * upper * transfer(2 * f1 - f2, gload_high, cload_high, lload, r2_high, s2_high, port_resistance),
                 upper * upper * lower * transfer(2 * f2 - f1, gload_high, cload_high, lload, r2_high, s2_high, port_resistance));
  isat_high = gm_high * amplitude * sqrt(intermod / fundamental) / 2;

  // detector coupling from the slope at det_envelope, by bisection on x I1(x) / I0(x)
  goal = det_slope * 20 / (ln(10) * det_vt);
  x_low = 0;
  x_high = 60;
  for (n = 0; n < 80; n = n + 1) begin
    x_mid = (x_low + x_high) / 2;
    if (bessel_slope(x_mid) < goal)
      x_low = x_mid;
    else
      x_high = x_mid;
  end
  coupling = x_mid * det_vt / det_envelope;

  // comparator: dz/dt = (tanh(k (v - centre) + 2 z) - z) / tau folds at z = sqrt(1/2)
  if (trip_up <= trip_down)
    $fatal(1, "lna: trip_up must lie above trip_down");
  fold = sqrt(0.5);
  width = 2 * fold - ln((1 + fold) / (1 - fold)) / 2;
  centre = (trip_up + trip_down) / 2;
  slope_gain = 2 * width / (trip_up - trip_down);

  // bias state blend
  s = V(state);
  elastance = elastance_low + (elastance_high - elastance_low) * s;
  gm = gm_low + (gm_high - gm_low) * s;
  isat = isat_low + (isat_high - isat_low) * s;
  gload = gload_low + (gload_high - gload_low) * s;
  cload = cload_low + (cload_high - cload_low) * s;
  r2 = r2_low + (r2_high - r2_low) * s;
  s2 = s2_low + (s2_high - s2_low) * s;

  // input series resonance
  i_in = V(input_current) / rscale;
  v_control = elastance * cscale * V(input_charge);
  I(RFIN, VSS) <+ i_in;
  I(input_current) <+ ((rin_low + (rin_high - rin_low) * s) * i_in + lg * ddt(i_in) + v_control - V(RFIN, VSS)) / rscale;
  I(input_charge) <+ ddt(cscale * V(input_charge)) - i_in + leakage * V(input_charge);

  // transconductance
  i_out = isat * tanh(gm * v_control / isat);
  I(collector, VSS) <+ i_out;

  // output network
  i_load = V(load_current) / rscale;
  I(collector, VSS) <+ gload * V(collector, VSS) + ddt(cload * V(collector, VSS)) + i_load;
  I(load_current) <+ (lload * ddt(i_load) - V(collector, VSS)) / rscale;
  i_series = V(output_current) / rscale;
  v_series = s2 * cscale * V(output_charge);
  I(collector, RFOUT) <+ i_series;
  I(output_current) <+ (r2 * i_series + v_series - V(collector, RFOUT)) / rscale;
  I(output_charge) <+ ddt(cscale * V(output_charge)) - i_series + leakage * V(output_charge);

  // detector: follower charging the hold capacitor against its bleed, then the rc filter
  I(hold) <+ ddt(det_hold * V(hold)) - det_bleed * (limexp((coupling * V(collector, VSS) - V(hold)) / det_vt) - 1);
  I(filter) <+ ddt(det_hold * V(filter)) + (V(filter) - V(hold)) * det_hold / det_filter;
  v_detector = det_offset + V(filter);

  // comparator state
  z = V(decision);
  I(decision) <+ (cmp_delay / 2 * ddt(z) - tanh(slope_gain * (v_detector - centre) + 2 * z) + z) / rscale;
  I(HI, VSS) <+ (V(HI, VSS) - V(VDD, VSS) * (1 + z) / 2) / rhi;

  // bias state, held for characterisation
  if (hold_state >= 0)
    I(state) <+ (s - hold_state) / rscale;
  else begin
    target = (1 + z) / 2;
    tau = tau_down + (tau_up - tau_down) * target;
    I(state) <+ cscale * (ddt(s) - (target - s) / tau);
  end

  // supply and reference pin
  I(VDD, VSS) <+ current_low + (current_high - current_low) * s;
  I(VDD, IBIAS) <+ V(VDD, IBIAS) / rbias;
end

endmodule
