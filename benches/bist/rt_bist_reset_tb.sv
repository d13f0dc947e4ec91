// ------------------------------------------------------------------------------
// rt_bist_reset_tb.sv: unknown outputs of rt_bist through reset and one run
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rt_bist_reset_tb;

  localparam int OUTPUT_BITS    = 29;
  localparam int TIMEOUT_CYCLES = 2000;

  logic                   clk   = 1'b0;
  logic                   rst_n;
  logic                   start = 1'bx;
  logic                   busy, done, fail;
  logic [3:0]             fail_address;
  logic                   mem_ce, mem_we;
  logic [3:0]             mem_address;
  logic [15:0]            mem_data, mem_q;
  logic [OUTPUT_BITS-1:0] outputs, seen_unknown = '0;
  int                     cycles;

  always #5 clk = ~clk;

  rt_bist bist (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (start),
    .busy         (busy),
    .done         (done),
    .fail         (fail),
    .fail_address (fail_address),
    .mem_ce       (mem_ce),
    .mem_we       (mem_we),
    .mem_address  (mem_address),
    .mem_data     (mem_data),
    .mem_q        (mem_q)
  );

  // Q is unknown until the first read
  rt16x16 memory (
    .CLK (clk),
    .CE  (mem_ce),
    .WE  (mem_we),
    .A   (mem_address),
    .D   (mem_data),
    .Q   (mem_q)
  );

  // ------------------------------------------------------------------------------
  // Output check
  // ------------------------------------------------------------------------------

  assign outputs = {busy, done, fail, fail_address, mem_ce, mem_we, mem_address, mem_data};

  task automatic check;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) seen_unknown[index] = 1'b1;
  endtask

  always @(clk) if (rst_n !== 1'bx) check();

  // ------------------------------------------------------------------------------
  // Reset with start and Q unknown, then one run
  // ------------------------------------------------------------------------------

  // The run must reach done, or its outputs were not all seen.
  initial begin
    #1 rst_n = 1'b0;
    #1 check();
    repeat (3) @(posedge clk);

    @(negedge clk) begin
      start = 1'b0;
      rst_n = 1'b1;
    end
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    cycles = 0;
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    if (done !== 1'b1) $fatal(1, "rt_bist raised no done within %0d cycles", TIMEOUT_CYCLES);
    repeat (2) @(posedge clk);

    for (int index = 0; index < OUTPUT_BITS; index++)
      if (seen_unknown[index]) $display("unknown output bit %0d of {busy, done, fail, fail_address, mem_ce, mem_we, mem_address, mem_data}", index);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
