`timescale 1ns/1ps

module gavsa_bist_tb #(
  parameter real    T_ACCESS    = 3.5,
  parameter real    T_CHANGE    = 0.5,
  parameter bit     STUCK_EN    = 1'b0,
  parameter int     STUCK_ADDR  = 0,
  parameter int     STUCK_BIT   = 0,
  parameter int     STUCK_BIT2  = -1,
  parameter bit     STUCK_VALUE = 1'b0,
  // the model counts reads from time zero and this bench only in full runs, so FLIP_READ and
  // ABORT_AT must not be set together
  parameter int     FLIP_READ   = -1,
  parameter int     FLIP_BIT    = 0,
  parameter int     ABORT_AT    = -1,
  parameter int     RUNS        = 1
);

  localparam real PERIOD = 5.0;
  localparam int  ACCESSES = 64 + 4 * 128 + 64 + 64 + 4 + 64;
  localparam int  START_LATENCY = 4;
  localparam int  DONE_WAIT = 100;
  localparam int  SETTLE = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       ce, we;
  logic [5:0] a;
  logic [3:0] d;
  logic [3:0] macro_q;
  logic [3:0] q;
  logic       q_zero = 1'b1;
  logic       pass, done, fail;
  logic [5:0] fail_addr;
  logic [1:0] fail_bit;

  always #(PERIOD / 2) clk = !clk;

  // q is held at zero through the reset test, then taken from the macro
  assign q = q_zero ? 4'b0000 : macro_q;

  gavsa_bist dut (
    .clk, .rst_n, .start,
    .ce, .we, .a, .d, .q,
    .pass, .done, .fail, .fail_addr, .fail_bit
  );

  gavsa_model #(
    .T_ACCESS(T_ACCESS), .T_CHANGE(T_CHANGE),
    .STUCK_EN(STUCK_EN), .STUCK_ADDR(STUCK_ADDR), .STUCK_BIT(STUCK_BIT), .STUCK_BIT2(STUCK_BIT2),
    .STUCK_VALUE(STUCK_VALUE), .FLIP_READ(FLIP_READ), .FLIP_BIT(FLIP_BIT)
  ) macro (
    .clk, .ce, .we, .a, .d, .q(macro_q)
  );

  int mismatches = 0;
  int unknown_outputs = 0;
  int reported = 0;
  bit counting = 1'b0;

  task automatic mismatch(input string what);
    mismatches++;
    if (reported < 40) begin
      reported++;
      $display("%0t mismatch: %s", $time, what);
    end
  endtask

  // unknown output bits, sampled at both edges
  function automatic int unknown_bits(input logic [22:0] bits);
    int count = 0;
    for (int i = 0; i < 23; i++)
      if ($isunknown(bits[i]))
        count++;
    return count;
  endfunction

  always @(clk)
    if (counting)
      unknown_outputs += unknown_bits({ce, we, a, d, pass, done, fail, fail_addr, fail_bit});

  // expected access stream
  logic       exp_we [0:ACCESSES-1];
  logic [5:0] exp_a  [0:ACCESSES-1];
  logic [3:0] exp_d  [0:ACCESSES-1];
  int         count = 0;

  task automatic add(input logic write, input int address, input logic [3:0] data);
    exp_we[count] = write;
    exp_a[count]  = address[5:0];
    exp_d[count]  = data;
    count++;
  endtask

  task automatic march_element(input bit down, input bit two, input logic first, input logic second);
    for (int i = 0; i < 64; i++) begin
      int address = down ? 63 - i : i;
      if (two) begin
        add(1'b0, address, {4{first}});
        add(1'b1, address, {4{second}});
      end else begin
        add(1'b0, address, {4{first}});
      end
    end
  endtask

  function automatic logic [3:0] board(input int address);
    return {4{address[2] ^ address[0]}};
  endfunction

  task automatic build_stream;
    for (int i = 0; i < 64; i++)
      add(1'b1, i, 4'b0000);
    march_element(1'b0, 1'b1, 1'b0, 1'b1);
    march_element(1'b0, 1'b1, 1'b1, 1'b0);
    march_element(1'b1, 1'b1, 1'b0, 1'b1);
    march_element(1'b1, 1'b1, 1'b1, 1'b0);
    march_element(1'b0, 1'b0, 1'b0, 1'b0);
    for (int i = 0; i < 64; i++)
      add(1'b1, i, board(i));
    for (int i = 8; i < 12; i++)
      add(1'b1, i, ~board(i));
    for (int i = 0; i < 64; i++)
      add(1'b0, i, (i >= 8 && i < 12) ? ~board(i) : board(i));
    if (count != ACCESSES)
      mismatch($sformatf("bench stream holds %0d accesses, not %0d", count, ACCESSES));
  endtask

  // shadow memory, good and with the injected stuck bit
  logic [3:0] shadow [0:63];
  int         reads = 0;

  function automatic logic [3:0] faulty_read(input int address);
    logic [3:0] word = shadow[address];
    if (STUCK_EN && address == STUCK_ADDR) begin
      word[STUCK_BIT] = STUCK_VALUE;
      if (STUCK_BIT2 >= 0)
        word[STUCK_BIT2] = STUCK_VALUE;
    end
    if (reads == FLIP_READ)
      word[FLIP_BIT] = !word[FLIP_BIT];
    reads++;
    return word;
  endfunction

  function automatic int lowest_bit(input logic [3:0] bits);
    for (int i = 0; i < 4; i++)
      if (bits[i])
        return i;
    return 0;
  endfunction

  task automatic check_idle(input string when);
    if (ce !== 1'b0 || we !== 1'b0 || a !== 6'd0 || d !== 4'd0)
      mismatch($sformatf("%s: pins ce %b we %b a %b d %b, expected idle", when, ce, we, a, d));
  endtask

  task automatic run_once(input int run);
    bit         expect_fail = 1'b0;
    int         ref_addr = 0;
    int         ref_bit = 0;
    bit         read_pending = 1'b0;
    logic [3:0] read_value = 4'd0;
    int         read_addr = 0;
    int         wait_cycles = 0;
    logic       held_pass, held_fail;
    logic [5:0] held_addr;
    logic [1:0] held_bit;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    // first access within the start latency
    @(posedge clk);
    while (ce !== 1'b1 && wait_cycles < START_LATENCY) begin
      check_idle("before the first access");
      if (done !== 1'b0 || pass !== 1'b0)
        mismatch($sformatf("run %0d: done %b pass %b not cleared by start", run, done, pass));
      wait_cycles++;
      @(posedge clk);
    end
    q_zero = 1'b0;

    for (int k = 0; k < ACCESSES; k++) begin
      if (ce !== 1'b1)
        mismatch($sformatf("access %0d: ce %b", k, ce));
      if (we !== exp_we[k])
        mismatch($sformatf("access %0d: we %b, expected %b", k, we, exp_we[k]));
      if (a !== exp_a[k])
        mismatch($sformatf("access %0d: a %0d, expected %0d", k, a, exp_a[k]));
      if (d !== exp_d[k])
        mismatch($sformatf("access %0d: d %b, expected %b", k, d, exp_d[k]));
      if (done !== 1'b0)
        mismatch($sformatf("access %0d: done during the run", k));

      // q of the previous read, one edge after it was sampled
      if (read_pending && q !== read_value)
        mismatch($sformatf("read of word %0d: q %b, expected %b", read_addr, q, read_value));
      read_pending = 1'b0;

      if (exp_we[k]) begin
        shadow[exp_a[k]] = exp_d[k];
      end else begin
        if (shadow[exp_a[k]] !== exp_d[k])
          mismatch($sformatf("access %0d: bench reads %b from word %0d, shadow holds %b",
                             k, exp_d[k], exp_a[k], shadow[exp_a[k]]));
        read_value = faulty_read(exp_a[k]);
        read_addr = exp_a[k];
        read_pending = 1'b1;
        if (!expect_fail && read_value !== exp_d[k]) begin
          expect_fail = 1'b1;
          ref_addr = exp_a[k];
          ref_bit = lowest_bit(read_value ^ exp_d[k]);
          $display("%0t reference: first failing read, word %0d bit %0d (access %0d)",
                   $time, ref_addr, ref_bit, k);
        end
      end
      @(posedge clk);
    end

    if (read_pending && q !== read_value)
      mismatch($sformatf("read of word %0d: q %b, expected %b", read_addr, q, read_value));

    // done one edge after the last read is compared
    wait_cycles = 0;
    while (done !== 1'b1 && wait_cycles < DONE_WAIT) begin
      check_idle("after the run");
      wait_cycles++;
      @(posedge clk);
    end
    if (done !== 1'b1)
      mismatch($sformatf("run %0d: no done within %0d cycles", run, DONE_WAIT));
    else if (wait_cycles != 1)
      mismatch($sformatf("run %0d: done %0d cycles after the last access, expected 1", run, wait_cycles + 1));

    if (pass !== !expect_fail)
      mismatch($sformatf("run %0d: pass %b, expected %b", run, pass, !expect_fail));
    if (fail !== expect_fail)
      mismatch($sformatf("run %0d: fail %b, expected %b", run, fail, expect_fail));
    if (fail_addr !== ref_addr[5:0])
      mismatch($sformatf("run %0d: fail_addr %0d, expected %0d", run, fail_addr, ref_addr));
    if (fail_bit !== ref_bit[1:0])
      mismatch($sformatf("run %0d: fail_bit %0d, expected %0d", run, fail_bit, ref_bit));
    $display("%0t run %0d: pass %b fail %b fail_addr %0d fail_bit %0d", $time, run, pass, fail, fail_addr, fail_bit);

    // results hold while idle
    {held_pass, held_fail, held_addr, held_bit} = {pass, fail, fail_addr, fail_bit};
    repeat (SETTLE) begin
      @(posedge clk);
      check_idle("after done");
      if (done !== 1'b1 || {pass, fail, fail_addr, fail_bit} !== {held_pass, held_fail, held_addr, held_bit})
        mismatch($sformatf("run %0d: results moved after done", run));
    end
  endtask

  // reset asserted between edges in the middle of a run
  task automatic abort_run(input int cycles);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    q_zero = 1'b0;
    repeat (cycles) @(posedge clk);

    #1.2 rst_n = 1'b0;
    q_zero = 1'b1;
    #0.1;
    if ({ce, we, a, d, pass, done, fail, fail_addr, fail_bit} !== 23'd0)
      mismatch("outputs not cleared by reset during a run");
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      check_idle("after reset during a run");
    end
    $display("%0t reset during a run: %0d unknown output bits so far", $time, unknown_outputs);
  endtask

  initial begin
    build_stream();

    // asynchronous reset with start low and q known
    #1 rst_n = 1'b0;
    @(posedge clk);
    #0.1 counting = 1'b1;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      check_idle("after reset");
      if ({pass, done, fail, fail_addr, fail_bit} !== 11'd0)
        mismatch("results not cleared by reset");
    end
    $display("%0t reset test: %0d unknown output bits", $time, unknown_outputs);

    if (ABORT_AT >= 0)
      abort_run(ABORT_AT);
    for (int run = 0; run < RUNS; run++)
      run_once(run);

    // every violation the model saw counts
    mismatches += macro.timing_errors + macro.unknown_pins;

    $display("summary mismatches=%0d unknown_outputs=%0d", mismatches, unknown_outputs);
    $finish;
  end

  // hung run
  initial begin
    #(PERIOD * (RUNS * (ACCESSES + DONE_WAIT + SETTLE + 20) + ABORT_AT + 60));
    $display("%0t timeout: the bench did not reach its end", $time);
    $fatal(1);
  end

endmodule
