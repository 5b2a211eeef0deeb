// Testbench wrapper that runs tickselect_ctrl in d_cosim with the routed control's output delays.
`timescale 1ns / 1ps

// d_cosim gives the first node of an instance to the leftmost bit of a vector, so both vectors
// are declared ascending and bit 0 is the first node.
module ctrl_cosim (
    input  wire [0:25] pins,   // CLK RST_N CE WE MODE A0..A3 D0..D15 DONE
    output reg  [0:23] drive   // ACT RD WR LV RA0..RA3 WD0..WD15
);

  // d_cosim adds its own 0.1 ns to every output (spice/ctrl.sp), so these are the allowances of
  // 1.0 ns, 2.0 ns and 0.15 ns less that
  localparam realtime FAST_DELAY = 0.9;
  localparam realtime LV_DELAY = 1.9;
  localparam realtime CLEAR_DELAY = 0.05;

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

  // OUTPUT DELAYS
  // The registers of one edge update in no set order, so the #0 waits until all of them have
  // before the new lv picks the delay. Every output then moves on exactly the same delay. A
  // change cancels any change still in flight, so a reset early in a low-voltage access, on the
  // shorter fast delay, is not overtaken by the access it ends.
  realtime     delay;
  int unsigned changes = 0;

  always begin
    @(state or posedge done);
    #0;
    changes++;
    // done clears act alone, long after the edge's changes have settled
    if (!state[0] && done) delay = CLEAR_DELAY;
    else                   delay = state[3] ? LV_DELAY : FAST_DELAY;
    fork settle(changes, state, delay); join_none
  end

  task automatic settle(input int unsigned change, input logic [0:23] outputs, input realtime wait_ns);
    #(wait_ns);
    if (change == changes) drive = outputs;
  endtask

endmodule
