`timescale 1ns / 1fs

// unknown output bits are counted 1 ns after each fall of rst_n, so that a reset which waits for a clock
// shows, and again at the end of the hold
module counter_reset_tb;
  localparam real REF_HALF_NS = 0.5e9 / 32768.0;
  localparam real A_HZ = 900.0e3;
  localparam real B_HZ = 750.0e3;
  localparam int WINDOW = 33;
  localparam real CODE_TOLERANCE = 2.0;
  // a wait for a boundary fails after this many reference cycles
  localparam int BOUNDARY_LIMIT = 3 * WINDOW;
  // simulated time after which the test stops unfinished, well past its end
  localparam real LIMIT_NS = 50.0e6;

  // every input starts unknown
  logic clk_ref, ring_a, ring_b, en_n, rst_n;
  logic signed [11:0] code;
  logic valid, status;

  counter cnt (
      .clk_ref(clk_ref),
      .ring_a(ring_a),
      .ring_b(ring_b),
      .en_n(en_n),
      .rst_n(rst_n),
      .code(code),
      .valid(valid),
      .status(status)
  );

  // each clock runs while its flag is set and otherwise stands at whatever level it was left; from x it starts high
  bit ref_runs = 1'b0, rings_run = 1'b0;

  always begin
    wait (ref_runs);
    #(REF_HALF_NS) if (ref_runs) clk_ref = clk_ref === 1'b1 ? 1'b0 : 1'b1;
  end

  always begin
    wait (rings_run);
    #(0.5e9 / A_HZ) if (rings_run) ring_a = ring_a === 1'b1 ? 1'b0 : 1'b1;
  end

  always begin
    wait (rings_run);
    #(0.5e9 / B_HZ) if (rings_run) ring_b = ring_b === 1'b1 ? 1'b0 : 1'b1;
  end

  int unknown_outputs = 0;


  function int unknown_bits();
    int n;
    n = 0;
    for (int k = 0; k < 12; k++) if ($isunknown(code[k])) n++;
    if ($isunknown(valid)) n++;
    if ($isunknown(status)) n++;
    return n;
  endfunction

  // rst_n falls and is held; the unknown output bits are counted 1 ns after the fall and at the end
  task automatic reset(input string state, input int hold_ns);
    int earlier, early, late;
    earlier = unknown_bits();
    rst_n = 1'b0;
    #1 early = unknown_bits();
    #(hold_ns) late = unknown_bits();
    unknown_outputs += early + late;
    $display("reset with %s: %0d unknown output bits before, %0d at once, %0d after %0d ns, code %b valid %b status %b",
             state, earlier, early, late, hold_ns, code, valid, status);
  endtask

  int boundaries = 0;
`include "counter_checks.svh"

  logic window_seen;
  always @(cnt.window) begin
    if (!$isunknown(cnt.window) && !$isunknown(window_seen) && window_seen !== cnt.window) boundaries++;
    window_seen = cnt.window;
  end


  // valids between two boundaries, read at each falling edge of the reference
  int valids = 0;
  logic signed [11:0] valid_code;
  logic valid_status;
  always @(negedge clk_ref) begin
    if (valid === 1'b1) begin
      valids++;
      valid_code = code;
      valid_status = status;
    end
  end

  real expected;

  initial begin
    #(LIMIT_NS);
    $display("fail: %.6f ms: the test did not end", $realtime * 1.0e-6);
    $fatal(1, "time-out in simulated time");
  end

  initial begin
    // the clocks stopped and every input unknown, rst_n falling from x
    #100 reset("the clocks stopped and every input x", 1000);

    // the clocks stopped at known levels, en_n known
    rst_n = 1'b1;
    clk_ref = 1'b0;
    ring_a = 1'b1;
    ring_b = 1'b1;
    en_n = 1'b1;
    #1000 reset("the clocks stopped at known levels and en_n high", 1000);

    // the clocks running, en_n unknown; released long enough for the unknown to spread
    rst_n = 1'b1;
    en_n = 1'bx;
    ref_runs = 1'b1;
    rings_run = 1'b1;
    repeat (2 * WINDOW) @(posedge clk_ref);
    @(negedge clk_ref);
    reset("the clocks running and en_n x", 5000);
    repeat (5) @(posedge clk_ref);
    $display("reset held for five reference cycles with en_n x: %0d unknown output bits", unknown_bits());
    unknown_outputs += unknown_bits();

    // the clocks running and counting, en_n low
    @(negedge clk_ref) rst_n = 1'b1;
    en_n = 1'b0;
    repeat (3 * WINDOW) @(posedge clk_ref);
    #1000 reset("the clocks running and en_n low, counting", 5000);

    // the reference running, the ring clocks stopped at x and en_n x
    @(negedge clk_ref) rst_n = 1'b1;
    rings_run = 1'b0;
    #2000 ring_a = 1'bx;
    ring_b = 1'bx;
    en_n = 1'bx;
    repeat (2 * WINDOW) @(posedge clk_ref);
    #1000 reset("the reference running, the ring clocks and en_n x", 5000);
    repeat (5) @(posedge clk_ref);
    $display("reset held for five reference cycles with the ring clocks x: %0d unknown output bits", unknown_bits());
    unknown_outputs += unknown_bits();

    // release with known inputs: the first window is dropped and the next one gives one good code
    en_n = 1'b1;
    ring_a = 1'b1;
    ring_b = 1'b1;
    rings_run = 1'b1;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref) en_n = 1'b0;
    // a window's verdict comes between the boundary that closes it and the next one
    next_boundary();
    next_boundary();
    valids = 0;
    next_boundary();
    check(valids == 0, $sformatf("the first window after reset gave %0d valid", valids));
    valids = 0;
    next_boundary();
    expected = (A_HZ - B_HZ) * WINDOW / 32768.0;
    check(valids == 1, $sformatf("the window after it gave %0d valid", valids));
    if (valids == 0) check(1'b0, $sformatf("no code against %.2f", expected));
    else check($itor(valid_code) >= expected - CODE_TOLERANCE && $itor(valid_code) <= expected + CODE_TOLERANCE,
               $sformatf("code %0d against %.2f +/- %.0f", valid_code, expected, CODE_TOLERANCE));
    if (valids == 0) check(1'b0, "no status with a valid");
    else check(valid_status === 1'b0, $sformatf("status %b with the valid", valid_status));
    $display("after reset: %0d valid, code %0d against %.2f, status %b", valids, valid_code, expected, valid_status);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
