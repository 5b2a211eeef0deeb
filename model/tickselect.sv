// Real-number model of the tickselect macro around its own control RTL.
`timescale 1ns / 1ps

module tickselect (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic        MODE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

  localparam int POINTS = 9;        // line current tables at 0, vdd/8 ... vdd
  localparam realtime STEP = 0.005; // bitline integration step, ns

  // PARAMETERS
  // One set a mode, each at its own supply, written by the block runs of the model bench.
  real vdd[2], v_trip[2];
  real c_rbl[2], c_ref[2], c_rep[2];                           // F
  real t_in[2], t_act[2], t_request[2], t_out[2];              // ns
  real t_clear[2], t_done_fall[2];
  real t_dec[2], t_rdec[2], t_wl_rise[2], t_rwl_rise[2];
  real t_trip[2], t_close[2], t_sae[2], t_done[2], t_q0[2], t_q1[2];
  real i_cell[2][POINTS], i_off[2][POINTS], i_ref[2][POINTS], i_rep[2][POINTS];  // A
  real g_cell[2][POINTS], g_ref[2][POINTS];  // current against word-line voltage, share of full
  real i_rep_fast_lv[POINTS];       // fast-mode replica at the low-voltage supply
  real offset;                      // amp offset against a correct read, V

  string params_file;
  bit    params_loaded = 0;

  function automatic void set_param(string name, int m, int index, real value);
    if (m < 0 || m > 1) $fatal(1, "model: parameter %s has mode %0d", name, m);
    if (index >= POINTS) $fatal(1, "model: table %s has no point %0d", name, index);
    if (index >= 0) begin
      if (name == "i_cell")          i_cell[m][index] = value;
      else if (name == "i_off")      i_off[m][index] = value;
      else if (name == "i_ref")      i_ref[m][index] = value;
      else if (name == "i_rep")      i_rep[m][index] = value;
      else if (name == "i_rep_fast") i_rep_fast_lv[index] = value;
      else if (name == "g_cell")     g_cell[m][index] = value;
      else if (name == "g_ref")      g_ref[m][index] = value;
      else $fatal(1, "model: unknown table %s", name);
    end
    else if (name == "vdd")     vdd[m] = value;
    else if (name == "v_trip")  v_trip[m] = value;
    else if (name == "c_rbl")   c_rbl[m] = value;
    else if (name == "c_ref")   c_ref[m] = value;
    else if (name == "c_rep")   c_rep[m] = value;
    else if (name == "t_in")    t_in[m] = value * 1e9;
    else if (name == "t_act")   t_act[m] = value * 1e9;
    else if (name == "t_request") t_request[m] = value * 1e9;
    else if (name == "t_out")   t_out[m] = value * 1e9;
    else if (name == "t_clear") t_clear[m] = value * 1e9;
    else if (name == "t_dec")   t_dec[m] = value * 1e9;
    else if (name == "t_rdec")  t_rdec[m] = value * 1e9;
    else if (name == "t_wl_rise")  t_wl_rise[m] = value * 1e9;
    else if (name == "t_rwl_rise") t_rwl_rise[m] = value * 1e9;
    else if (name == "t_trip")  t_trip[m] = value * 1e9;
    else if (name == "t_close") t_close[m] = value * 1e9;
    else if (name == "t_sae")   t_sae[m] = value * 1e9;
    else if (name == "t_done")  t_done[m] = value * 1e9;
    else if (name == "t_done_fall") t_done_fall[m] = value * 1e9;
    else if (name == "t_q0")    t_q0[m] = value * 1e9;
    else if (name == "t_q1")    t_q1[m] = value * 1e9;
    else $fatal(1, "model: unknown parameter %s", name);
  endfunction

  // PARAMETER FILE
  // Lines are "name mode point value", with point -1 for a scalar; # starts a comment.
  initial begin : read_params
    int fd, count, m, index;
    string name, line;
    real value;
    offset = 0.0;
    vdd[0] = -1.0;
    vdd[1] = -1.0;
    // without a parameter file the model can only extrapolate failure rates
    if (!$value$plusargs("params=%s", params_file)) disable read_params;
    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", params_file);
    count = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %d %d %f", name, m, index, value) != 4)
        $fatal(1, "model: cannot read '%s'", line);
      set_param(name, m, index, value);
      count++;
    end
    $fclose(fd);
    for (int m = 0; m < 2; m++)
      if (vdd[m] <= 0 || c_rbl[m] <= 0 || c_ref[m] <= 0 || c_rep[m] <= 0 || t_dec[m] <= 0
          || t_sae[m] <= 0 || t_q0[m] <= 0 || t_q1[m] <= 0 || t_wl_rise[m] <= 0
          || t_rwl_rise[m] <= 0 || i_cell[m][POINTS - 1] <= 0 || g_cell[m][POINTS - 1] <= 0
          || t_act[m] <= 0 || t_request[m] <= 0 || t_clear[m] <= 0 || t_done_fall[m] <= 0)
        $fatal(1, "model: %s lacks parameters of mode %0d", params_file, m);
    params_loaded = 1;
  end

  // LINE CURRENT
  // Linear in the line voltage between table points.
  localparam int CELL = 0, OFF = 1, REF = 2, REP = 3, REP_FAST = 4, G_CELL = 5, G_REF = 6;

  function automatic real pull(int kind, int m, real volts);
    real position;
    int index;
    real below, above;
    if (volts <= 0) return 0.0;
    position = volts / vdd[m] * (POINTS - 1);
    index = $rtoi(position);
    if (index >= POINTS - 1) index = POINTS - 2;
    case (kind)
      CELL: begin below = i_cell[m][index]; above = i_cell[m][index + 1]; end
      OFF:  begin below = i_off[m][index];  above = i_off[m][index + 1];  end
      REF:  begin below = i_ref[m][index];  above = i_ref[m][index + 1];  end
      REP:  begin below = i_rep[m][index];  above = i_rep[m][index + 1];  end
      G_CELL: begin below = g_cell[m][index]; above = g_cell[m][index + 1]; end
      G_REF:  begin below = g_ref[m][index];  above = g_ref[m][index + 1];  end
      default: begin below = i_rep_fast_lv[index]; above = i_rep_fast_lv[index + 1]; end
    endcase
    return below + (position - index) * (above - below);
  endfunction

  // line voltage after one step of its pull-down current into its capacitance, the current
  // scaled by the word line's drive
  function automatic real fall(int kind, int m, real volts, real capacitance, real drive);
    real next;
    next = volts - drive * pull(kind, m, volts) * STEP * 1e-9 / capacitance;
    return next > 0 ? next : 0.0;
  endfunction

  // word-line voltage at a moment after act: a linear edge centred on its delay
  function automatic real word_line(int m, real now, real delay, real rise);
    real share;
    share = (now - delay) / rise + 0.5;
    if (share < 0) share = 0;
    if (share > 1) share = 1;
    return share * vdd[m];
  endfunction

  // REPLICA DISCHARGE
  // RBLREP from the supply to the trip level under one replica load, ns. A load that never
  // trips returns a microsecond.
  function automatic real replica_fall_ns(int kind, int m);
    real volts, time_ns;
    volts = vdd[m];
    time_ns = 0.0;
    while (volts > v_trip[m] && time_ns < 1000.0) begin
      volts = fall(kind, m, volts, c_rep[m], 1.0);
      time_ns += STEP;
    end
    return time_ns;
  endfunction

  // CONTROL
  logic        done;
  logic        act_reg, rd_reg, wr_reg, lv_reg;
  logic [3:0]  ra_reg;
  logic [15:0] wd_reg;

  tickselect_ctrl control (
      .CLK  (CLK),
      .RST_N(RST_N),
      .CE   (CE),
      .WE   (WE),
      .MODE (MODE),
      .A    (A),
      .D    (D),
      .done (done),
      .act  (act_reg),
      .rd   (rd_reg),
      .wr   (wr_reg),
      .lv   (lv_reg),
      .ra   (ra_reg),
      .wd   (wd_reg)
  );

  // CONTROL OUTPUT DELAYS
  // Each path has its own delay between the input and output buffers, on the mode that lv_reg
  // holds once the edge has settled. act falls on the mode of the access that done ends, or on
  // the fast mode after a reset, which clears lv_reg with it, as in the benches' harness. The
  // registers of one edge update in no set order, so each process waits a #0 for all of them.
  // A change cancels any change of the same outputs still in flight, as a gate's output would,
  // so a reset early in a low-voltage access is not overtaken by the access it ends.
  logic        act, rd, wr, lv;
  logic [3:0]  ra;
  logic [15:0] wd;
  int          act_mode, request_mode;
  int          access_mode;             // mode that the last rise of act was launched on
  realtime     act_delay, request_delay;
  int unsigned act_changes = 0, request_changes = 0;

  initial {act, rd, wr, lv, ra, wd} = '0;

  // ACT
  always begin
    @(act_reg);
    #0;
    wait (params_loaded);
    act_changes++;
    act_mode = lv_reg === 1'b1;
    act_delay = t_in[act_mode] + (act_reg === 1'b1 ? t_act[act_mode] : t_clear[act_mode])
        + t_out[act_mode];
    fork settle_act(act_changes, act_reg, act_mode, act_delay); join_none
  end

  task automatic settle_act(input int unsigned change, input logic state, input int mode,
                            input realtime wait_ns);
    #(wait_ns);
    if (change == act_changes) begin
      if (state === 1'b1) access_mode = mode;
      act = state;
    end
  endtask

  // REQUEST OUTPUTS
  always begin
    @(rd_reg or wr_reg or lv_reg or ra_reg or wd_reg);
    #0;
    wait (params_loaded);
    request_changes++;
    request_mode = lv_reg === 1'b1;
    request_delay = t_in[request_mode] + t_request[request_mode] + t_out[request_mode];
    fork settle_request(request_changes, {rd_reg, wr_reg, lv_reg, ra_reg, wd_reg}, request_delay);
    join_none
  end

  task automatic settle_request(input int unsigned change, input logic [23:0] state,
                                input realtime wait_ns);
    #(wait_ns);
    if (change == request_changes) {rd, wr, lv, ra, wd} = state;
  endtask

  // ARRAY AND READ PATH
  logic [15:0] memory[16];
  real         rbl[16];
  real         rblref, rblrep;
  logic        sae;
  logic [15:0] sampled;

  initial begin
    done = 1'b0;
    sae = 1'b0;
    Q = 'x;
    for (int a = 0; a < 16; a++) memory[a] = 'x;
  end

  // first word line to leave ground after act, ns
  function automatic real word_lines_open(int m);
    real read_row, replica_row;
    read_row = t_dec[m] - t_wl_rise[m] / 2;
    replica_row = t_rdec[m] - t_rwl_rise[m] / 2;
    return read_row < replica_row ? read_row : replica_row;
  endfunction

  // One access from act rising: word lines after the decoder, each line falling at its cells'
  // current into its capacitance until RBLREP crosses the trip level, the rows closing after
  // the trip inverter, each bit decided at sae as RBL against RBLREF less the offset, and Q
  // after the latch and driver.
  always @(posedge act) begin : access
    int          m;
    realtime     start, now, tripped, opening;
    real         read_drive, reference_drive, replica_drive;
    logic [3:0]  row;
    logic [15:0] word, data;
    logic        reading, writing, rows_on, opened;
    if (!params_loaded) $fatal(1, "model: an access needs +params=FILE");
    start = $realtime;
    opening = word_lines_open(access_mode);
    m = -1;
    opened = 1'b0;
    tripped = -1.0;

    // DISCHARGE
    while (act) begin
      // act reaches the array ahead of the request outputs, so the access follows ra, rd, wr,
      // wd and lv as the array sees them until a word line leaves ground on the decoder timing
      // of the mode act was launched on, and holds them from then on. lv then picks the
      // parameter set, and a change of it before that restarts the lines at its mode's supply.
      if (!opened) begin
        if ((lv === 1'b1 ? 1 : 0) != m) begin
          m = lv === 1'b1 ? 1 : 0;
          for (int b = 0; b < 16; b++) rbl[b] = vdd[m];
          rblref = vdd[m];
          rblrep = vdd[m];
        end
        row = ra;
        reading = rd;
        writing = wr;
        data = wd;
        word = memory[row];
        opened = $realtime - start + STEP >= opening;
      end

      #(STEP);
      now = $realtime - start;
      if (tripped >= 0 && now >= tripped + t_trip[m] + t_sae[m]) break;
      rows_on = tripped < 0 || now < tripped + t_trip[m] + t_close[m];
      read_drive = rows_on ? pull(G_CELL, m, word_line(m, now, t_dec[m], t_wl_rise[m])) : 0.0;
      reference_drive = rows_on ? pull(G_REF, m, word_line(m, now, t_dec[m], t_wl_rise[m])) : 0.0;
      replica_drive = rows_on ? pull(G_CELL, m, word_line(m, now, t_rdec[m], t_rwl_rise[m])) : 0.0;
      rblrep = fall(REP, m, rblrep, c_rep[m], replica_drive);
      if (reading) begin
        for (int b = 0; b < 16; b++)
          rbl[b] = fall(word[b] === 1'b0 ? CELL : OFF, m, rbl[b], c_rbl[m],
                        word[b] === 1'b0 ? read_drive : 1.0);
        rblref = fall(REF, m, rblref, c_ref[m], reference_drive);
      end
      if (now >= t_dec[m] && writing) memory[row] = data;
      if (tripped < 0 && rblrep < v_trip[m]) tripped = now;
    end

    // a reset that takes act away first leaves no sae and no done
    if (tripped >= 0) begin
      if (reading) begin
        sae = 1'b1;
        for (int b = 0; b < 16; b++)
          sampled[b] = word[b] === 1'bx ? 1'bx : (rbl[b] - rblref > offset);
      end
      fork
        if (reading) begin
          #(t_q0[m] < t_q1[m] ? t_q0[m] : t_q1[m]);
          for (int b = 0; b < 16; b++)
            if (sampled[b] === (t_q0[m] < t_q1[m] ? 1'b0 : 1'b1)) Q[b] = sampled[b];
          #(t_q0[m] < t_q1[m] ? t_q1[m] - t_q0[m] : t_q0[m] - t_q1[m]);
          for (int b = 0; b < 16; b++)
            if (sampled[b] !== (t_q0[m] < t_q1[m] ? 1'b0 : 1'b1)) Q[b] = sampled[b];
        end
        begin
          if (t_done[m] > t_sae[m]) #(t_done[m] - t_sae[m]);
          done = 1'b1;
          wait (!act);
          #(t_done_fall[m]);
          done = 1'b0;
          sae = 1'b0;
        end
      join
    end
  end

  // FAILURE RATE
  // A read bit fails where its sense margin, Gaussian with the mean and sigma of a mismatch run,
  // falls below 0. Both are in mV. The tail is taken as log10 of 0.5 erfc(z / sqrt 2), with
  // erfc from its Chebyshev fit (relative error under 1.2e-7 at every z), so a far tail keeps
  // its digits.
  function automatic real bit_failure_log10(real mean, real sigma);
    real x;
    x = mean / sigma / $sqrt(2.0);
    if (x < 0) return $log10(1.0 - 0.5 * $exp(ln_erfc_of(-x)));
    return $log10(0.5) + ln_erfc_of(x) / $ln(10.0);
  endfunction

  function automatic real ln_erfc_of(real x);
    real t;
    t = 1.0 / (1.0 + 0.5 * x);
    return $ln(t) - x * x - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
        + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
        + t * (-0.82215223 + t * 0.17087277))))))));
  endfunction

  // the sigma that a run of this many samples reaches: one sample in n + 1 lies beyond it
  function automatic real sample_span(int samples);
    real low, high, middle;
    low = 0.0;
    high = 40.0;
    repeat (60) begin
      middle = (low + high) / 2;
      if (bit_failure_log10(middle, 1.0) > -$log10(samples + 1.0)) low = middle;
      else high = middle;
    end
    return middle;
  endfunction

  // an array read fails where any of its 256 bits would
  function automatic real array_failure_log10(real bit_log10);
    real p;
    p = 10.0 ** bit_log10;
    if (p < 1e-12) return bit_log10 + $log10(256.0);
    return $log10(1.0 - (1.0 - p) ** 256);
  endfunction

endmodule
