// Cupel receive channel, behavioural; cupel/model.py fits its parameters at each corner

`include "constants.vams"
`include "disciplines.vams"

module cupel(rfin, outp, outn, detp, detn, i_mag2, i_mag1, i_mag0, i_neg,
             q_mag2, q_mag1, q_mag0, q_neg, refsel1, refsel0, det_en, gnd);

inout rfin, outp, outn, detp, detn;
inout i_mag2, i_mag1, i_mag0, i_neg, q_mag2, q_mag1, q_mag0, q_neg;
inout refsel1, refsel0, det_en, gnd;
electrical rfin, outp, outn, detp, detn;
electrical i_mag2, i_mag1, i_mag0, i_neg, q_mag2, q_mag1, q_mag0, q_neg;
electrical refsel1, refsel0, det_en, gnd;

// Each transfer is a real rational function of p = s/w0, realised with ddt on these
// internal states, so that AC and transient share one description. V(il) is the
// input current times rsource, V(vc) the input capacitor's voltage.
electrical il, vc, f0, f1, f2, f3, xi0, xi1, xq0, xq1, sq;

// normalising frequency, logic levels
parameter real f0hz = 94e9 from (0:inf);
parameter real vddd = 1.2 from (0:inf);
parameter real vsmooth = 0.02 from (0:inf);

// input: series R, L and C, and the source resistance the transfers are referred to
parameter real rin = 50 from (0:inf);
parameter real lin = 0 from [0:inf);
parameter real cin = 1 from (0:inf);
parameter real rsource = 50 from (0:inf);

// source EMF to the I and Q inputs at code 5:
// (b0 + b1 p + b2 p^2 + b3 p^3) / (1 + a1 p + a2 p^2 + a3 p^3 + a4 p^4)
parameter real fa1 = 0;
parameter real fa2 = 0;
parameter real fa3 = 0;
parameter real fa4 = 1 from (0:inf);
parameter real hi0 = 1;
parameter real hi1 = 0;
parameter real hi2 = 0;
parameter real hi3 = 0;
parameter real hq0 = 0;
parameter real hq1 = 1;
parameter real hq2 = 0;
parameter real hq3 = 0;

// Each quad's base load follows its own code, which moves its tap voltage: the
// tap voltage at each code magnitude relative to code 5, complex, at f0hz.
parameter real li0_re = 1; parameter real li0_im = 0;
parameter real li1_re = 1; parameter real li1_im = 0;
parameter real li2_re = 1; parameter real li2_im = 0;
parameter real li3_re = 1; parameter real li3_im = 0;
parameter real li4_re = 1; parameter real li4_im = 0;
parameter real li5_re = 1; parameter real li5_im = 0;
parameter real li6_re = 1; parameter real li6_im = 0;
parameter real li7_re = 1; parameter real li7_im = 0;
parameter real lq0_re = 1; parameter real lq0_im = 0;
parameter real lq1_re = 1; parameter real lq1_im = 0;
parameter real lq2_re = 1; parameter real lq2_im = 0;
parameter real lq3_re = 1; parameter real lq3_im = 0;
parameter real lq4_re = 1; parameter real lq4_im = 0;
parameter real lq5_re = 1; parameter real lq5_im = 0;
parameter real lq6_re = 1; parameter real lq6_im = 0;
parameter real lq7_re = 1; parameter real lq7_im = 0;

// compression: each axis's tap voltage through knee * tanh(v / knee), the knee
// taken from the I quad's DC transfer at each code magnitude
parameter real knee0 = 1 from (0:inf);
parameter real knee1 = 1 from (0:inf);
parameter real knee2 = 1 from (0:inf);
parameter real knee3 = 1 from (0:inf);
parameter real knee4 = 1 from (0:inf);
parameter real knee5 = 1 from (0:inf);
parameter real knee6 = 1 from (0:inf);
parameter real knee7 = 1 from (0:inf);

// output resonance 1 / (1 + a1 p + a2 p^2), normalised to 1 at f0hz in each quad
parameter real oa1 = 0;
parameter real oa2 = 1 from (0:inf);
parameter real rout = 100 from (0:inf);

