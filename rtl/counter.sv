// windows of WINDOW reference cycles follow back to back. Each boundary closes one window and
// opens the next on the same reference edge, so one toggle carries both: two toggles through two
// synchronisers could resolve on different ring edges and lose or double an edge.
module counter #(
    parameter int WINDOW = 33,
    // two ring edges a reference cycle; a slower ring is a fault
    parameter int MIN_COUNT = 66,
    // reference cycles that a ping may take to come back from a running ring
    parameter int PING_LIMIT = 6,
    // ring edges without a reference beat, about two reference cycles at the fastest ring
    parameter int STALL_LIMIT = 64
) (
    input  logic               clk_ref,
    input  logic               ring_a,
    input  logic               ring_b,
    input  logic               en_n,
    input  logic               rst_n,
    output logic signed [11:0] code,
    output logic               valid,
    output logic               status
);

  typedef enum logic [1:0] {
    DROP,
    GOOD,
    BAD
  } verdict_t;

  logic rst_ref_n;
  reset_sync reset_ref (.clock(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  // toward the ring domains
  logic window, ping_a, ping_b, beat;

  // from the ring domains
  logic [11:0] held_a, held_b;
  logic stall_a, stall_b, ack_a, ack_b, echo_a, echo_b;

  counter_ring #(
      .STALL_LIMIT(STALL_LIMIT)
  ) domain_a (
      .ring(ring_a),
      .rst_n(rst_n),
      .window(window),
      .ping(ping_a),
      .beat(beat),
      .held(held_a),
      .held_stall(stall_a),
      .ack(ack_a),
      .echo(echo_a)
  );

  counter_ring #(
      .STALL_LIMIT(STALL_LIMIT)
  ) domain_b (
      .ring(ring_b),
      .rst_n(rst_n),
      .window(window),
      .ping(ping_b),
      .beat(beat),
      .held(held_b),
      .held_stall(stall_b),
      .ack(ack_b),
      .echo(echo_b)
  );

  // back into the reference domain
  logic en_s, ack_a_s, ack_b_s, echo_a_s, echo_b_s;
  sync2 en_sync (.clock(clk_ref), .rst_n(rst_ref_n), .d(~en_n), .q(en_s));
  sync2 ack_a_sync (.clock(clk_ref), .rst_n(rst_ref_n), .d(ack_a), .q(ack_a_s));
  sync2 ack_b_sync (.clock(clk_ref), .rst_n(rst_ref_n), .d(ack_b), .q(ack_b_s));
  sync2 echo_a_sync (.clock(clk_ref), .rst_n(rst_ref_n), .d(echo_a), .q(echo_a_s));
  sync2 echo_b_sync (.clock(clk_ref), .rst_n(rst_ref_n), .d(echo_b), .q(echo_b_s));

  // ring watch
  localparam int WAIT_BITS = $clog2(PING_LIMIT + 1);
  logic [WAIT_BITS-1:0] wait_a, wait_b;
  logic stopped_a, stopped_b, stopped;
  assign stopped_a = wait_a == WAIT_BITS'(PING_LIMIT);
  assign stopped_b = wait_b == WAIT_BITS'(PING_LIMIT);
  assign stopped = stopped_a || stopped_b;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      beat <= 1'b0;
      ping_a <= 1'b0;
      ping_b <= 1'b0;
      wait_a <= '0;
      wait_b <= '0;
    end else begin
      beat <= ~beat;

      if (echo_a_s == ping_a) begin
        ping_a <= ~ping_a;
        wait_a <= '0;
      end else if (!stopped_a) wait_a <= wait_a + 1'b1;

      if (echo_b_s == ping_b) begin
        ping_b <= ~ping_b;
        wait_b <= '0;
      end else if (!stopped_b) wait_b <= wait_b + 1'b1;
    end
  end

  // the difference, saturated to the code's range
  logic signed [12:0] difference;
  logic signed [11:0] difference_code;
  logic answered, counts_ok;

  assign difference = $signed({1'b0, held_a}) - $signed({1'b0, held_b});
  assign difference_code = (difference > 13'sd2047) ? 12'sd2047 :
                           (difference < -13'sd2048) ? -12'sd2048 : difference[11:0];
  assign answered = (ack_a_s == window) && (ack_b_s == window);
  assign counts_ok = (held_a >= 12'(MIN_COUNT)) && (held_b >= 12'(MIN_COUNT)) && !stall_a && !stall_b;

  // windows
  localparam int CYCLE_BITS = $clog2(WINDOW);
  logic [CYCLE_BITS-1:0] cycle;
  logic running, pending;
  verdict_t current, closing;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      window <= 1'b0;
      running <= 1'b0;
      pending <= 1'b0;
      cycle <= '0;
      current <= DROP;
      closing <= DROP;
      code <= '0;
      valid <= 1'b0;
      status <= 1'b0;
    end else begin
      valid <= 1'b0;

      // both ring domains have answered the last toggle, so the window it closed is judged
      if (pending && answered) begin
        pending <= 1'b0;
        if (closing == GOOD && counts_ok) begin
          code <= difference_code;
          valid <= 1'b1;
          status <= 1'b0;
        end else if (closing != DROP) begin
          status <= 1'b1;
        end
      end

      if (!en_s) begin
        if (running) status <= 1'b1;
        if (pending) closing <= BAD;
        running <= 1'b0;
        cycle <= '0;

      // after enable, the first window is opened once any toggle still out has come back, and dropped
      end else if (!running) begin
        if (!pending || answered) begin
          window <= ~window;
          pending <= 1'b1;
          closing <= DROP;
          current <= DROP;
          running <= 1'b1;
          cycle <= '0;
        end

      // boundary: a toggle that has not come back holds the windows until it does
      end else if (cycle == CYCLE_BITS'(WINDOW - 1)) begin
        cycle <= '0;
        if (pending && !answered) begin
          status <= 1'b1;
          closing <= BAD;
          current <= BAD;
        end else begin
          window <= ~window;
          pending <= 1'b1;
          if (stopped) closing <= BAD;
          else closing <= current;
          current <= GOOD;
        end

      end else begin
        cycle <= cycle + 1'b1;
        if (stopped && current == GOOD) current <= BAD;
        // a ring that stopped late in the last window is seen only now, while its toggle is still out
        if (stopped && pending && closing == GOOD) closing <= BAD;
      end
    end
  end

endmodule

// one ring's domain: the count since the last toggle, held when the next one arrives
module counter_ring #(
    parameter int STALL_LIMIT = 64
) (
    input  logic        ring,
    input  logic        rst_n,
    input  logic        window,
    input  logic        ping,
    input  logic        beat,
    output logic [11:0] held,
    output logic        held_stall,
    output logic        ack,
    output logic        echo
);

  logic rst_ring_n;
  reset_sync reset_ring (.clock(ring), .rst_n(rst_n), .rst_sync_n(rst_ring_n));

  logic window_s, beat_s;
  sync2 window_sync (.clock(ring), .rst_n(rst_ring_n), .d(window), .q(window_s));
  sync2 ping_sync (.clock(ring), .rst_n(rst_ring_n), .d(ping), .q(echo));
  sync2 beat_sync (.clock(ring), .rst_n(rst_ring_n), .d(beat), .q(beat_s));

  localparam int GAP_BITS = $clog2(STALL_LIMIT + 1);
  logic [11:0] count;
  logic [GAP_BITS-1:0] gap;
  logic beat_seen, stall, gap_full;
  assign gap_full = gap == GAP_BITS'(STALL_LIMIT);

  always_ff @(posedge ring or negedge rst_ring_n) begin
    if (!rst_ring_n) begin
      count <= '0;
      held <= '0;
      held_stall <= 1'b0;
      ack <= 1'b0;
      gap <= '0;
      beat_seen <= 1'b0;
      stall <= 1'b0;
    end else begin
      // reference beat
      if (beat_s != beat_seen) begin
        beat_seen <= beat_s;
        gap <= '0;
      end else if (!gap_full) begin
        gap <= gap + 1'b1;
      end
      if (gap_full) stall <= 1'b1;

      // close and open
      if (window_s != ack) begin
        held <= count + 1'b1;
        held_stall <= stall || gap_full;
        count <= '0;
        stall <= 1'b0;
        ack <= window_s;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

endmodule

// two flops, the first of which may go metastable
module sync2 (
    input  logic clock,
    input  logic rst_n,
    input  logic d,
    output logic q
);

  logic meta;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) {q, meta} <= 2'b00;
    else {q, meta} <= {meta, d};
  end

endmodule

// asserted at once, released on the second clock edge after rst_n rises
module reset_sync (
    input  logic clock,
    input  logic rst_n,
    output logic rst_sync_n
);

  logic first;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) {rst_sync_n, first} <= 2'b00;
    else {rst_sync_n, first} <= {first, 1'b1};
  end

endmodule
