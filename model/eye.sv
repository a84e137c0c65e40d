`timescale 1ps / 1fs

module eye #(
    parameter real IAVG = 100.0e-6,
    parameter real AMPLITUDE = 10.0e-6,
    parameter real VDD = 1.2,
    parameter real RIPPLE = 0.05,
    parameter real RIPPLE_HZ = 100.0e6,
    parameter int LEAD_BITS = 512,
    parameter int BITS = 32768,
    parameter int TRACE_BITS = 0,
    parameter longint unsigned SEED = 64'd1,
    parameter bit NOISE = 1
);

  localparam real PI = 3.14159265358979323846;
  localparam int STEPS_PER_BIT = 32;
  localparam real STEP_PS = 12.5;
  localparam real STEP = STEP_PS * 1.0e-12;
  localparam int EDGE_STEPS = 4;
  localparam int DELAYS = 3 * STEPS_PER_BIT;

  real iph = IAVG;
  real vdd_quiet = VDD;
  real vdd_ripple = VDD;
  real quiet_p, quiet_n, ripple_p, ripple_n;

  // two copies on the same noise draws, one of them with supply ripple
  funtia #(
`include "fit.svh"
      , .SEED(SEED)
      , .NOISE(NOISE)
  ) quiet (
      .iph (iph),
      .vdd (vdd_quiet),
      .outp(quiet_p),
      .outn(quiet_n)
  );

  funtia #(
`include "fit.svh"
      , .SEED(SEED)
      , .NOISE(NOISE)
  ) rippled (
      .iph (iph),
      .vdd (vdd_ripple),
      .outp(ripple_p),
      .outn(ripple_n)
  );

  // statistics per delay: [0] quiet, [1] rippled
  real one_sum[2][DELAYS], zero_sum[2][DELAYS];
  real one_low[2][DELAYS], zero_high[2][DELAYS];
  int one_count[DELAYS], zero_count[DELAYS];

  bit [14:0] lfsr = 15'h7fff;
  bit history[4];

  // PRBS-15, x^15 + x^14 + 1
  function automatic bit next_bit();
    bit out;
    out = lfsr[14];
    lfsr = {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    return out;
  endfunction

  initial begin
    int file, trace, total, bit_index, phase, delay, owner;
    real level, previous, current, sample[2];

    foreach (one_count[d]) begin
      one_count[d] = 0;
      zero_count[d] = 0;
      for (int k = 0; k < 2; k++) begin
        one_sum[k][d] = 0.0;
        zero_sum[k][d] = 0.0;
        one_low[k][d] = 1.0e9;
        zero_high[k][d] = -1.0e9;
      end
    end

    // history[0] is the bit being sent, history[1..3] the ones before it
    foreach (history[k]) history[k] = 0;
    total = LEAD_BITS + BITS + 3;

    if (TRACE_BITS > 0) begin
      trace = $fopen("trace.txt", "w");
      $fdisplay(trace, "time_ps quiet ripple");
    end

    // half a step off the model's own instants, so inputs never race its update
    #(STEP_PS / 2.0);
    for (int n = 0; n < total * STEPS_PER_BIT; n++) begin
      bit_index = n / STEPS_PER_BIT;
      phase = n % STEPS_PER_BIT;
      if (phase == 0) begin
        for (int k = 3; k > 0; k--) history[k] = history[k-1];
        history[0] = next_bit();
      end

      // the first bits sit at the mean, so the offset loop starts settled
      if (bit_index < 4) begin
        level = 0.0;
      end else begin
        previous = history[1] ? 1.0 : -1.0;
        current = history[0] ? 1.0 : -1.0;
        level = (phase < EDGE_STEPS && bit_index > 4) ?
            previous + (current - previous) * (phase + 0.5) / EDGE_STEPS : current;
      end
      iph = IAVG + AMPLITUDE * level;
      vdd_ripple = VDD + RIPPLE * $sin(2.0 * PI * RIPPLE_HZ * n * STEP);
      #(STEP_PS);

      // this step closes phase of bit_index; delays reach back three bits
      sample[0] = quiet_p - quiet_n;
      sample[1] = ripple_p - ripple_n;
      if (bit_index >= LEAD_BITS && bit_index < LEAD_BITS + TRACE_BITS)
        $fdisplay(trace, "%.4f %.9e %.9e", (n - LEAD_BITS * STEPS_PER_BIT + 0.5) * STEP_PS, sample[0], sample[1]);
      for (int back = 0; back < 3; back++) begin
        owner = bit_index - back;
        delay = back * STEPS_PER_BIT + phase;
        if (owner < LEAD_BITS || owner >= LEAD_BITS + BITS) continue;
        if (history[back]) begin
          one_count[delay]++;
          for (int k = 0; k < 2; k++) begin
            one_sum[k][delay] += sample[k];
            if (sample[k] < one_low[k][delay]) one_low[k][delay] = sample[k];
          end
        end else begin
          zero_count[delay]++;
          for (int k = 0; k < 2; k++) begin
            zero_sum[k][delay] += sample[k];
            if (sample[k] > zero_high[k][delay]) zero_high[k][delay] = sample[k];
          end
        end
      end
    end

    file = $fopen("eye.txt", "w");
    $fdisplay(file, "delay_ps ones zeros quiet_one_mean quiet_zero_mean quiet_one_low quiet_zero_high ripple_one_mean ripple_zero_mean ripple_one_low ripple_zero_high");
    for (int d = 0; d < DELAYS; d++)
      $fdisplay(file, "%.4f %0d %0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", (d + 0.5) * STEP_PS, one_count[d], zero_count[d],
                one_sum[0][d] / one_count[d], zero_sum[0][d] / zero_count[d], one_low[0][d], zero_high[0][d],
                one_sum[1][d] / one_count[d], zero_sum[1][d] / zero_count[d], one_low[1][d], zero_high[1][d]);
    $fclose(file);
    if (TRACE_BITS > 0) $fclose(trace);
    $finish;
  end

endmodule
