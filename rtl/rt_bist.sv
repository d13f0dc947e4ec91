// ------------------------------------------------------------------------------
// rt_bist.sv: March C- self-test controller for rt16x16
// ------------------------------------------------------------------------------

module rt_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_address,
  output logic        mem_ce,
  output logic        mem_we,
  output logic [3:0]  mem_address,
  output logic [15:0] mem_data,
  input  logic [15:0] mem_q
);

  // ------------------------------------------------------------------------------
  // March C- elements and data backgrounds
  // ------------------------------------------------------------------------------

  // up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, up r0
  localparam logic [2:0] LAST_ELEMENT    = 3'd5;
  localparam logic [2:0] LAST_BACKGROUND = 3'd4;

  typedef enum logic [1:0] {IDLE, RUN, DRAIN} state_t;

  state_t     state;
  logic [2:0] background;
  logic [2:0] element;
  logic [3:0] word;
  logic       second;
  logic       drain_count;

  function automatic logic [15:0] pattern(input logic [2:0] index);
    case (index)
      3'd0:    pattern = 16'h0000;
      3'd1:    pattern = 16'h5555;
      3'd2:    pattern = 16'h3333;
      3'd3:    pattern = 16'h0F0F;
      default: pattern = 16'h00FF;
    endcase
  endfunction

  // ------------------------------------------------------------------------------
  // Current operation
  // ------------------------------------------------------------------------------

  logic        has_read, has_write, descending, read_inverse, write_inverse;
  logic        is_read, last_operation, last_word;
  logic [15:0] read_data, write_data;

  assign has_read      = element != 3'd0;
  assign has_write     = element != LAST_ELEMENT;
  assign descending    = element == 3'd3 || element == 3'd4;
  assign read_inverse  = element == 3'd2 || element == 3'd4;
  assign write_inverse = element == 3'd1 || element == 3'd3;

  // a read-write element reads first, then writes the same word
  assign is_read   = has_read && !(has_write && second);
  assign last_word = word == 4'd15;
  assign last_operation = last_word && (is_read ? !has_write : 1'b1) &&
                          element == LAST_ELEMENT && background == LAST_BACKGROUND;

  assign read_data  = read_inverse  ? ~pattern(background) : pattern(background);
  assign write_data = write_inverse ? ~pattern(background) : pattern(background);

  // ------------------------------------------------------------------------------
  // Sequencer
  // ------------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      background  <= 3'd0;
      element     <= 3'd0;
      word        <= 4'd0;
      second      <= 1'b0;
      drain_count <= 1'b0;
      mem_ce      <= 1'b0;
      mem_we      <= 1'b0;
      mem_address <= 4'd0;
      mem_data    <= 16'h0000;
    end else begin
      case (state)
        IDLE: begin
          mem_ce <= 1'b0;
          mem_we <= 1'b0;
          if (start) begin
            state      <= RUN;
            background <= 3'd0;
            element    <= 3'd0;
            word       <= 4'd0;
            second     <= 1'b0;
          end
        end

        RUN: begin
          mem_ce      <= 1'b1;
          mem_we      <= !is_read;
          mem_address <= descending ? ~word : word;
          mem_data    <= is_read ? read_data : write_data;

          // next operation
          if (has_read && has_write && !second) begin
            second <= 1'b1;
          end else begin
            second <= 1'b0;
            word   <= word + 4'd1;
            if (last_word) begin
              if (element == LAST_ELEMENT) begin
                element    <= 3'd0;
                background <= background + 3'd1;
              end else begin
                element <= element + 3'd1;
              end
            end
          end

          if (last_operation) begin
            state       <= DRAIN;
            drain_count <= 1'b0;
          end
        end

        // the last read is compared two edges after it was issued
        DRAIN: begin
          mem_ce      <= 1'b0;
          mem_we      <= 1'b0;
          drain_count <= 1'b1;
          if (drain_count) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // ------------------------------------------------------------------------------
  // Read check, one cycle after the macro samples a read
  // ------------------------------------------------------------------------------

  // The case inequality counts an unknown Q as a failure in simulation, and
  // synthesises to the plain one.

  logic        check_valid;
  logic [15:0] check_data;
  logic [3:0]  check_address;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_valid   <= 1'b0;
      check_data    <= 16'h0000;
      check_address <= 4'd0;
      fail          <= 1'b0;
      fail_address  <= 4'd0;
    end else begin
      check_valid   <= mem_ce && !mem_we;
      check_data    <= mem_data;
      check_address <= mem_address;

      if (state == IDLE && start) begin
        fail         <= 1'b0;
        fail_address <= 4'd0;
      end else if (check_valid && mem_q !== check_data && !fail) begin
        fail         <= 1'b1;
        fail_address <= check_address;
      end
    end
  end

  // ------------------------------------------------------------------------------
  // Status
  // ------------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done <= 1'b0;
    end else if (state == IDLE && start) begin
      done <= 1'b0;
    end else if (state == DRAIN && drain_count) begin
      done <= 1'b1;
    end
  end

  assign busy = state != IDLE;

endmodule
