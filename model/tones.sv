`timescale 1ps / 1fs

module tones #(
    parameter real IAVG = 100.0e-6,
    parameter real AMPLITUDE = 10.0e-6,
    parameter real VDD = 1.2,
    parameter real SUPPLY_TONE = 0.01,
    parameter real STOP_HZ = 10.0e9,
    parameter int POINTS_PER_DECADE = 160
);

  localparam real PI = 3.14159265358979323846;
  localparam real STEP_PS = 12.5;
  localparam real STEP = STEP_PS * 1.0e-12;
  localparam int WINDOW = 8000;
  localparam int SETTLE = 2000;
  localparam real RESOLUTION_HZ = 1.0 / (WINDOW * STEP);

  real iph = IAVG;
  real vdd = VDD;
  real outp, outn;

  funtia #(
`include "fit.svh"
      , .NOISE(0)
  ) dut (
      .iph (iph),
      .vdd (vdd),
      .outp(outp),
      .outn(outn)
  );

  // one tone on the photocurrent (supply = 0) or on the supply (supply = 1), and the output's amplitude
  // at that frequency over a window of whole periods
  task automatic lock_in(input real f, input bit supply, output real amplitude);
    real t, in_phase, quadrature, vdiff, tone;
    in_phase = 0.0;
    quadrature = 0.0;
    for (int n = 0; n < SETTLE + WINDOW; n++) begin
      t = n * STEP;
      tone = $sin(2.0 * PI * f * t);
      if (supply) vdd = VDD + SUPPLY_TONE * tone;
      else iph = IAVG + AMPLITUDE * tone;
      #(STEP_PS);
      vdiff = outp - outn;
      if (n >= SETTLE) begin
        in_phase += vdiff * tone;
        quadrature += vdiff * $cos(2.0 * PI * f * t);
      end
    end
    iph = IAVG;
    vdd = VDD;
    amplitude = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / WINDOW;
  endtask

  initial begin
    int file, bin, last, point;
    real f, amplitude;

    file = $fopen("tones.txt", "w");
    $fdisplay(file, "frequency zt");
    last = 0;
    point = 0;

    // half a step off the model's own instants, so inputs never race its update
    #(STEP_PS / 2.0);
    // tones from 100 MHz up on the 10 MHz grid of the window, so each fills it with whole periods
    forever begin
      bin = $rtoi(10.0 ** (2.0 + real'(point) / POINTS_PER_DECADE) * 1.0e6 / RESOLUTION_HZ + 0.5);
      point++;
      if (bin == last) continue;
      last = bin;
      f = bin * RESOLUTION_HZ;
      if (f > STOP_HZ) break;
      lock_in(f, 0, amplitude);
      $fdisplay(file, "%.9e %.9e", f, amplitude / AMPLITUDE);
    end
    $fclose(file);

    // supply tone at 100 MHz, 10 mV, for the leak
    f = 10 * RESOLUTION_HZ;
    lock_in(f, 1, amplitude);
    file = $fopen("leak.txt", "w");
    $fdisplay(file, "frequency leak");
    $fdisplay(file, "%.9e %.9e", f, amplitude / SUPPLY_TONE);
    $fclose(file);
    $finish;
  end

endmodule