// complex transconductance at f0hz, in S, for each code magnitude and sign
parameter real ip0_re = 0; parameter real ip0_im = 0;
parameter real ip1_re = 0; parameter real ip1_im = 0;
parameter real ip2_re = 0; parameter real ip2_im = 0;
parameter real ip3_re = 0; parameter real ip3_im = 0;
parameter real ip4_re = 0; parameter real ip4_im = 0;
parameter real ip5_re = 0; parameter real ip5_im = 0;
parameter real ip6_re = 0; parameter real ip6_im = 0;
parameter real ip7_re = 0; parameter real ip7_im = 0;
parameter real in0_re = 0; parameter real in0_im = 0;
parameter real in1_re = 0; parameter real in1_im = 0;
parameter real in2_re = 0; parameter real in2_im = 0;
parameter real in3_re = 0; parameter real in3_im = 0;
parameter real in4_re = 0; parameter real in4_im = 0;
parameter real in5_re = 0; parameter real in5_im = 0;
parameter real in6_re = 0; parameter real in6_im = 0;
parameter real in7_re = 0; parameter real in7_im = 0;
parameter real qp0_re = 0; parameter real qp0_im = 0;
parameter real qp1_re = 0; parameter real qp1_im = 0;
parameter real qp2_re = 0; parameter real qp2_im = 0;
parameter real qp3_re = 0; parameter real qp3_im = 0;
parameter real qp4_re = 0; parameter real qp4_im = 0;
parameter real qp5_re = 0; parameter real qp5_im = 0;
parameter real qp6_re = 0; parameter real qp6_im = 0;
parameter real qp7_re = 0; parameter real qp7_im = 0;
parameter real qn0_re = 0; parameter real qn0_im = 0;
parameter real qn1_re = 0; parameter real qn1_im = 0;
parameter real qn2_re = 0; parameter real qn2_im = 0;
parameter real qn3_re = 0; parameter real qn3_im = 0;
parameter real qn4_re = 0; parameter real qn4_im = 0;
parameter real qn5_re = 0; parameter real qn5_im = 0;
parameter real qn6_re = 0; parameter real qn6_im = 0;
parameter real qn7_re = 0; parameter real qn7_im = 0;

// reference cells, complex transconductance at f0hz from the I and the Q tap
parameter real ri_re = 0; parameter real ri_im = 0;
parameter real rq_re = 0; parameter real rq_im = 0;

// detector: square-law gain on (outp - outn), filter time constant, offset
parameter real kdet = 1;
parameter real taudet = 60e-12 from (0:inf);
parameter real voffdet = 0;
parameter real vcmdet = 2.0;
parameter real rdet = 1e3 from (0:inf);

real w0, vemf, vi, vq, kneei, kneeq, vil, vql;
real bi2, bi1, bi0, bin, bq2, bq1, bq0, bqn, bsel1, bsel0, bden, eni, enq;
real gi_re, gi_im, gq_re, gq_im, gr_re, gr_im, ld_re, ld_im, gt_re, gt_im, iout, vdet;

analog function real level;
  input v, threshold, width;
  real v, threshold, width;
  level = 0.5 * (1 + tanh((v - threshold) / width));
endfunction

// multilinear blend of eight code values over three smoothed bits
analog function real blend8;
  input b2, b1, b0, c0, c1, c2, c3, c4, c5, c6, c7;
  real b2, b1, b0, c0, c1, c2, c3, c4, c5, c6, c7;
  real low, high;
  begin
    low = (1 - b1) * ((1 - b0) * c0 + b0 * c1) + b1 * ((1 - b0) * c2 + b0 * c3);
    high = (1 - b1) * ((1 - b0) * c4 + b0 * c5) + b1 * ((1 - b0) * c6 + b0 * c7);
    blend8 = (1 - b2) * low + b2 * high;
  end
endfunction

