// Self-checking testbench of the tickselect control, run inside the real-number model.
`timescale 1ns / 1ps
`include "control_timing.svh"

module tickselect_tb;

  localparam realtime FAST_PERIOD = `CYCLE_FAST;
  localparam realtime LV_PERIOD = `CYCLE_LV;
  localparam realtime SAMPLE_BEFORE = 0.3;   // checks run this long before the next edge
  localparam realtime SETTLE = 0.05;         // after an edge, for the control's registers
  localparam realtime BUFFER_MAX = 0.5;      // input and output buffers on top of a path's delay
  localparam realtime RESET_HOLD = 1.0;
  localparam int      SEED = 5;
  localparam int      RANDOM_ACCESSES = 200;  // in each mode
  localparam int      MISSES_SHOWN = 40;

  // READ WINDOWS
  // A read is timed from the mode's clock-to-act delay on, and the rest is the array's share,
  // buffers included. In the access reads of model/patterns.sv on model/typical.params that
  // share is 2.5 ns (fast) and 5.3 ns (low-voltage). The windows part at 3.5 ns, so that a read
  // with the control or the array in the wrong mode is caught by its timing alone.
  localparam realtime FAST_ARRAY_MIN = 0.5, FAST_ARRAY_MAX = 3.5;
  localparam realtime LV_ARRAY_MIN = 3.5, LV_ARRAY_MAX = 8.0;

  logic        CLK = 0, RST_N = 1, CE = 0, WE = 0, MODE = 0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  wire  [15:0] Q;

  tickselect dut (.*);

  // REFERENCE
  logic [15:0] reference[16];
  logic [15:0] expected_q;
  logic [15:0] expected_wd;
  logic        mode;
  realtime     period;
  int          seed = SEED;
  int          failures = 0;
  int          unknown_outputs = 0;

  initial begin
    for (int a = 0; a < 16; a++) reference[a] = 'x;
    expected_q = 'x;
    expected_wd = '0;
  end

  task automatic miss(input string text);
    failures++;
    if (failures <= MISSES_SHOWN) $display("miss: %.3f ns: %s", $realtime, text);
  endtask

  // act rd wr lv ra wd, as registered and as the model's array sees them
  function automatic logic [23:0] control_state();
    return {dut.control.act, dut.control.rd, dut.control.wr, dut.control.lv, dut.control.ra,
            dut.control.wd};
  endfunction

  function automatic logic [23:0] array_state();
    return {dut.act, dut.rd, dut.wr, dut.lv, dut.ra, dut.wd};
  endfunction

  function automatic int unknown_bits(input logic [39:0] value);
    int count = 0;
    for (int i = 0; i < 40; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_memory(input string step);
    for (int a = 0; a < 16; a++)
      if (dut.memory[a] !== reference[a])
        miss($sformatf("%s: word %0d holds %h, expected %h", step, a, dut.memory[a], reference[a]));
  endtask

  // SEQUENCING MONITORS
  int      done_count = 0, sae_count = 0, q_changes = 0;
  realtime act_rose_at = -1.0, act_fell_at = -1.0, request_moved_at = -1.0, q_changed_at = -1.0;
  realtime done_rose_at = -1.0, done_fell_at = -1.0;

  always @(Q) begin
    q_changes++;
    q_changed_at = $realtime;
  end

  always @(posedge dut.done) begin
    done_count++;
    done_rose_at = $realtime;
  end

  always @(negedge dut.done) done_fell_at = $realtime;
  always @(posedge dut.act) act_rose_at = $realtime;
  always @(negedge dut.act) act_fell_at = $realtime;
  always @(dut.rd or dut.wr or dut.lv or dut.ra or dut.wd) request_moved_at = $realtime;

  always @(posedge dut.sae) begin
    sae_count++;
    if (dut.rd !== 1'b1 || dut.wr !== 1'b0) miss("sae fired outside a read");
  end

  // The control's own flops see these at the edge before their update.
  always @(posedge CLK) begin
    if (dut.done !== 1'b0) miss("done high at a CLK edge");
    if (dut.control.act !== 1'b0) miss("act still high at a CLK edge");
  end

  always @(negedge dut.control.act)
    if (RST_N === 1'b1 && dut.done !== 1'b1) miss("act fell without done");

  always @(posedge dut.done)
    if (dut.control.act !== 1'b1 || dut.act !== 1'b1) miss("done rose with no access running");

  // ACCESS CHECK
  // Runs from the edge to just before the next one.
  task automatic check_access(input logic write, input logic [3:0] address,
                              input logic [15:0] word, input logic [15:0] q_before,
                              input logic [15:0] wd, input logic low_voltage,
                              input realtime cycle);
    realtime edge_at, act_path, request_path, clear_path, delay, read_min, read_max;
    int      dones, saes, q_moves;
    logic [23:0] request, requests_before;
    edge_at = $realtime;
    dones = done_count;
    saes = sae_count;
    q_moves = q_changes;
    requests_before = array_state();
    request = {1'b1, ~write, write, low_voltage, address, wd};
    act_path = low_voltage ? `CLOCK_TO_ACT_LV : `CLOCK_TO_ACT_FAST;
    request_path = low_voltage ? `CLOCK_TO_REQUEST_LV : `CLOCK_TO_REQUEST_FAST;
    clear_path = low_voltage ? `DONE_TO_CLEAR_LV : `DONE_TO_CLEAR_FAST;
    read_min = act_path + (low_voltage ? LV_ARRAY_MIN : FAST_ARRAY_MIN);
    read_max = act_path + (low_voltage ? LV_ARRAY_MAX : FAST_ARRAY_MAX);

    #(SETTLE);
    if (control_state() !== request)
      miss($sformatf("control registered %h, expected %h", control_state(), request));

    #(cycle - SAMPLE_BEFORE - SETTLE);
    delay = act_rose_at - edge_at;
    if (act_rose_at < edge_at) miss("act never reached the array");
    else if (delay < act_path || delay > act_path + BUFFER_MAX)
      miss($sformatf("act reached the array %.3f ns after the edge, mode %b", delay, low_voltage));

    // the request outputs move only where the new request differs from the last one
    delay = request_moved_at - edge_at;
    if (requests_before[22:0] === request[22:0]) begin
      if (request_moved_at >= edge_at)
        miss($sformatf("request outputs moved %.3f ns after the edge with nothing new", delay));
    end else if (request_moved_at < edge_at) begin
      miss("the request never reached the array");
    end else if (delay < request_path || delay > request_path + BUFFER_MAX) begin
      miss($sformatf("request reached the array %.3f ns after the edge, mode %b", delay,
                     low_voltage));
    end

    if (done_count - dones != 1) miss($sformatf("%0d done pulses in one access", done_count - dones));
    delay = act_fell_at - done_rose_at;
    if (done_rose_at < edge_at || act_fell_at < done_rose_at)
      miss("act did not fall after done in the access");
    else if (delay < clear_path || delay > clear_path + BUFFER_MAX)
      miss($sformatf("act fell %.3f ns after done, mode %b", delay, low_voltage));
    // done holds act's flop clear, so it must fall after act and before the next edge
    if (act_fell_at < edge_at || done_fell_at < act_fell_at)
      miss($sformatf("done did not fall after act before the next edge, mode %b", low_voltage));
    if (dut.act !== 1'b0 || dut.done !== 1'b0 || dut.sae !== 1'b0)
      miss($sformatf("access still running: act %b done %b sae %b", dut.act, dut.done, dut.sae));
    request[23] = 1'b0;
    if (control_state() !== request)
      miss($sformatf("control holds %h after the access, expected %h", control_state(), request));
    if (array_state() !== request)
      miss($sformatf("array sees %h after the access, expected %h", array_state(), request));

    if (write) begin
      if (dut.memory[address] !== word)
        miss($sformatf("write of word %0d left %h, expected %h", address, dut.memory[address], word));
      if (sae_count != saes) miss("sae fired in a write");
      if (q_changes != q_moves || Q !== q_before) miss($sformatf("Q moved in a write to %h", Q));
    end else begin
      if (Q !== word) miss($sformatf("read of word %0d gave %h, expected %h", address, Q, word));
      if (sae_count - saes != 1) miss($sformatf("%0d sae pulses in a read", sae_count - saes));
      if (word === q_before) begin
        if (q_changes != q_moves) miss("Q moved in a read of the word it held");
      end else if (q_changes != q_moves) begin
        delay = q_changed_at - edge_at;
        if (delay < read_min || delay > read_max)
          miss($sformatf("read Q settled %.3f ns after the edge, mode %b", delay, low_voltage));
      end
    end
  endtask

  // CE LOW CHECK
  task automatic check_idle(input logic [23:0] held, input realtime cycle);
    int dones, q_moves;
    realtime acts;
    dones = done_count;
    q_moves = q_changes;
    acts = act_rose_at;

    #(cycle - SAMPLE_BEFORE);
    if (control_state() !== held)
      miss($sformatf("control moved from %h to %h with CE low", held, control_state()));
    if (act_rose_at != acts || done_count != dones) miss("an access ran with CE low");
    if (q_changes != q_moves || Q !== expected_q) miss($sformatf("Q moved to %h with CE low", Q));
    check_memory("CE low");
  endtask

  // CYCLES
  // Pins change half a cycle ahead of the rising edge, as in the transistor benches.
  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    logic [15:0] q_before, word;
    CE = 1;
    WE = write;
    MODE = mode;
    A = address;
    // read data on D that differs from wd, so that a load in a read shows
    D = write ? data : ~expected_wd;
    #(period / 2);

    q_before = expected_q;
    word = write ? data : reference[address];
    if (write) begin
      reference[address] = data;
      expected_wd = data;
    end else begin
      expected_q = word;
    end
    CLK = 1;
    fork
      check_access(write, address, word, q_before, expected_wd, mode, period);
    join_none
    #(period / 2);
    CLK = 0;
  endtask

  task automatic idle_cycle(input bit scramble);
    logic [23:0] held;
    CE = 0;
    if (scramble) begin
      WE = $random(seed);
      MODE = $random(seed);
      A = $random(seed);
      D = $random(seed);
    end
    #(period / 2);
    held = control_state();
    CLK = 1;
    fork
      check_idle(held, period);
    join_none
    #(period / 2);
    CLK = 0;
  endtask

  // The MODE pin moves between two CE-low cycles, one at each period, and lv must hold
  // through the second.
  task automatic change_mode(input logic low_voltage);
    idle_cycle(0);
    mode = low_voltage;
    MODE = low_voltage;
    period = low_voltage ? LV_PERIOD : FAST_PERIOD;
    idle_cycle(0);
  endtask

  // MARCH C- AND CHECKERBOARD
  task automatic march_c_minus(input logic [15:0] background);
    logic [15:0] inverse;
    inverse = ~background;
    for (int a = 0; a < 16; a++) access(1, a, background);
    for (int a = 0; a < 16; a++) begin access(0, a, 'x); access(1, a, inverse); end
    for (int a = 0; a < 16; a++) begin access(0, a, 'x); access(1, a, background); end
    for (int a = 15; a >= 0; a--) begin access(0, a, 'x); access(1, a, inverse); end
    for (int a = 15; a >= 0; a--) begin access(0, a, 'x); access(1, a, background); end
    for (int a = 15; a >= 0; a--) access(0, a, 'x);
  endtask

  function automatic logic [15:0] board_word(input int address, input bit inverse);
    return ((address & 1) ^ inverse) ? 16'hAAAA : 16'h5555;
  endfunction

  task automatic checkerboard(input bit inverse);
    for (int a = 0; a < 16; a++) access(1, a, board_word(a, inverse));
    for (int a = 0; a < 16; a++) access(0, a, 'x);
  endtask

  // RANDOM ACCESSES
  // One cycle in eight has CE low with every other pin scrambled.
  task automatic random_accesses(input int count);
    for (int i = 0; i < count; i++) begin
      if ($random(seed) % 8 == 0) idle_cycle(1);
      else access($random(seed), $random(seed), $random(seed));
    end
  endtask

  // RESET DURING AN ACCESS
  // RST_N falls while act is high and before the replica trips, so the access must end with no
  // sense and no done. The model writes the word from its decoder delay on, so a write
  // aborted before that leaves the old word and one aborted later the new word, whole.
  task automatic reset_during(input logic write, input logic [3:0] address, input realtime offset,
                              input bit before_write_line);
    realtime edge_at;
    int      dones, saes, q_moves;
    logic [15:0] q_before, old_word, data;

    // Q and the written data are the inverse of the word, so that any of them moving shows.
    old_word = reference[address];
    data = ~old_word;
    access(1, address ^ 4'd8, data);
    access(0, address ^ 4'd8, 'x);
    q_before = expected_q;

    CE = 1;
    WE = write;
    MODE = mode;
    A = address;
    D = data;
    #(period / 2);

    CLK = 1;
    edge_at = $realtime;
    dones = done_count;
    saes = sae_count;
    q_moves = q_changes;
    #(offset);
    if (dut.control.act !== 1'b1) miss($sformatf("act is %b when the reset falls", dut.control.act));
    if (q_changes != q_moves) miss("Q moved before the reset fell");
    RST_N = 0;
    #(RESET_HOLD);
    if (control_state() !== '0) miss($sformatf("control holds %h in reset", control_state()));
    RST_N = 1;
    #(period / 2 - offset - RESET_HOLD);
    CLK = 0;
    CE = 0;
    #(period / 2 - SAMPLE_BEFORE);

    // Q was known before this reset, so it counts here.
    unknown_outputs += unknown_bits({control_state(), Q});
    if (control_state() !== '0) miss($sformatf("control holds %h after reset", control_state()));
    if (array_state() !== '0) miss($sformatf("array sees %h after reset", array_state()));
    if (done_count != dones || sae_count != saes)
      miss($sformatf("aborted access gave %0d done and %0d sae", done_count - dones,
                     sae_count - saes));
    if (q_changes != q_moves || Q !== q_before) miss($sformatf("aborted access moved Q to %h", Q));
    if (write) begin
      if (before_write_line) begin
        if (dut.memory[address] !== old_word)
          miss($sformatf("write aborted early left word %0d at %h, expected %h", address,
                         dut.memory[address], old_word));
      end else if (dut.memory[address] !== old_word && dut.memory[address] !== data) begin
        miss($sformatf("write aborted late left word %0d at %h, neither %h nor %h", address,
                       dut.memory[address], old_word, data));
      end
      reference[address] = dut.memory[address];
    end
    check_memory("reset");
    expected_wd = '0;
    #(SAMPLE_BEFORE);

    // later accesses
    idle_cycle(0);
    access(0, address, 'x);
    access(0, address ^ 4'd1, 'x);
    access(1, address, ~reference[address]);
    access(0, address, 'x);
  endtask

  // SEQUENCE
  initial begin
    mode = 0;
    period = FAST_PERIOD;

    // POWER-UP RESET
    #1 RST_N = 0;
    #(RESET_HOLD);
    RST_N = 1;
    #(RESET_HOLD);
    // Q stays unknown until the first read after power-up, so only the control's outputs count.
    unknown_outputs += unknown_bits(control_state());
    if (control_state() !== '0) miss($sformatf("control holds %h after power-up reset", control_state()));
    #2;

    // MARCH AND CHECKERBOARD, BOTH MODES
    for (int low_voltage = 0; low_voltage < 2; low_voltage++) begin
      if (low_voltage) change_mode(1);
      march_c_minus(16'h0000);
      checkerboard(0);
      checkerboard(1);
    end

    // CE LOW
    change_mode(0);
    repeat (4) idle_cycle(1);
    access(0, 3, 'x);
    repeat (4) idle_cycle(1);
    access(1, 3, 16'h0F0F);
    repeat (4) idle_cycle(1);
    access(0, 3, 'x);

    // MODE CHANGES WHILE IDLE
    access(1, 6, 16'h3C3C);
    access(1, 9, 16'hC3C3);
    for (int i = 0; i < 6; i++) begin
      change_mode(!mode);
      access(0, 6, 'x);
      access(0, 9, 'x);
    end

    // RANDOM READS AND WRITES
    random_accesses(RANDOM_ACCESSES);
    change_mode(1);
    random_accesses(RANDOM_ACCESSES);

    // RESET DURING AN ACCESS
    change_mode(0);
    reset_during(0, 5, 0.5, 1);
    reset_during(1, 12, 0.5, 1);
    change_mode(1);
    reset_during(0, 5, 1.5, 1);
    reset_during(1, 12, 1.5, 1);
    reset_during(1, 12, 2.8, 0);
    reset_during(0, 5, 0.5, 1);
    $display("unknown_outputs = %0d", unknown_outputs);

    repeat (2) idle_cycle(0);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
