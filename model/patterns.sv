// March, checkerboard and access-time runs of the real-number model, printing their figures.
`timescale 1ns / 1ps
`include "control_timing.svh"

module patterns;

  localparam realtime SAMPLE_BEFORE = 0.3;   // Q is judged this long before the next edge

  logic        CLK = 0, RST_N = 0, CE = 0, WE = 0, MODE = 0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  wire  [15:0] Q;

  tickselect dut (.*);

  realtime period;
  realtime edge_time;
  realtime q_moved;
  int      failures;
  int      bits_read;

  always @(Q) q_moved = $realtime;

  // ONE ACCESS
  // Pins change half a cycle ahead of the rising edge, as in the transistor benches.
  task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data);
    CE = 1;
    WE = write;
    A = address;
    if (write) D = data;
    #(period / 2);
    CLK = 1;
    edge_time = $realtime;
    if (!write) fork check(address, data); join_none
    #(period / 2);
    CLK = 0;
  endtask

  task automatic check(input logic [3:0] address, input logic [15:0] expected);
    #(period - SAMPLE_BEFORE);
    bits_read += 16;
    for (int b = 0; b < 16; b++)
      if (Q[b] !== expected[b]) failures++;
  endtask

  task automatic idle(input realtime time_ns);
    CE = 0;
    #(time_ns);
  endtask

  task automatic set_mode(input logic low_voltage);
    MODE = low_voltage;
    period = low_voltage ? `CYCLE_LV : `CYCLE_FAST;
  endtask

  // MARCH C-
  // Word-oriented: each element reads the background it expects and writes the other one.
  task automatic march_c_minus(input logic [15:0] background);
    logic [15:0] inverse;
    inverse = ~background;
    for (int a = 0; a < 16; a++) cycle(1, a, background);
    for (int a = 0; a < 16; a++) begin cycle(0, a, background); cycle(1, a, inverse); end
    for (int a = 0; a < 16; a++) begin cycle(0, a, inverse); cycle(1, a, background); end
    for (int a = 15; a >= 0; a--) begin cycle(0, a, background); cycle(1, a, inverse); end
    for (int a = 15; a >= 0; a--) begin cycle(0, a, inverse); cycle(1, a, background); end
    for (int a = 15; a >= 0; a--) cycle(0, a, background);
  endtask

  function automatic logic [15:0] board_word(input int address, input bit inverse);
    return ((address & 1) ^ inverse) ? 16'hAAAA : 16'h5555;
  endfunction

  task automatic checkerboard(input bit inverse);
    for (int a = 0; a < 16; a++) cycle(1, a, board_word(a, inverse));
    for (int a = 0; a < 16; a++) cycle(0, a, board_word(a, inverse));
  endtask

  // ACCESS TIME
  // As the transistor bench: Q holds all ones, then word 5 (all 0) and word 10 (all 1) are read,
  // each timed from the clock edge to the last Q bit moving.
  task automatic access_time(output real worst);
    cycle(1, 5, 16'h0000);
    cycle(1, 10, 16'hFFFF);
    cycle(0, 10, 16'hFFFF);
    worst = 0;
    for (int i = 0; i < 2; i++) begin
      cycle(0, i ? 10 : 5, i ? 16'hFFFF : 16'h0000);
      #(period / 2 - SAMPLE_BEFORE);
      if (q_moved - edge_time > worst) worst = q_moved - edge_time;
      #(SAMPLE_BEFORE);
    end
  endtask

  real access_ns, mean, sigma, bit_log10, worst_log10, reach;
  int  samples;

  initial begin
    #5 RST_N = 1;
    #5;

    if ($test$plusargs("access")) begin
      set_mode(0);
      access_time(access_ns);
      $display("access_fast_ns = %.4f", access_ns);
      idle(20);
      set_mode(1);
      access_time(access_ns);
      $display("access_lv_ns = %.4f", access_ns);
    end

    // low-voltage replica against the fast one at the low-voltage supply
    if ($test$plusargs("replica"))
      $display("replica_lv_over_fast = %.4f",
               dut.replica_fall_ns(dut.REP, 1) / dut.replica_fall_ns(dut.REP_FAST, 1));

    if ($test$plusargs("march")) begin
      for (int lv = 0; lv < 2; lv++) begin
        set_mode(lv);
        failures = 0;
        bits_read = 0;
        march_c_minus(16'h0000);
        checkerboard(0);
        checkerboard(1);
        idle(2 * period);
        if (lv) $display("failures_lv = %0d\nbits_read_lv = %0d", failures, bits_read);
        else    $display("failures_fast = %0d\nbits_read_fast = %0d", failures, bits_read);
        idle(20);
      end
    end

    // FAILURE RATE FROM A MISMATCH RUN
    // +margin=MEAN,SIGMA in mV for each data value read; the worse one sets the bit rate.
    if ($value$plusargs("samples=%d", samples)) begin
      string text;
      worst_log10 = -1000.0;
      for (int value = 0; value < 2; value++) begin
        if (!$value$plusargs(value ? "margin1=%s" : "margin0=%s", text)) $fatal(1, "no margin%0d", value);
        if ($sscanf(text, "%f,%f", mean, sigma) != 2 || sigma <= 0) $fatal(1, "margin%0d garbled", value);
        bit_log10 = dut.bit_failure_log10(mean, sigma);
        $display("bit_fail_d%0d_log10 = %.3f", value, bit_log10);
        if (bit_log10 > worst_log10) begin
          worst_log10 = bit_log10;
          // how many sigmas the tail lies beyond the largest excursion the samples can show
          reach = mean / sigma - dut.sample_span(samples);
        end
      end
      $display("bit_fail_log10 = %.3f", worst_log10);
      $display("array_fail_log10 = %.3f", dut.array_failure_log10(worst_log10));
      $display("extrapolation_sigma = %.3f", reach);
    end

    $finish(0);
  end

endmodule
