// Testbench wrapper that runs tickselect_ctrl in d_cosim on the routed control's own delays.
`timescale 1ns / 1ps
`include "control_timing.svh"

// d_cosim gives the first node of an instance to the leftmost bit of a vector, so both vectors
// are declared ascending and bit 0 is the first node.
module ctrl_cosim #(
    parameter real LEAD = 0.0,       // forced lead of act over the requests, ns; 0 keeps the routed figures
    parameter bit  FAST_LIBRARY = 0  // 1 takes the fast libraries' delays, for the ff corner
) (
    input  wire [0:25] pins,   // CLK RST_N CE WE MODE A0..A3 D0..D15 DONE
    output reg  [0:23] drive   // ACT RD WR LV RA0..RA3 WD0..WD15
);

  // d_cosim adds its own 0.1 ns to every output (spice/ctrl.sp)
  localparam realtime COSIM = 0.1;

  wire        done = pins[25];
  wire [3:0]  address;
  wire [15:0] data;
  wire [3:0]  read_address;
  wire [15:0] write_data;
  wire [0:23] state;

  // PIN MAP
  for (genvar i = 0; i < 4; i++) begin : address_bits
    assign address[i] = pins[5 + i];
    assign state[4 + i] = read_address[i];
  end

  for (genvar i = 0; i < 16; i++) begin : data_bits
    assign data[i] = pins[9 + i];
    assign state[8 + i] = write_data[i];
  end

  tickselect_ctrl control (
      .CLK  (pins[0]),
      .RST_N(pins[1]),
      .CE   (pins[2]),
      .WE   (pins[3]),
      .MODE (pins[4]),
      .A    (address),
      .D    (data),
      .done (done),
      .act  (state[0]),
      .rd   (state[1]),
      .wr   (state[2]),
      .lv   (state[3]),
      .ra   (read_address),
      .wd   (write_data)
  );

  // PATH DELAYS
  localparam realtime ACT_FAST     = FAST_LIBRARY ? `FF_CLOCK_TO_ACT_FAST     : `CLOCK_TO_ACT_FAST;
  localparam realtime ACT_LV       = FAST_LIBRARY ? `FF_CLOCK_TO_ACT_LV       : `CLOCK_TO_ACT_LV;
  localparam realtime CLEAR_FAST   = FAST_LIBRARY ? `FF_DONE_TO_CLEAR_FAST    : `DONE_TO_CLEAR_FAST;
  localparam realtime CLEAR_LV     = FAST_LIBRARY ? `FF_DONE_TO_CLEAR_LV      : `DONE_TO_CLEAR_LV;
  localparam realtime REQUEST_FAST = FAST_LIBRARY ? `FF_CLOCK_TO_REQUEST_FAST : `CLOCK_TO_REQUEST_FAST;
  localparam realtime REQUEST_LV   = FAST_LIBRARY ? `FF_CLOCK_TO_REQUEST_LV   : `CLOCK_TO_REQUEST_LV;

  function automatic realtime act_rise(input logic low_voltage);
    return (low_voltage ? ACT_LV : ACT_FAST) - COSIM;
  endfunction

  function automatic realtime act_clear(input logic low_voltage);
    return (low_voltage ? CLEAR_LV : CLEAR_FAST) - COSIM;
  endfunction

  function automatic realtime request(input logic low_voltage);
    if (LEAD > 0) return act_rise(low_voltage) + LEAD;
    return (low_voltage ? REQUEST_LV : REQUEST_FAST) - COSIM;
  endfunction

  // ACT
  // The registers of one edge update in no set order, so the #0 waits until all of them have
  // before the new lv picks the delay. A change cancels a change still in flight, so a reset
  // early in a low-voltage access is not overtaken by the access it ends. done wakes the
  // process too, because it clears act through the flop's clear.
  realtime     act_delay;
  int unsigned act_changes = 0;

  always begin
    @(state[0] or posedge done);
    #0;
    act_changes++;
    act_delay = state[0] ? act_rise(state[3]) : act_clear(state[3]);
    fork settle_act(act_changes, state[0], act_delay); join_none
  end

  task automatic settle_act(input int unsigned change, input logic value, input realtime wait_ns);
    #(wait_ns);
    if (change == act_changes) drive[0] = value;
  endtask

  // REQUESTS
  realtime     request_delay;
  int unsigned request_changes = 0;

  always begin
    @(state[1:23]);
    #0;
    request_changes++;
    request_delay = request(state[3]);
    fork settle_requests(request_changes, state[1:23], request_delay); join_none
  end

  task automatic settle_requests(input int unsigned change, input logic [1:23] values,
                                 input realtime wait_ns);
    #(wait_ns);
    if (change == request_changes) drive[1:23] = values;
  endtask

endmodule
