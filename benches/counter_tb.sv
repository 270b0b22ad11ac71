`timescale 1ns / 1fs

// the windows are taken from the counter's own boundary toggle (cnt.window), and the bench integrates the
// frequencies that it fed between its changes; a good window must also span WINDOW reference cycles, so
// that a counter which toggles at a wrong count still fails
module counter_tb;
  localparam real REF_HALF_NS = 0.5e9 / 32768.0;
  localparam int WINDOW = 33;
  // a code may differ from the integral by up to one count of each ring
  localparam real CODE_TOLERANCE = 2.0;
  // a wait for a boundary fails after this many reference cycles, and the bench goes on
  localparam int BOUNDARY_LIMIT = 3 * WINDOW;
  localparam int MAX_WINDOWS = 256;
  localparam int MAX_EVENTS = 32;
  // simulated time after which the bench stops unfinished, well past its last case
  localparam real LIMIT_NS = 400.0e6;
  localparam int FIELDS = 14;

  real field_mt = 0.0;
  logic signed [7:0] trim = '0;
  logic en = 1'b0;
  logic en_n;
  // declared high, so that its fall after time zero is an edge
  logic rst_n = 1'b1;
  logic clk_ref = 1'b0;
  real f_a, f_b, hz_a, hz_b;
  logic model_a, model_b, ring_a, ring_b;
  logic signed [11:0] code;
  logic valid, status;

  // the shifter inverts the enable
  assign en_n = ~en;

  brovik_model #(
`include "counter_model_params.svh"
  ) model (
      .field_mt(field_mt),
      .trim(trim),
      .en(en),
      .f_a(f_a),
      .f_b(f_b),
      .ring_a(model_a),
      .ring_b(model_b)
  );

  ring_feed feed_a (.model_clock(model_a), .model_hz(f_a), .clock(ring_a), .hz(hz_a));
  ring_feed feed_b (.model_clock(model_b), .model_hz(f_b), .clock(ring_b), .hz(hz_b));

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

  // the reference at real times; skip_periods leaves that many whole periods out, the clock held low
  int skip_periods = 0;
  always begin
    if (skip_periods > 0) begin
      skip_periods--;
      #(2 * REF_HALF_NS);
    end else begin
      clk_ref = 1'b1;
      #(REF_HALF_NS) clk_ref = 1'b0;
      #(REF_HALF_NS);
    end
  end

  // phase of each fed ring clock in cycles, the integral of the frequency that the bench fed it
  real phase_a = 0.0, phase_b = 0.0, last_hz_a = 0.0, last_hz_b = 0.0;
  realtime phase_time = 0.0;

  function void advance();
    real span;
    span = ($realtime - phase_time) * 1.0e-9;
    phase_a += last_hz_a * span;
    phase_b += last_hz_b * span;
    phase_time = $realtime;
    last_hz_a = hz_a;
    last_hz_b = hz_b;
  endfunction

  always @(hz_a or hz_b) advance();

  // bad conditions that the bench made, each from its start to its end (-1 while it lasts)
  int events = 0;
  realtime event_start[MAX_EVENTS], event_end[MAX_EVENTS];
  string event_name[MAX_EVENTS];

  function int begin_event(input string name);
    event_start[events] = $realtime;
    event_end[events] = -1.0;
    event_name[events] = name;
    events++;
    return events - 1;
  endfunction

  function void end_event(input int k);
    event_end[k] = $realtime;
  endfunction

  // the first event that overlaps the span, or "" where none does
  function string event_in(input realtime from, input realtime to);
    for (int k = 0; k < events; k++)
      if (event_start[k] < to && (event_end[k] < 0.0 || event_end[k] > from)) return event_name[k];
    return "";
  endfunction

  // the boundaries: time, phase difference and reference rises at each change of the counter's toggle
  int boundaries = 0, rises = 0;
  realtime boundary_time[MAX_WINDOWS];
  real boundary_phase[MAX_WINDOWS];
  int boundary_rises[MAX_WINDOWS];
  // window w opens at boundary w; its label is the case's at the first reference rise after that, since the
  // sequence names each case in the time step of the boundary that opens it; drop marks the first after an enable
  string window_label[MAX_WINDOWS];
  bit drop[MAX_WINDOWS];
  bit first_due = 1'b0, label_due = 1'b0;
  logic window_seen;
