// ------------------------------------------------------------------------------
// rt16x16_behav.sv: behavioural rt16x16 with injectable memory faults
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rt16x16 #(
  parameter real   ACCESS_TIME    = 2.6,     // ns, worst corner
  parameter        FAULT          = "none",  // none, stuck, transition, coupling, alias
  parameter int    WORD           = 0,       // faulty cell, coupling victim, word an alias reaches
  parameter int    BIT            = 0,
  parameter bit    VALUE          = 1'b0,    // stuck-at value
  parameter        EDGE           = "rise",  // blocked transition, or the aggressor's transition
  parameter        EFFECT         = "flip",  // coupling effect on the victim: "0", "1", "flip"
  parameter int    AGGRESSOR_WORD = 0,
  parameter int    ALIAS_ADDRESS  = 0
) (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  logic [15:0] memory [16];

  initial Q = 16'hxxxx;

  // ------------------------------------------------------------------------------
  // Decoder and array
  // ------------------------------------------------------------------------------

  function automatic int decode(input logic [3:0] address);
    if (FAULT == "alias" && address == ALIAS_ADDRESS) return WORD;
    return address;
  endfunction

  function automatic logic [15:0] sense(input int word);
    logic [15:0] data;
    data = memory[word];
    if (FAULT == "stuck" && word == WORD) data[BIT] = VALUE;
    return data;
  endfunction

  function automatic bit is_edge(input logic old_bit, input logic new_bit);
    return EDGE == "rise" ? old_bit === 1'b0 && new_bit === 1'b1
                          : old_bit === 1'b1 && new_bit === 1'b0;
  endfunction

  task automatic store(input int word, input logic [15:0] data);
    logic [15:0] old;
    old = memory[word];

    // transition fault
    if (FAULT == "transition" && word == WORD && is_edge(old[BIT], data[BIT]))
      data[BIT] = old[BIT];

    // coupling fault
    if (FAULT == "coupling" && word == AGGRESSOR_WORD && is_edge(old[BIT], data[BIT]))
      case (EFFECT)
        "0":     memory[WORD][BIT] = 1'b0;
        "1":     memory[WORD][BIT] = 1'b1;
        default: memory[WORD][BIT] = ~memory[WORD][BIT];
      endcase

    memory[word] = data;
  endtask

  // ------------------------------------------------------------------------------
  // Port, sampled at the rising clock edge
  // ------------------------------------------------------------------------------

  // An unknown control or address in an access loses Q, and in a possible
  // write the whole array, because the decoder could select any row.
  always @(posedge CLK) begin
    if (CE !== 1'b0 && ^{CE, WE, A} === 1'bx) begin
      Q <= #(ACCESS_TIME) 16'hxxxx;
      if (WE !== 1'b0)
        for (int word = 0; word < 16; word++) memory[word] = 16'hxxxx;
    end else if (CE) begin
      if (WE) store(decode(A), D);
      else    Q <= #(ACCESS_TIME) sense(decode(A));
    end
  end

endmodule
