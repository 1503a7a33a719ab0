// Reset test of meissa_ctrl: unknown inputs through power-up and reset

`timescale 1ns / 1ps

module meissa_ctrl_reset_tb;

  localparam realtime PERIOD = 3906.25;
  localparam realtime HALF = PERIOD / 2;
  localparam int WATCHED_CYCLES = 16;

  logic       clk;
  logic       rst_n;
  logic [3:0] trim_d;
  logic       trim_we;
  logic       q;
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

  int         checks = 0;
  logic [4:0] unknown_in_reset = 5'b0;
  logic [4:0] unknown = 5'b0;
  bit         clock_running = 0;

  // output bits that are X or Z, trim[3:0] then dout
  function automatic logic [4:0] unknown_bits();
    logic [4:0] outputs;
    outputs = {trim, dout};
    for (int index = 0; index < 5; index++) unknown_bits[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
  endfunction

  task automatic watch();
    checks++;
    unknown |= unknown_bits();
  endtask

  initial begin
    wait (clock_running);
    forever begin
      clk = 1'b1;
      #HALF clk = 1'b0;
      #HALF;
    end
  end

  initial begin
    // power-up: every input unknown or floating, the clock too
    clk = 1'bx;
    rst_n = 1'bx;
    trim_d = 4'bxzxz;
    trim_we = 1'bz;
    q = 1'bx;
    #(2 * PERIOD);
    rst_n = 1'bz;
    #PERIOD;

    // reset asserted while the clock is still unknown, then the clock starts
    rst_n = 1'b0;
    #PERIOD;
    clock_running = 1;
    repeat (3) begin
      @(posedge clk);
      #(PERIOD / 4) trim_we = 1'bx;
      q = 1'bz;
      @(negedge clk);
      #(PERIOD / 4) trim_we = 1'bz;
      q = 1'bx;
      trim_d = ~trim_d;
      unknown_in_reset |= unknown_bits();
    end

    // Reset is released between edges with the data inputs still unknown. The host and
    // the comparator drive them one clock edge later, as they would after power-up.
    @(posedge clk);
    #(PERIOD / 3) rst_n = 1'b1;
    @(posedge clk);
    #(PERIOD / 4) trim_we = 1'b0;
    trim_d = 4'b0011;
    q = 1'b1;

    // The synchroniser releases on the second rising edge with rst_n high. From just
    // after it, every output bit must be known.
    @(posedge clk);
    #1 watch();
    repeat (WATCHED_CYCLES) begin
      #(PERIOD / 4) q = ~q;
      watch();
      @(negedge clk);
      #1 watch();
      #(PERIOD / 4) trim_we = ~trim_we;
      trim_d = trim_d + 4'd5;
      watch();
      @(posedge clk);
      #1 watch();
    end

    $display("meissa_ctrl_reset_tb: checks=%0d unknown_outputs=%0d unknown_in_reset=%0d",
             checks, $countones(unknown), $countones(unknown_in_reset));
    $finish;
  end

endmodule
