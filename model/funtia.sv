`timescale 1ps / 1fs

module funtia #(
    // time step, 1/32 of a bit at 2.5 Gb/s
    parameter real STEP_PS = 12.5,

    // transimpedance: two pole pairs, one zero and a delay
    parameter real ZT_OHM = 980.0,
    parameter real POLE1_HZ = 2.0e9,
    parameter real POLE1_Q = 0.95,
    parameter real POLE2_HZ = 3.6e9,
    parameter real POLE2_Q = 1.0,
    parameter real ZERO_S = 0.0,
    parameter int DELAY_STEPS = 2,

    // offset loop: second-order high-pass and its shelf
    parameter real LOOP_HZ = 120.0e3,
    parameter real LOOP_Q = 0.4,
    parameter real SHELF_ZERO_HZ = 1.3e6,
    parameter real SHELF_POLE_HZ = 1.0e6,

    // supply leak: gain, three second-order sections, one pole and a delay
    parameter real LEAK_GAIN = -0.01,
    parameter real LEAK_A_N1 = 0.0,
    parameter real LEAK_A_N2 = 0.0,
    parameter real LEAK_A_D1 = 0.0,
    parameter real LEAK_A_D2 = 0.0,
    parameter real LEAK_B_N1 = 0.0,
    parameter real LEAK_B_N2 = 0.0,
    parameter real LEAK_B_D1 = 0.0,
    parameter real LEAK_B_D2 = 0.0,
    parameter real LEAK_C_N1 = 0.0,
    parameter real LEAK_C_N2 = 0.0,
    parameter real LEAK_C_D1 = 0.0,
    parameter real LEAK_C_D2 = 0.0,
    parameter real LEAK_POLE_HZ = 10.0e9,
    parameter int LEAK_DELAY_STEPS = 0,

    // input-referred noise: white density, its rising corner and the flicker coefficient
    parameter real NOISE_WHITE = 14.0e-12,
    parameter real NOISE_CORNER_HZ = 3.0e9,
    parameter real NOISE_FLICKER = 0.0,
    parameter bit NOISE = 1,
    parameter longint unsigned SEED = 64'd1,

    // differential swing limits and output common mode
    parameter real SWING_HIGH = 0.32,
    parameter real SWING_LOW = -0.39,
    parameter real OUTPUT_CM = 0.43
) (
    input real iph,
    input real vdd,
    output real outp,
    output real outn
);

  localparam real PI = 3.14159265358979323846;
  localparam real STEP = STEP_PS * 1.0e-12;

  // filter sections
  localparam int PAIR1 = 0;
  localparam int PAIR2 = 1;
  localparam int LOOP = 2;
  localparam int SHELF = 3;
  localparam int LEAK_A = 4;
  localparam int LEAK_B = 5;
  localparam int LEAK_C = 6;
  localparam int LEAK_POLE = 7;
  localparam int NOISE_RISE = 8;
  localparam int FLICKER = 9;
  localparam int FLICKER_COUNT = 7;
  localparam int SECTIONS = FLICKER + FLICKER_COUNT;

  // flicker bank, one pole every half decade from 300 kHz
  localparam real FLICKER_LOW_HZ = 300.0e3;
  localparam real FLICKER_RATIO = 3.16227766016838;

  real b0[SECTIONS], b1[SECTIONS], b2[SECTIONS], a1[SECTIONS], a2[SECTIONS];
  real x1[SECTIONS], x2[SECTIONS], y1[SECTIONS], y2[SECTIONS];
  real flicker_sigma[FLICKER_COUNT];
  real noise_sigma;

  real signal_line[DELAY_STEPS + 1];
  real leak_line[LEAK_DELAY_STEPS + 1];
  longint unsigned state = SEED;
  bit started = 0;

  // bilinear transform of (n0 + n1 s + n2 s^2) / (d0 + d1 s + d2 s^2), exact at warp_hz
  function automatic void place(int k, real n0, real n1, real n2, real d0, real d1, real d2, real warp_hz);
    real w, c, norm;
    w = 2.0 * PI * warp_hz;
    c = (warp_hz > 0.0) ? w / $tan(w * STEP / 2.0) : 2.0 / STEP;
    norm = d0 + d1 * c + d2 * c * c;

    // lower orders keep their own form, without a cancelled pole at z = -1
    if (n1 == 0.0 && n2 == 0.0 && d1 == 0.0 && d2 == 0.0) begin
      b0[k] = n0 / d0;
      b1[k] = 0.0;
      b2[k] = 0.0;
      a1[k] = 0.0;
      a2[k] = 0.0;
      return;
    end
    if (n2 == 0.0 && d2 == 0.0) begin
      b0[k] = (n0 + n1 * c) / norm;
      b1[k] = (n0 - n1 * c) / norm;
      b2[k] = 0.0;
      a1[k] = (d0 - d1 * c) / norm;
      a2[k] = 0.0;
      return;
    end

    b0[k] = (n0 + n1 * c + n2 * c * c) / norm;
    b1[k] = (2.0 * n0 - 2.0 * n2 * c * c) / norm;
    b2[k] = (n0 - n1 * c + n2 * c * c) / norm;
    a1[k] = (2.0 * d0 - 2.0 * d2 * c * c) / norm;
    a2[k] = (d0 - d1 * c + d2 * c * c) / norm;
  endfunction

  // y[n] = b0 x[n] + b1 x[n-1] + b2 x[n-2] - a1 y[n-1] - a2 y[n-2]
  function automatic real filter(int k, real x);
    real y;
    y = b0[k] * x + b1[k] * x1[k] + b2[k] * x2[k] - a1[k] * y1[k] - a2[k] * y2[k];
    x2[k] = x1[k];
    x1[k] = x;
    y2[k] = y1[k];
    y1[k] = y;
    return y;
  endfunction

  // start a section at the DC point of its first input
  function automatic void settle(int k, real x);
    real y;
    y = x * (b0[k] + b1[k] + b2[k]) / (1.0 + a1[k] + a2[k]);
    x1[k] = x;
    x2[k] = x;
    y1[k] = y;
    y2[k] = y;
  endfunction

  // xorshift64* and Box-Muller, so every simulator draws the same sequence
  function automatic real uniform();
    longint unsigned r;
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    r = state * 64'h2545F4914F6CDD1D;
    return (real'(r >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  function automatic real limit(real v);
    if (v >= 0.0) return SWING_HIGH * $tanh(v / SWING_HIGH);
    return -SWING_LOW * $tanh(v / -SWING_LOW);
  endfunction

  initial begin
    real f;

    // 1 / (1 + s / (q w) + s^2 / w^2), the first with the zero (1 + s tz)
    place(PAIR1, 1.0, ZERO_S, 0.0, 1.0, 1.0 / (POLE1_Q * 2.0 * PI * POLE1_HZ),
           1.0 / ((2.0 * PI * POLE1_HZ) ** 2), POLE1_HZ);
    place(PAIR2, 1.0, 0.0, 0.0, 1.0, 1.0 / (POLE2_Q * 2.0 * PI * POLE2_HZ),
           1.0 / ((2.0 * PI * POLE2_HZ) ** 2), POLE2_HZ);

    // s^2 / (s^2 + s w / q + w^2)
    place(LOOP, 0.0, 0.0, 1.0, (2.0 * PI * LOOP_HZ) ** 2, 2.0 * PI * LOOP_HZ / LOOP_Q, 1.0, LOOP_HZ);

    // (s + wz) / (s + wp)
    place(SHELF, 2.0 * PI * SHELF_ZERO_HZ, 1.0, 0.0, 2.0 * PI * SHELF_POLE_HZ, 1.0, 0.0, SHELF_POLE_HZ);

    // (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2), three times, then 1 / (1 + s / wp)
    place(LEAK_A, 1.0, LEAK_A_N1, LEAK_A_N2, 1.0, LEAK_A_D1, LEAK_A_D2, 0.0);
    place(LEAK_B, 1.0, LEAK_B_N1, LEAK_B_N2, 1.0, LEAK_B_D1, LEAK_B_D2, 0.0);
    place(LEAK_C, 1.0, LEAK_C_N1, LEAK_C_N2, 1.0, LEAK_C_D1, LEAK_C_D2, 0.0);
    place(LEAK_POLE, 1.0, 0.0, 0.0, 1.0, 1.0 / (2.0 * PI * LEAK_POLE_HZ), 0.0, 0.0);

    // a sample sigma every STEP is a one-sided density of sigma sqrt(2 STEP)
    noise_sigma = NOISE_WHITE / $sqrt(2.0 * STEP);

    // (1 + s / wc) / (1 + s / wf): the far pole at a quarter of the step rate
    // keeps the rising noise finite where the transimpedance has long rolled off
    place(NOISE_RISE, 1.0, 1.0 / (2.0 * PI * NOISE_CORNER_HZ), 0.0, 1.0, STEP * 2.0 / PI, 0.0, 0.0);

    // 1/f from one-pole low-passes, each fed with a density of kf 2 ln(r) / (pi f)
    f = FLICKER_LOW_HZ;
    for (int k = 0; k < FLICKER_COUNT; k++) begin
      place(FLICKER + k, 1.0, 0.0, 0.0, 1.0, 1.0 / (2.0 * PI * f), 0.0, f);
      flicker_sigma[k] = $sqrt(NOISE_FLICKER * 2.0 * $ln(FLICKER_RATIO) / (PI * f) / (2.0 * STEP));
      f = f * FLICKER_RATIO;
    end

    outp = OUTPUT_CM;
    outn = OUTPUT_CM;
    forever begin
      #(STEP_PS);
      step();
    end
  end

  task automatic step();
    real noise, current, zt, leak, vdiff;

    // input-referred noise
    noise = 0.0;
    if (NOISE) begin
      noise = filter(NOISE_RISE, noise_sigma * gauss());
      for (int k = 0; k < FLICKER_COUNT; k++) noise += filter(FLICKER + k, flicker_sigma[k] * gauss());
    end
    current = iph + noise;

    // the DC point leaves the noise out, or its first sample would stay as an offset for microseconds
    if (!started) begin
      settle(PAIR1, iph);
      settle(PAIR2, iph);
      settle(LEAK_A, vdd);
      settle(LEAK_B, vdd);
      settle(LEAK_C, vdd);
      settle(LEAK_POLE, vdd);
      foreach (signal_line[k]) signal_line[k] = ZT_OHM * iph;
      foreach (leak_line[k]) leak_line[k] = LEAK_GAIN * vdd;
      settle(LOOP, signal_line[0] + leak_line[0]);
      settle(SHELF, 0.0);
      started = 1;
    end

    // transimpedance and supply leak
    zt = ZT_OHM * filter(PAIR2, filter(PAIR1, current));
    leak = LEAK_GAIN * filter(LEAK_POLE, filter(LEAK_C, filter(LEAK_B, filter(LEAK_A, vdd))));
    for (int k = DELAY_STEPS; k > 0; k--) signal_line[k] = signal_line[k-1];
    signal_line[0] = zt;
    for (int k = LEAK_DELAY_STEPS; k > 0; k--) leak_line[k] = leak_line[k-1];
    leak_line[0] = leak;

    // offset loop, then the output swing
    vdiff = filter(SHELF, filter(LOOP, signal_line[DELAY_STEPS] + leak_line[LEAK_DELAY_STEPS]));
    vdiff = limit(vdiff);
    outp = OUTPUT_CM + vdiff / 2.0;
    outn = OUTPUT_CM - vdiff / 2.0;
  endtask

endmodule
