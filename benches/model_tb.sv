`timescale 1ns / 1fs

module model_tb;
  localparam int FIELDS = 49;
  localparam real STEP_MT = 240.0 / (FIELDS - 1);
  localparam int PERIODS = 200;

  real field_mt;
  logic signed [7:0] trim;
  logic en;
  real f_a, f_b;
  logic ring_a, ring_b;

  brovik_model #(
`include "model_params.svh"
  ) dut (
      .field_mt(field_mt),
      .trim(trim),
      .en(en),
      .f_a(f_a),
      .f_b(f_b),
      .ring_a(ring_a),
      .ring_b(ring_b)
  );

  // frequency of each clock from PERIODS whole periods, both timed at once
  // declared with its value, so that no change of start is seen at time zero
  logic start = 1'b0;
  logic done_a, done_b;
  real measured_a, measured_b;
  integer code;

  clock_meter #(.PERIODS(PERIODS)) meter_a (.start(start), .clock(ring_a), .hz(measured_a), .done(done_a));
  clock_meter #(.PERIODS(PERIODS)) meter_b (.start(start), .clock(ring_b), .hz(measured_b), .done(done_b));

  initial begin
    if (!$value$plusargs("trim=%d", code)) code = 0;
    trim = code;
    field_mt = -120.0;
    en = 1'b0;
    #1000 en = 1'b1;

    for (int k = 0; k < FIELDS; k++) begin
      field_mt = -120.0 + k * STEP_MT;
      repeat (4) @(posedge ring_a);
      repeat (4) @(posedge ring_b);
      start = ~start;
      #0 wait (done_a === 1'b1 && done_b === 1'b1);
      $display("model %.6f %0d %.9e %.9e", field_mt, code, measured_a, measured_b);
    end
    $finish;
  end
endmodule

// frequency of a clock over whole periods, timed from its first rising edge after each change of start
module clock_meter #(
    parameter int PERIODS = 200
) (
    input  logic start,
    input  logic clock,
    output real  hz,
    output logic done
);

  realtime first;

  always @(start) begin
    done = 1'b0;
    @(posedge clock);
    first = $realtime;
    repeat (PERIODS) @(posedge clock);
    hz = PERIODS * 1.0e9 / ($realtime - first);
    done = 1'b1;
  end

endmodule
