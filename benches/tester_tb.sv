`timescale 1ns / 1fs

// the tester trim over OFFSETS offsets at once, each on its own model and counter
module tester_tb;
  localparam int OFFSETS = 51;
  // the offsets span the trim range, at fractions of an LSB that differ from lane to lane
  localparam real FIRST_LSB = -125.3;
  localparam real STEP_LSB = 5.013;
  localparam real REFERENCE_HZ = 32768.0;
  // every lane ends within 30 windows, so the run stops after this many reference cycles
  localparam int LIMIT_CYCLES = 40 * 33;

  logic clk_ref = 1'b0;
  logic rst_n, en;
  logic [OFFSETS-1:0] done;

  always #(0.5e9 / REFERENCE_HZ) clk_ref = ~clk_ref;

  for (genvar k = 0; k < OFFSETS; k++) begin : lane
    tester_lane #(
        .OFFSET_LSB(FIRST_LSB + k * STEP_LSB)
    ) search (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .en(en),
        .done(done[k])
    );
  end

  initial begin
    en = 1'b0;
    #1 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    #1000 en = 1'b1;
    fork
      wait (&done);
      repeat (LIMIT_CYCLES) @(posedge clk_ref);
    join_any
    if (!(&done)) $display("error: %0d of %0d searches did not end", OFFSETS - $countones(done), OFFSETS);
    $finish;
  end
endmodule

// one offset: the model, the counter and the search that reads its code
module tester_lane #(
    parameter real OFFSET_LSB = 0.0
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic en,
    output logic done
);
  localparam real I_LSB_FIT = `I_LSB_FIT;

  real field_mt = 0.0;
  logic signed [7:0] trim;
  real f_a, f_b;
  logic ring_a, ring_b;
  logic signed [11:0] code;
  logic valid, status;

  brovik_model #(
`include "tester_params.svh"
      .I_OFFSET(-OFFSET_LSB * I_LSB_FIT)
  ) dut (
      .field_mt(field_mt),
      .trim(trim),
      .en(en),
      .f_a(f_a),
      .f_b(f_b),
      .ring_a(ring_a),
      .ring_b(ring_b)
  );

  counter reader (
      .clk_ref(clk_ref),
      .ring_a(ring_a),
      .ring_b(ring_b),
      .en_n(~en),
      .rst_n(rst_n),
      .code(code),
      .valid(valid),
      .status(status)
  );

  // the next good window's code
  task automatic next_code(output int value);
    do @(posedge clk_ref); while (valid !== 1'b1);
    value = code;
  endtask

  // the trial code is set just after a window closed, so the window then running is skipped
  task automatic trial(input int u, input int windows, output int total);
    int value;
    trim = u - 128;
    next_code(value);
    total = 0;
    repeat (windows) begin
      next_code(value);
      total += value;
    end
  endtask

  int kept, u, total, untrimmed;

  initial begin
    done = 1'b0;
    trim = 8'sd0;
    wait (en === 1'b1);
    next_code(untrimmed);

    // offset-binary u, most significant bit first; a zero code keeps the trial bit
    kept = 0;
    for (int bit_index = 7; bit_index >= 0; bit_index--) begin
      u = kept + (1 << bit_index);
      if (u == 128) total = untrimmed;
      else trial(u, bit_index >= 3 ? 1 : 4, total);
      if (total <= 0) kept = u;
    end
    trim = kept - 128;
    #1;
    $display("tester %.4f %0d %0d %.6e", OFFSET_LSB, untrimmed, kept - 128, f_a - f_b);
    done = 1'b1;
  end
endmodule
