// Self-checking testbench of meissa_ctrl against a behavioural model

`timescale 1ns / 1ps

module meissa_ctrl_tb;

  localparam realtime PERIOD = 3906.25;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime Q_DELAY = 25;
  localparam realtime INPUT_DELAY = 400;
  localparam realtime EDGE_GUARD = 50;
  localparam int RANDOM_CYCLES = 4000;
  localparam int SHOWN = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] trim_d = 4'd0;
  logic       trim_we = 1'b0;
  logic       q = 1'b0;
  wire  [3:0] trim;
  wire        dout;

  meissa_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .trim_d(trim_d),
      .trim_we(trim_we),
      .q(q),
      .trim(trim),
      .dout(dout)
  );

  int first_seed = 1;
  int seed;
  int checks = 0;
  int failures = 0;

  // Reference model. The macro leaves reset on the second rising edge of clk that finds
  // rst_n high, and that edge still ignores trim_we. In service, a rising edge with
  // trim_we stores trim_d and each falling edge shows q on dout. Reset shows code 8
  // and a zero bitstream at once.
  int         edges_high = 0;
  logic [3:0] expected_trim = 4'd8;
  logic       expected_dout = 1'b0;

  function automatic bit in_service();
    return rst_n === 1'b1 && edges_high >= 2;
  endfunction

  always @(posedge clk) begin
    if (in_service() && trim_we === 1'b1) expected_trim = trim_d;
    if (rst_n === 1'b1 && edges_high < 2) edges_high++;
  end

  always @(negedge clk) begin
    if (in_service()) expected_dout = q;
  end

  always @(rst_n) begin
    if (rst_n !== 1'b1) begin
      edges_high = 0;
      expected_trim = 4'd8;
      expected_dout = 1'b0;
    end
  end

  // comparison
  task automatic compare(input string where);
    checks++;
    if (trim !== expected_trim || dout !== expected_dout) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %0t ns (%s): trim %b dout %b, expected trim %b dout %b", $realtime, where,
                 trim, dout, expected_trim, expected_dout);
    end
  endtask

  // clock, compared 1 ns before each edge
  initial begin
    forever begin
      #(HALF - 1) compare("before rising edge");
      #1 clk = 1'b1;
      #(HALF - 1) compare("before falling edge");
      #1 clk = 1'b0;
    end
  end

  // One clock period from a rising edge: q changes after the decision, the trim inputs
  // somewhat later, and rst_n may fall or rise at the given times from the edge
  // (negative for none). Times near either edge are moved off it.
  function automatic realtime off_edges(input realtime at);
    if (at < EDGE_GUARD) return EDGE_GUARD;
    if (at > PERIOD - EDGE_GUARD) return PERIOD - EDGE_GUARD;
    if (at > HALF - EDGE_GUARD && at < HALF + EDGE_GUARD) return HALF + EDGE_GUARD;
    return at;
  endfunction

  task automatic cycle(input logic write, input logic [3:0] code, input logic bit_q,
                       input realtime fall_at = -1, input realtime rise_at = -1);
    fork
      #(Q_DELAY) q = bit_q;
      #(INPUT_DELAY) begin
        trim_we = write;
        trim_d = code;
      end
      if (fall_at >= 0) begin
        #(off_edges(fall_at)) rst_n = 1'b0;
        #1 compare("after reset asserted");
      end
      if (rise_at >= 0) #(off_edges(rise_at)) rst_n = 1'b1;
    join
    @(posedge clk);
  endtask

  task automatic idle(input int count);
    repeat (count) cycle(1'b0, $random(seed), $random(seed));
  endtask

  task automatic reset_pulse(input int count);
    cycle(1'b0, 4'd0, q, 700);
    repeat (count) cycle(1'b0, 4'd0, q);
    cycle(1'b0, 4'd0, q, -1, 900);
  endtask

  // directed and random sequences
  initial begin
    // rst_n is asserted at time 0 as an event, so that the asynchronous reset acts
    rst_n = 1'b0;
    if (!$value$plusargs("seed=%d", first_seed)) first_seed = 1;
    seed = first_seed;
    @(posedge clk);

    // power-up reset, released mid-cycle
    repeat (3) cycle(1'b0, 4'd0, 1'b0);
    cycle(1'b0, 4'd0, 1'b0, -1, 1200);
    idle(4);

    // every trim code, held, then back-to-back writes
    for (int code = 0; code < 16; code++) begin
      cycle(1'b1, code[3:0], code[0]);
      idle(2);
    end
    for (int code = 15; code >= 0; code--) cycle(1'b1, code[3:0], code[1]);
    for (int code = 0; code < 16; code++) cycle(1'b1, code[3:0] ^ 4'b0101, code[2]);
    idle(3);

    // trim_d moves with no write
    repeat (8) cycle(1'b0, $random(seed), 1'b1);

    // write held high through the release of reset
    cycle(1'b1, 4'd3, 1'b0, 300);
    repeat (2) cycle(1'b1, 4'd3, 1'b1);
    cycle(1'b1, 4'd5, 1'b0, -1, 2800);
    for (int index = 0; index < 4; index++) cycle(1'b1, 4'd5 + index[3:0], 1'b1);
    idle(2);

    // reset in the middle of a write, on either phase of clk
    cycle(1'b1, 4'd12, 1'b1);
    cycle(1'b1, 4'd1, 1'b1, 1000);
    cycle(1'b1, 4'd2, 1'b0, -1, 1000);
    repeat (3) cycle(1'b1, 4'd6, 1'b1);
    cycle(1'b1, 4'd9, 1'b0, 3000);
    cycle(1'b1, 4'd10, 1'b1, -1, 3200);
    repeat (3) cycle(1'b1, 4'd11, 1'b0);

    // a reset pulse shorter than half a period, between edges
    cycle(1'b1, 4'd7, 1'b1);
    cycle(1'b0, 4'd0, 1'b0, 600, 1400);
    cycle(1'b1, 4'd14, 1'b1);
    repeat (3) cycle(1'b1, 4'd13, 1'b1);
    reset_pulse(2);
    idle(3);

    // q toggling, held high, held low
    for (int index = 0; index < 32; index++) cycle(1'b0, 4'd0, index[0]);
    repeat (8) cycle(1'b0, 4'd0, 1'b1);
    repeat (8) cycle(1'b0, 4'd0, 1'b0);

    // seeded random: writes, q, and resets of random length at random times
    repeat (RANDOM_CYCLES) begin : random_cycle
      logic write;
      logic [3:0] code;
      logic bit_q;
      write = $random(seed);
      code = $random(seed);
      bit_q = $random(seed);
      if ($unsigned($random(seed)) % 40 == 0) begin
        cycle(write, code, bit_q, $unsigned($random(seed)) % int'(PERIOD));
        repeat ($unsigned($random(seed)) % 3) cycle($random(seed), $random(seed), $random(seed));
        cycle(write, code, bit_q, -1, $unsigned($random(seed)) % int'(PERIOD));
      end else begin
        cycle(write, code, bit_q);
      end
    end

    idle(2);
    $display("meissa_ctrl_tb: checks=%0d failures=%0d seed=%0d", checks, failures, first_seed);
    $finish;
  end

endmodule
