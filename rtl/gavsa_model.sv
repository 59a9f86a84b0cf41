`timescale 1ns/1ps

module gavsa_model #(
  parameter real    T_ACCESS    = 3.5,
  parameter real    T_CHANGE    = 0.5,
  parameter real    T_SETUP     = 0.3,
  parameter real    T_HOLD      = 0.5,
  parameter bit     STUCK_EN    = 1'b0,
  parameter int     STUCK_ADDR  = 0,
  parameter int     STUCK_BIT   = 0,
  parameter int     STUCK_BIT2  = -1,
  parameter bit     STUCK_VALUE = 1'b0,
  parameter int     FLIP_READ   = -1,
  parameter int     FLIP_BIT    = 0
) (
  input  logic       clk,
  input  logic       ce,
  input  logic       we,
  input  logic [5:0] a,
  input  logic [3:0] d,
  output logic [3:0] q
);

  logic [3:0] memory [0:63];
  logic [3:0] word;

  int  timing_errors = 0;
  int  unknown_pins = 0;
  int  reads = 0;
  real last_change = -1.0e9;
  real last_edge = -1.0e9;

  initial q = 4'bx;

  // setup and hold of every input pin
  always @(ce or we or a or d) begin
    last_change = $realtime;
    if ($realtime - last_edge < T_HOLD) begin
      timing_errors++;
      $display("%0t gavsa_model: hold violation, pins moved %0.3f ns after the edge",
               $time, $realtime - last_edge);
    end
  end

  always @(posedge clk) begin
    if ($realtime - last_change < T_SETUP) begin
      timing_errors++;
      $display("%0t gavsa_model: setup violation, pins moved %0.3f ns before the edge",
               $time, $realtime - last_change);
    end
    last_edge = $realtime;

    if ($isunknown(ce) || (ce && ($isunknown(we) || $isunknown(a) || (we && $isunknown(d))))) begin
      unknown_pins++;
      $display("%0t gavsa_model: unknown pin at the edge (ce %b we %b a %b d %b)", $time, ce, we, a, d);
      q <= #(T_CHANGE) 4'bx;
    end else if (ce && we) begin
      memory[a] = d;
    end else if (ce) begin
      word = memory[a];
      if (STUCK_EN && a == STUCK_ADDR) begin
        word[STUCK_BIT] = STUCK_VALUE;
        if (STUCK_BIT2 >= 0)
          word[STUCK_BIT2] = STUCK_VALUE;
      end
      // one read since time zero returns a bit inverted
      if (reads == FLIP_READ)
        word[FLIP_BIT] = !word[FLIP_BIT];
      reads++;
      // the output latch may move any time between these two points
      q <= #(T_CHANGE) 4'bx;
      q <= #(T_ACCESS) word;
    end
  end

endmodule
