// Access control of tickselect, which registers a request at CLK and holds act until done.
module tickselect_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic        MODE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        done,
    output logic        act,
    output logic        rd,
    output logic        wr,
    output logic        lv,
    output logic [3:0]  ra,
    output logic [15:0] wd
);

  // The done input clears act through the flop's reset pin and holds it clear while high, so
  // done must fall before the next CLK edge.
  logic act_clear_n;
  assign act_clear_n = RST_N & ~done;

  // ACCESS FLAG
  always_ff @(posedge CLK or negedge act_clear_n)
    if (!act_clear_n) act <= 1'b0;
    else if (CE)      act <= 1'b1;

  // REQUEST REGISTERS
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      rd <= 1'b0;
      wr <= 1'b0;
      lv <= 1'b0;
      ra <= 4'd0;
    end else if (CE) begin
      rd <= ~WE;
      wr <= WE;
      lv <= MODE;
      ra <= A;
    end

  // WRITE DATA
  // Loaded in writes only, so a read never toggles the sixteen write drivers.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)         wd <= 16'd0;
    else if (CE && WE)  wd <= D;

endmodule
