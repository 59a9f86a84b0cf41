module gavsa_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,

  output logic       ce,
  output logic       we,
  output logic [5:0] a,
  output logic [3:0] d,
  input  logic [3:0] q,

  output logic       pass,
  output logic       done,
  output logic       fail,
  output logic [5:0] fail_addr,
  output logic [1:0] fail_bit
);

  // elements in run order
  localparam logic [3:0] UP_W0       = 4'd0;
  localparam logic [3:0] UP_R0_W1    = 4'd1;
  localparam logic [3:0] UP_R1_W0    = 4'd2;
  localparam logic [3:0] DOWN_R0_W1  = 4'd3;
  localparam logic [3:0] DOWN_R1_W0  = 4'd4;
  localparam logic [3:0] UP_R0       = 4'd5;
  localparam logic [3:0] BOARD_WRITE = 4'd6;
  localparam logic [3:0] BOARD_ROW2  = 4'd7;
  localparam logic [3:0] BOARD_READ  = 4'd8;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       running;
  logic       start_seen;
  logic [3:0] element;
  logic [5:0] address;
  logic       step;

  logic       check_read;
  logic       check_last;
  logic [5:0] check_address;
  logic [3:0] check_data;
  logic       last;

  // element decode
  logic       descending;
  logic       two_steps;
  logic [5:0] end_address;
  logic       element_end;
  logic       run_end;
  logic       access_write;
  logic       board_bit;
  logic       row2;
  logic       data_bit;

  // comparison
  logic [3:0] miss_bits;
  logic       miss;
  logic [1:0] miss_lowest;

  // reset is asserted at once and released on a rising edge, two flops after rst_n rises
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  assign board_bit = address[2] ^ address[0];
  assign row2      = address[5:2] == 4'd2;

  always_comb begin
    descending  = element == DOWN_R0_W1 || element == DOWN_R1_W0;
    two_steps   = element >= UP_R0_W1 && element <= DOWN_R1_W0;
    end_address = element == BOARD_ROW2 ? 6'd11 : descending ? 6'd0 : 6'd63;
    element_end = (step || !two_steps) && address == end_address;
    run_end     = element_end && element == BOARD_READ;

    case (element)
      UP_R0_W1, UP_R1_W0, DOWN_R0_W1, DOWN_R1_W0: access_write = step;
      UP_W0, BOARD_WRITE, BOARD_ROW2: access_write = 1'b1;
      UP_R0, BOARD_READ: access_write = 1'b0;
      default: access_write = 1'b0;
    endcase

    // write data, or the expected word of a read
    case (element)
      UP_R0_W1, DOWN_R0_W1: data_bit = step;
      UP_R1_W0, DOWN_R1_W0: data_bit = !step;
      BOARD_WRITE: data_bit = board_bit;
      BOARD_ROW2:  data_bit = !board_bit;
      BOARD_READ:  data_bit = board_bit ^ row2;
      default:     data_bit = 1'b0;
    endcase
  end

  function automatic logic [5:0] first_address(input logic [3:0] next_element);
    case (next_element)
      DOWN_R0_W1, DOWN_R1_W0: return 6'd63;
      BOARD_ROW2: return 6'd8;
      default: return 6'd0;
    endcase
  endfunction

  // sequencer
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start_seen <= 1'b0;
      running    <= 1'b0;
      element    <= UP_W0;
      address    <= 6'd0;
      step       <= 1'b0;
    end else begin
      start_seen <= start;
      if (!running) begin
        if (start && !start_seen) begin
          running <= 1'b1;
          element <= UP_W0;
          address <= 6'd0;
          step    <= 1'b0;
        end
      end else if (run_end) begin
        running <= 1'b0;
      end else if (element_end) begin
        element <= element + 4'd1;
        address <= first_address(element + 4'd1);
        step    <= 1'b0;
      end else if (two_steps && !step) begin
        step <= 1'b1;
      end else begin
        step    <= 1'b0;
        address <= descending ? address - 6'd1 : address + 6'd1;
      end
    end
  end

  // macro pins, launched on the falling edge because the macro's hold (0.5 ns) exceeds clock-to-output
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ce   <= 1'b0;
      we   <= 1'b0;
      a    <= 6'd0;
      d    <= 4'd0;
      last <= 1'b0;
    end else if (running) begin
      ce   <= 1'b1;
      we   <= access_write;
      a    <= address;
      d    <= {4{data_bit}};
      last <= run_end;
    end else begin
      ce   <= 1'b0;
      we   <= 1'b0;
      a    <= 6'd0;
      d    <= 4'd0;
      last <= 1'b0;
    end
  end

  // read in flight, compared one cycle after the macro's edge
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      check_read    <= 1'b0;
      check_last    <= 1'b0;
      check_address <= 6'd0;
      check_data    <= 4'd0;
    end else begin
      check_read    <= ce && !we;
      check_last    <= last;
      check_address <= a;
      check_data    <= d;
    end
  end

  always_comb begin
    miss_bits = check_read ? q ^ check_data : 4'd0;
    miss      = |miss_bits;
    casez (miss_bits)
      4'b???1: miss_lowest = 2'd0;
      4'b??10: miss_lowest = 2'd1;
      4'b?100: miss_lowest = 2'd2;
      default: miss_lowest = 2'd3;
    endcase
  end

  // results
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pass      <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 6'd0;
      fail_bit  <= 2'd0;
    end else if (!running && start && !start_seen) begin
      pass      <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 6'd0;
      fail_bit  <= 2'd0;
    end else begin
      if (miss && !fail) begin
        fail      <= 1'b1;
        fail_addr <= check_address;
        fail_bit  <= miss_lowest;
      end
      if (check_last) begin
        done <= 1'b1;
        pass <= !fail && !miss;
      end
    end
  end

endmodule