`include "counter_checks.svh"

  always @(posedge en) first_due = 1'b1;

  always @(posedge clk_ref) begin
    rises++;
    if (label_due) window_label[boundaries-1] = label;
    label_due = 1'b0;
  end

  always @(cnt.window) begin
    if (!$isunknown(cnt.window) && window_seen !== cnt.window) begin
      if (!$isunknown(window_seen)) begin
        if (boundaries == MAX_WINDOWS) begin
          $display("fail: %.6f ms: more than %0d windows", $realtime * 1.0e-6, MAX_WINDOWS);
          $fatal(1, "the bench holds no more windows");
        end
        advance();
        boundary_time[boundaries] = $realtime;
        boundary_phase[boundaries] = phase_a - phase_b;
        boundary_rises[boundaries] = rises;
        drop[boundaries] = first_due;
        first_due = 1'b0;
        label_due = 1'b1;
        boundaries++;
      end
      window_seen = cnt.window;
    end
  end

  // outputs, read at the falling edge after the rising edge that set them. A window's verdict comes
  // between the boundary that closes it and the next one, so window w is judged at boundary w + 2.
  int taken = 0, valids = 0, good = 0, bad = 0, dropped = 0;
  real worst_error = 0.0;
  // +trace prints each window as it is judged
  bit trace;
  initial trace = $test$plusargs("trace");
  logic signed [11:0] valid_code;
  logic valid_status, status_before;

  always @(negedge clk_ref) begin
    if (valid === 1'b1) begin
      if (taken < 2) check(1'b0, "valid before any window closed");
      valids++;
      valid_code = code;
      valid_status = status;
    end else if (valid !== 1'b0 && rst_n === 1'b1) check(1'b0, "valid unknown");
    while (taken < boundaries) begin
      if (taken >= 2) judge(taken - 2);
      taken++;
      valids = 0;
      status_before = status;
    end
  end

  task automatic judge(input int w);
    realtime from, to;
    real expected;
    string seen, name;
    from = boundary_time[w];
    to = boundary_time[w+1];
    expected = boundary_phase[w+1] - boundary_phase[w];
    seen = event_in(from, to);
    name = $sformatf("window %0d (%.3f to %.3f ms, %s)", w, from * 1.0e-6, to * 1.0e-6, window_label[w]);
    if (trace)
      $display("window %0d: %.3f to %.3f ms, %0d cycles, %s, saw '%s', drop %b,", w, from * 1.0e-6, to * 1.0e-6,
               boundary_rises[w+1] - boundary_rises[w], window_label[w], seen, drop[w],
               " %0d valid, code %0d, expected %.2f, status %b", valids, valid_code, expected, status);
    if (seen != "") begin
      bad++;
      check(valids == 0, $sformatf("%s saw %s and gave %0d valid", name, seen, valids));
      check(status === 1'b1, $sformatf("%s saw %s and left status %b", name, seen, status));
    end else if (drop[w]) begin
      dropped++;
      check(valids == 0, $sformatf("%s is the first after an enable and gave %0d valid", name, valids));
      // the window after it may set status on its own
      if (event_in(to, boundary_time[w+2]) == "")
        check(status === status_before, $sformatf("%s is the first after an enable and moved status from %b to %b",
                                                  name, status_before, status));
    end else begin
      good++;
      check(valids == 1, $sformatf("%s is good and gave %0d valid", name, valids));
      if (valids > 0 && $abs($itor(valid_code) - expected) > worst_error)
        worst_error = $abs($itor(valid_code) - expected);
      if (valids == 0) check(1'b0, $sformatf("%s gave no code against %.2f", name, expected));
      else check($itor(valid_code) >= expected - CODE_TOLERANCE && $itor(valid_code) <= expected + CODE_TOLERANCE,
                 $sformatf("%s gave code %0d against %.2f +/- %.0f", name, valid_code, expected, CODE_TOLERANCE));
      if (valids == 0) check(1'b0, $sformatf("%s gave no status with a valid", name));
      else check(valid_status === 1'b0, $sformatf("%s is good and gave status %b with its valid", name, valid_status));
      check(boundary_rises[w+1] - boundary_rises[w] == WINDOW, $sformatf("%s spans %0d reference cycles, not %0d",
                                                                       name, boundary_rises[w+1] - boundary_rises[w],
                                                                       WINDOW));
    end
  endtask

  function real sweep_mt(input int i);
    case (i)
      0: return 0.0;
      1: return 1.0;
      2: return -1.0;
      3: return 60.0;
      4: return -60.0;
      5: return 120.0;
      6: return -120.0;
      7: return 30.0;
      8: return -30.0;
      9: return 90.0;
      10: return -90.0;
      11: return 7.5;
      12: return -105.0;
      default: return 45.0;
    endcase
  endfunction

  // waits
  task automatic cycles(input int n);
    repeat (n) @(posedge clk_ref);
  endtask


  // one ring fed at hz for whole windows, then the model's clock again
  task automatic slow_ring(input bit ring_b_side, input real hz, input int during, input int after);
    string name;
    int k;
    name = $sformatf("ring %s at %0d kHz", ring_b_side ? "B" : "A", $rtoi(hz / 1.0e3));
    label = name;
    if (ring_b_side) feed_b.slow(hz);
    else feed_a.slow(hz);
    k = begin_event(name);
    windows(during);
    end_event(k);
    if (ring_b_side) feed_b.resume();
    else feed_a.resume();
    label = {"after ", name};
    windows(after);
  endtask

  task automatic windows(input int n);
    repeat (n) next_boundary();
  endtask

  initial begin
    #(LIMIT_NS);
    $display("fail: %.6f ms: the bench did not end", $realtime * 1.0e-6);
    $fatal(1, "time-out in simulated time");
  end

  int k;

  initial begin
    #100 rst_n = 1'b0;
    cycles(3);
    @(negedge clk_ref) rst_n = 1'b1;
    cycles(3);
    @(negedge clk_ref) en = 1'b1;
    label = "first window after reset";
    next_boundary();
    next_boundary();

    // fields, each set on a boundary's own edge and held for two windows
    for (int i = 0; i < FIELDS; i++) begin
      field_mt = sweep_mt(i);
      label = $sformatf("field %.1f mT", field_mt);
      windows(2);
    end

    // steps inside a window
    label = "field -120 mT";
    field_mt = -120.0;
    next_boundary();
    label = "step -120 to +120 mT at cycle 16";
    cycles(16);
    field_mt = 120.0;
    next_boundary();
    label = "steps +120 to -60 mT at cycle 5 and to +90 mT at cycle 27";
    cycles(5);
    field_mt = -60.0;
    cycles(22);
    field_mt = 90.0;
    next_boundary();

    // steps on a boundary's own edge
    label = "step +90 to -120 mT on the opening boundary";
    field_mt = -120.0;
    next_boundary();
    label = "step -120 to +120 mT on the opening boundary";
    field_mt = 120.0;
    next_boundary();
    label = "step +120 to 0 mT on the opening boundary";
    field_mt = 0.0;
    next_boundary();

    // en dropped mid-window and raised again
    field_mt = 60.0;
    label = "en low from cycle 16 for 45 cycles";
    cycles(16);
    @(negedge clk_ref) en = 1'b0;
    k = begin_event("en low");
    cycles(45);
    @(negedge clk_ref) en = 1'b1;
    end_event(k);
    label = "after en low";
    windows(3);

    // the reference stopped for ten cycles
    label = "reference stopped for ten cycles from cycle 16";
    cycles(15);
    @(negedge clk_ref) skip_periods = 10;
    k = begin_event("the reference stopped");
    @(posedge clk_ref) end_event(k);
    label = "after the reference stopped";
    windows(3);

    // a stopped ring, held still for ten reference cycles mid-window
    field_mt = -60.0;
    label = "ring A still for ten cycles from cycle 12";
    cycles(12);
    feed_a.stop();
    k = begin_event("ring A still");
    cycles(10);
    feed_a.resume();
    end_event(k);
    label = "after ring A still";
    windows(3);
    label = "ring B still for ten cycles from cycle 16";
    cycles(16);
    feed_b.stop();
    k = begin_event("ring B still");
    cycles(10);
    feed_b.resume();
    end_event(k);
    label = "after ring B still";
    windows(3);

    // a ring below 65 kHz for whole windows, switched on boundaries' own edges
    field_mt = 30.0;
    slow_ring(1'b1, 40.0e3, 2, 2);
    slow_ring(1'b0, 60.0e3, 1, 1);
    // 20 kHz is slow enough that the other ring's toggle comes back a cycle or more before its own, yet fast
    // enough to answer the pings. The window before each differs in field from its own last window, so that
    // a count left over from that one would show in its code.
    field_mt = 120.0;
    label = "field 120 mT before ring B at 20 kHz";
    windows(1);
    slow_ring(1'b1, 20.0e3, 2, 1);
    field_mt = -120.0;
    label = "field -120 mT before ring A at 20 kHz";
    windows(1);
    slow_ring(1'b0, 20.0e3, 2, 2);

    // a ring stopped across a boundary, and one past the next boundary so that its toggle comes back late;
    // en low across a boundary, so that the toggle goes out after the rings stopped; the reference stopped
    // before the last window's verdict; en low for one cycle
    field_mt = 120.0;
    label = "ring A still for ten cycles from cycle 28";
    cycles(28);
    feed_a.stop();
    k = begin_event("ring A still across a boundary");
    cycles(10);
    feed_a.resume();
    end_event(k);
    next_boundary();
    label = "after ring A still across a boundary";
    windows(2);
    label = "ring B still for sixty cycles from cycle 16";
    cycles(16);
    feed_b.stop();
    k = begin_event("ring B still for sixty cycles");
    cycles(60);
    feed_b.resume();
    end_event(k);
    next_boundary();
    label = "after ring B still for sixty cycles";
    windows(2);
    field_mt = -90.0;
    label = "en low for three cycles from cycle 31";
    cycles(31);
    @(negedge clk_ref) en = 1'b0;
    k = begin_event("en low across a boundary");
    cycles(3);
    @(negedge clk_ref) en = 1'b1;
    end_event(k);
    next_boundary();
    label = "after en low across a boundary";
    windows(3);
    label = "reference stopped for ten cycles from half a cycle after the boundary";
    @(negedge clk_ref) skip_periods = 10;
    k = begin_event("the reference stopped after a boundary");
    @(posedge clk_ref) end_event(k);
    next_boundary();
    label = "after the reference stopped after a boundary";
    windows(2);
    label = "en low for one cycle from cycle 10";
    cycles(10);
    @(negedge clk_ref) en = 1'b0;
    k = begin_event("en low for one cycle");
    @(negedge clk_ref) en = 1'b1;
    end_event(k);
    label = "after en low for one cycle";
    windows(4);

    // the last verdicts
    label = "end";
    windows(2);
    @(negedge clk_ref);
    $display("windows: %0d judged, %0d good, %0d bad, %0d dropped", good + bad + dropped, good, bad, dropped);
    $display("codes: largest distance from the integral %.2f counts", worst_error);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

// one ring clock into the counter: the model's, a bench clock at a set frequency, or held still.
// Each change of source is made where both stand at the same level, so that it makes no edge.
module ring_feed (
    input  logic model_clock,
    input  real  model_hz,
    output logic clock,
    output real  hz
);

  typedef enum logic [1:0] {
    MODEL,
    BENCH,
    HELD
  } source_t;

  source_t source = MODEL;
  logic bench_clock = 1'b1, held = 1'b1;
  real bench_hz = 1.0e6;
  int epoch = 0;

  assign clock = source == MODEL ? model_clock : source == BENCH ? bench_clock : held;
  assign hz = source == MODEL ? model_hz : source == BENCH ? bench_hz : 0.0;

  always begin : bench_source
    int mine;
    wait (source == BENCH);
    mine = epoch;
    while (source == BENCH && epoch == mine) begin
      #(0.5e9 / bench_hz);
      if (source == BENCH && epoch == mine) bench_clock = ~bench_clock;
    end
  end

  // held still from the next rising edge
  task automatic stop();
    @(posedge clock);
    held = 1'b1;
    source = HELD;
  endtask

  // a bench clock of the frequency given from now, starting at the clock's level
  task automatic slow(input real frequency);
    bench_clock = clock;
    bench_hz = frequency;
    epoch++;
    source = BENCH;
  endtask

  // back to the model's clock, joined at its next edge to the level that the clock stands at
  task automatic resume();
    held = clock;
    source = HELD;
    if (held) @(posedge model_clock);
    else @(negedge model_clock);
    source = MODEL;
  endtask

endmodule