analog begin
  w0 = 2 * `M_PI * f0hz;

  // control decode, threshold at half of vddd
  bi2 = level(V(i_mag2, gnd), vddd / 2, vsmooth);
  bi1 = level(V(i_mag1, gnd), vddd / 2, vsmooth);
  bi0 = level(V(i_mag0, gnd), vddd / 2, vsmooth);
  bin = level(V(i_neg, gnd), vddd / 2, vsmooth);
  bq2 = level(V(q_mag2, gnd), vddd / 2, vsmooth);
  bq1 = level(V(q_mag1, gnd), vddd / 2, vsmooth);
  bq0 = level(V(q_mag0, gnd), vddd / 2, vsmooth);
  bqn = level(V(q_neg, gnd), vddd / 2, vsmooth);
  bsel1 = level(V(refsel1, gnd), vddd / 2, vsmooth);
  bsel0 = level(V(refsel0, gnd), vddd / 2, vsmooth);
  bden = level(V(det_en, gnd), vddd / 2, vsmooth);
  eni = bden * (1 - bsel1) * bsel0;
  enq = bden * bsel1 * (1 - bsel0);

  // input impedance; V(il) is the input current times rsource
  I(rfin, gnd) <+ V(il) / rsource;
  I(il) <+ (lin / rsource) * ddt(V(il)) + (rin / rsource) * V(il) + V(vc) - V(rfin, gnd);
  I(vc) <+ cin * rsource * ddt(V(vc)) - V(il);
  vemf = V(rfin, gnd) + V(il);

  // front end: LNA, balun and I/Q network
  I(f0) <+ ddt(V(f0)) / w0 - V(f1);
  I(f1) <+ ddt(V(f1)) / w0 - V(f2);
  I(f2) <+ ddt(V(f2)) / w0 - V(f3);
  I(f3) <+ fa4 * ddt(V(f3)) / w0 + fa3 * V(f3) + fa2 * V(f2) + fa1 * V(f1) + V(f0) - vemf;
  vi = hi0 * V(f0) + hi1 * V(f1) + hi2 * V(f2) + hi3 * V(f3);
  vq = hq0 * V(f0) + hq1 * V(f1) + hq2 * V(f2) + hq3 * V(f3);

  // quad compression
  kneei = blend8(bi2, bi1, bi0, knee0, knee1, knee2, knee3, knee4, knee5, knee6, knee7);
  kneeq = blend8(bq2, bq1, bq0, knee0, knee1, knee2, knee3, knee4, knee5, knee6, knee7);
  vil = kneei * tanh(vi / kneei);
  vql = kneeq * tanh(vq / kneeq);

  // output resonance seen from each axis
  I(xi0) <+ ddt(V(xi0)) / w0 - V(xi1);
  I(xi1) <+ oa2 * ddt(V(xi1)) / w0 + oa1 * V(xi1) + V(xi0) - vil;
  I(xq0) <+ ddt(V(xq0)) / w0 - V(xq1);
  I(xq1) <+ oa2 * ddt(V(xq1)) / w0 + oa1 * V(xq1) + V(xq0) - vql;

  // quad transconductance of the present code and sign
  gi_re = (1 - bin) * blend8(bi2, bi1, bi0, ip0_re, ip1_re, ip2_re, ip3_re, ip4_re, ip5_re, ip6_re, ip7_re)
        + bin * blend8(bi2, bi1, bi0, in0_re, in1_re, in2_re, in3_re, in4_re, in5_re, in6_re, in7_re);
  gi_im = (1 - bin) * blend8(bi2, bi1, bi0, ip0_im, ip1_im, ip2_im, ip3_im, ip4_im, ip5_im, ip6_im, ip7_im)
        + bin * blend8(bi2, bi1, bi0, in0_im, in1_im, in2_im, in3_im, in4_im, in5_im, in6_im, in7_im);
  gq_re = (1 - bqn) * blend8(bq2, bq1, bq0, qp0_re, qp1_re, qp2_re, qp3_re, qp4_re, qp5_re, qp6_re, qp7_re)
        + bqn * blend8(bq2, bq1, bq0, qn0_re, qn1_re, qn2_re, qn3_re, qn4_re, qn5_re, qn6_re, qn7_re);
  gq_im = (1 - bqn) * blend8(bq2, bq1, bq0, qp0_im, qp1_im, qp2_im, qp3_im, qp4_im, qp5_im, qp6_im, qp7_im)
        + bqn * blend8(bq2, bq1, bq0, qn0_im, qn1_im, qn2_im, qn3_im, qn4_im, qn5_im, qn6_im, qn7_im);

  // An axis's complex gain g at w0, its tap loading times its quad and reference
  // cell, becomes the numerator D(j) g with D(j) = 1 - oa2 + j oa1, taken as
  // b0 + b1 p on the states, so that the axis gives exactly g at f0hz.
  ld_re = blend8(bi2, bi1, bi0, li0_re, li1_re, li2_re, li3_re, li4_re, li5_re, li6_re, li7_re);
  ld_im = blend8(bi2, bi1, bi0, li0_im, li1_im, li2_im, li3_im, li4_im, li5_im, li6_im, li7_im);
  gr_re = gi_re + eni * ri_re;
  gr_im = gi_im + eni * ri_im;
  gt_re = ld_re * gr_re - ld_im * gr_im;
  gt_im = ld_re * gr_im + ld_im * gr_re;
  iout = ((1 - oa2) * gt_re - oa1 * gt_im) * V(xi0) + (oa1 * gt_re + (1 - oa2) * gt_im) * V(xi1);
  ld_re = blend8(bq2, bq1, bq0, lq0_re, lq1_re, lq2_re, lq3_re, lq4_re, lq5_re, lq6_re, lq7_re);
  ld_im = blend8(bq2, bq1, bq0, lq0_im, lq1_im, lq2_im, lq3_im, lq4_im, lq5_im, lq6_im, lq7_im);
  gr_re = gq_re + enq * rq_re;
  gr_im = gq_im + enq * rq_im;
  gt_re = ld_re * gr_re - ld_im * gr_im;
  gt_im = ld_re * gr_im + ld_im * gr_re;
  iout = iout + ((1 - oa2) * gt_re - oa1 * gt_im) * V(xq0) + (oa1 * gt_re + (1 - oa2) * gt_im) * V(xq1);

  // differential output, rout across the pins, common mode held weakly at ground
  I(outp, outn) <+ V(outp, outn) / rout - iout;
  I(outp, gnd) <+ V(outp, gnd) * 1e-6;
  I(outn, gnd) <+ V(outn, gnd) * 1e-6;

  // detector: square law, one-pole filter, offset
  I(sq) <+ taudet * ddt(V(sq)) + V(sq) - kdet * V(outp, outn) * V(outp, outn);
  vdet = V(sq) + voffdet;
  I(detp, gnd) <+ (V(detp, gnd) - vcmdet - vdet / 2) / rdet;
  I(detn, gnd) <+ (V(detn, gnd) - vcmdet + vdet / 2) / rdet;
end

endmodule
