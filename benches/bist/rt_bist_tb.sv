// ------------------------------------------------------------------------------
// rt_bist_tb.sv: March C- controller against faulty behavioural memories
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// One controller and its memory
// ------------------------------------------------------------------------------

module bist_run #(
  parameter        FAULT          = "none",
  parameter int    WORD           = 0,
  parameter int    BIT            = 0,
  parameter bit    VALUE          = 1'b0,
  parameter        EDGE           = "rise",
  parameter        EFFECT         = "flip",
  parameter int    AGGRESSOR_WORD = 0,
  parameter int    ALIAS_ADDRESS  = 0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic report,
  output logic done,
  output logic correct
);

  logic        busy, fail;
  logic [3:0]  fail_address;
  logic        mem_ce, mem_we;
  logic [3:0]  mem_address;
  logic [15:0] mem_data, mem_q;
  logic        touched;
  logic        read_pending = 1'b0;
  logic        unknown_read = 1'b0;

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

  rt16x16 #(
    .FAULT          (FAULT),
    .WORD           (WORD),
    .BIT            (BIT),
    .VALUE          (VALUE),
    .EDGE           (EDGE),
    .EFFECT         (EFFECT),
    .AGGRESSOR_WORD (AGGRESSOR_WORD),
    .ALIAS_ADDRESS  (ALIAS_ADDRESS)
  ) memory (
    .CLK (clk),
    .CE  (mem_ce),
    .WE  (mem_we),
    .A   (mem_address),
    .D   (mem_data),
    .Q   (mem_q)
  );

  // The compare in rt_bist lets an unknown Q pass, so the bench checks Q
  // itself one edge after each read.
  always @(posedge clk) begin
    if (read_pending && ^mem_q === 1'bx) unknown_read <= 1'b1;
    read_pending <= mem_ce === 1'b1 && mem_we === 1'b0;
  end

  // outcome
  assign touched = fail_address == WORD || (FAULT == "alias" && fail_address == ALIAS_ADDRESS);
  assign correct = done === 1'b1 && !unknown_read &&
                   (FAULT == "none" ? fail === 1'b0 : fail === 1'b1 && touched === 1'b1);

  always @(posedge report) begin
    if (!correct) begin
      case (FAULT)
        "stuck":      $write("miss  stuck-at %0b, word %0d bit %0d", VALUE, WORD, BIT);
        "transition": $write("miss  no %s, word %0d bit %0d", EDGE, WORD, BIT);
        "coupling":   $write("miss  coupling %s in word %0d sets bit %0d of word %0d to %s",
                             EDGE, AGGRESSOR_WORD, BIT, WORD, EFFECT);
        "alias":      $write("miss  address %0d reaches word %0d", ALIAS_ADDRESS, WORD);
        default:      $write("miss  fault-free memory");
      endcase
      $display(": done %b, fail %b, fail_address %0d, unknown Q %b", done, fail, fail_address, unknown_read);
    end
  end

endmodule

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

module rt_bist_tb;

  localparam int RUNS           = 35;
  localparam int TIMEOUT_CYCLES = 2000;

  logic            clk    = 1'b0;
  logic            rst_n  = 1'b0;
  logic            start  = 1'b0;
  logic            report = 1'b0;
  logic [RUNS-1:0] done, correct;
  int              cycles;

  always #5 clk = ~clk;

  // fault-free
  bist_run #(.FAULT("none")) clean (clk, rst_n, start, report, done[0], correct[0]);

  // stuck-at
  bist_run #(.FAULT("stuck"), .WORD( 0), .BIT( 0), .VALUE(1)) stuck_0 (clk, rst_n, start, report, done[1], correct[1]);
  bist_run #(.FAULT("stuck"), .WORD( 3), .BIT( 7), .VALUE(0)) stuck_1 (clk, rst_n, start, report, done[2], correct[2]);
  bist_run #(.FAULT("stuck"), .WORD( 5), .BIT( 8), .VALUE(1)) stuck_2 (clk, rst_n, start, report, done[3], correct[3]);
  bist_run #(.FAULT("stuck"), .WORD( 7), .BIT(15), .VALUE(0)) stuck_3 (clk, rst_n, start, report, done[4], correct[4]);
  bist_run #(.FAULT("stuck"), .WORD( 8), .BIT( 0), .VALUE(0)) stuck_4 (clk, rst_n, start, report, done[5], correct[5]);
  bist_run #(.FAULT("stuck"), .WORD(10), .BIT( 4), .VALUE(1)) stuck_5 (clk, rst_n, start, report, done[6], correct[6]);
  bist_run #(.FAULT("stuck"), .WORD(12), .BIT(11), .VALUE(0)) stuck_6 (clk, rst_n, start, report, done[7], correct[7]);
  bist_run #(.FAULT("stuck"), .WORD(15), .BIT(15), .VALUE(1)) stuck_7 (clk, rst_n, start, report, done[8], correct[8]);

  // transition
  bist_run #(.FAULT("transition"), .WORD( 0), .BIT( 0), .EDGE("rise")) transition_0 (clk, rst_n, start, report, done[ 9], correct[ 9]);
  bist_run #(.FAULT("transition"), .WORD( 2), .BIT( 9), .EDGE("fall")) transition_1 (clk, rst_n, start, report, done[10], correct[10]);
  bist_run #(.FAULT("transition"), .WORD( 4), .BIT( 3), .EDGE("rise")) transition_2 (clk, rst_n, start, report, done[11], correct[11]);
  bist_run #(.FAULT("transition"), .WORD( 6), .BIT(14), .EDGE("fall")) transition_3 (clk, rst_n, start, report, done[12], correct[12]);
  bist_run #(.FAULT("transition"), .WORD( 9), .BIT( 1), .EDGE("rise")) transition_4 (clk, rst_n, start, report, done[13], correct[13]);
  bist_run #(.FAULT("transition"), .WORD(11), .BIT( 6), .EDGE("fall")) transition_5 (clk, rst_n, start, report, done[14], correct[14]);
  bist_run #(.FAULT("transition"), .WORD(13), .BIT(12), .EDGE("rise")) transition_6 (clk, rst_n, start, report, done[15], correct[15]);
  bist_run #(.FAULT("transition"), .WORD(15), .BIT(15), .EDGE("fall")) transition_7 (clk, rst_n, start, report, done[16], correct[16]);

  // coupling, victim above the aggressor
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD( 0), .WORD( 1), .BIT( 0), .EDGE("rise"), .EFFECT("1"))    coupling_0  (clk, rst_n, start, report, done[17], correct[17]);
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD( 2), .WORD( 3), .BIT( 5), .EDGE("rise"), .EFFECT("0"))    coupling_1  (clk, rst_n, start, report, done[18], correct[18]);
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD( 4), .WORD( 5), .BIT(10), .EDGE("rise"), .EFFECT("flip")) coupling_2  (clk, rst_n, start, report, done[19], correct[19]);
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD( 6), .WORD( 7), .BIT(15), .EDGE("fall"), .EFFECT("1"))    coupling_3  (clk, rst_n, start, report, done[20], correct[20]);
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD( 8), .WORD( 9), .BIT( 2), .EDGE("fall"), .EFFECT("0"))    coupling_4  (clk, rst_n, start, report, done[21], correct[21]);
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD(13), .WORD(14), .BIT( 7), .EDGE("fall"), .EFFECT("flip")) coupling_5  (clk, rst_n, start, report, done[22], correct[22]);

  // coupling, victim below the aggressor
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD( 1), .WORD( 0), .BIT( 3), .EDGE("rise"), .EFFECT("1"))    coupling_6  (clk, rst_n, start, report, done[23], correct[23]);
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD( 3), .WORD( 2), .BIT( 8), .EDGE("rise"), .EFFECT("0"))    coupling_7  (clk, rst_n, start, report, done[24], correct[24]);
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD( 5), .WORD( 4), .BIT(13), .EDGE("rise"), .EFFECT("flip")) coupling_8  (clk, rst_n, start, report, done[25], correct[25]);
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD(10), .WORD( 9), .BIT( 1), .EDGE("fall"), .EFFECT("1"))    coupling_9  (clk, rst_n, start, report, done[26], correct[26]);
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD(12), .WORD(11), .BIT( 6), .EDGE("fall"), .EFFECT("0"))    coupling_10 (clk, rst_n, start, report, done[27], correct[27]);
  bist_run #(.FAULT("coupling"), .AGGRESSOR_WORD(15), .WORD(14), .BIT(11), .EDGE("fall"), .EFFECT("flip")) coupling_11 (clk, rst_n, start, report, done[28], correct[28]);

  // address alias
  bist_run #(.FAULT("alias"), .ALIAS_ADDRESS( 3), .WORD( 4)) alias_0 (clk, rst_n, start, report, done[29], correct[29]);
  bist_run #(.FAULT("alias"), .ALIAS_ADDRESS( 4), .WORD( 3)) alias_1 (clk, rst_n, start, report, done[30], correct[30]);
  bist_run #(.FAULT("alias"), .ALIAS_ADDRESS( 0), .WORD(15)) alias_2 (clk, rst_n, start, report, done[31], correct[31]);
  bist_run #(.FAULT("alias"), .ALIAS_ADDRESS(15), .WORD( 0)) alias_3 (clk, rst_n, start, report, done[32], correct[32]);
  bist_run #(.FAULT("alias"), .ALIAS_ADDRESS( 6), .WORD( 9)) alias_4 (clk, rst_n, start, report, done[33], correct[33]);
  bist_run #(.FAULT("alias"), .ALIAS_ADDRESS(10), .WORD( 5)) alias_5 (clk, rst_n, start, report, done[34], correct[34]);

  // ------------------------------------------------------------------------------
  // Stimulus and count
  // ------------------------------------------------------------------------------

  // A run that has not raised done by the cycle limit counts as wrong.
  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    cycles = 0;
    while (done !== '1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    if (done !== '1) $display("timeout after %0d cycles", cycles);

    @(negedge clk) report = 1'b1;
    #1;
    $display("%0d runs, %0d cycles", RUNS, cycles);
    $display("failures = %0d", RUNS - $countones(correct));
    $finish;
  end

endmodule
