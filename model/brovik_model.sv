`timescale 1ns / 1fs

module brovik_model #(
    // magfet, one half's current at zero field (A), and each half's relative change at +120 mT
    parameter real I_HALF = 3.0e-6,
    parameter real HALL = 0.02,

    // fold-node offset and trim step, as currents at the fold (A)
    parameter real I_OFFSET = 0.0,
    parameter real I_LSB = 1.0e-9,

    // amplifier, fold current to input difference with its measured bend (V/A, V/A^2, V/A^3)
    parameter real Z1 = 1.0e5,
    parameter real Z2 = 0.0,
    parameter real Z3 = 0.0,

    // divider gain r = 1 + R2/R1, and the output common mode (V)
    parameter real R_DIV = 3.0,
    parameter real V_CM = 2.2,

    // rings, f = C0 + C1 x + C2 x^2 + C3 x^3 (Hz) with x = (v - V_CENTRE) / V_SPAN
    parameter real V_CENTRE = 2.2,
    parameter real V_SPAN = 0.05,
    parameter real FA0 = 1.0e6,
    parameter real FA1 = 0.0,
    parameter real FA2 = 0.0,
    parameter real FA3 = 0.0,
    parameter real FB0 = 1.0e6,
    parameter real FB1 = 0.0,
    parameter real FB2 = 0.0,
    parameter real FB3 = 0.0
) (
    input  real              field_mt,
    input  logic signed [7:0] trim,
    input  logic             en,
    output real              f_a,
    output real              f_b,
    output logic             ring_a,
    output logic             ring_b
);

  // sink currents I_s (1 +/- HALL B / 120 mT), and their difference
  real i_sink1, i_sink2, i_hall;
  assign i_sink1 = I_HALF * (1.0 + HALL * field_mt / 120.0);
  assign i_sink2 = I_HALF * (1.0 - HALL * field_mt / 120.0);
  assign i_hall = i_sink1 - i_sink2;

  // fold node: hall current, trim and offset
  real i_signal, i_fold;
  // a cast, since Icarus's $itor reads a signed port as unsigned
  assign i_signal = i_hall + real'(trim) * I_LSB;
  assign i_fold = i_signal + I_OFFSET;

  // closed loop: input difference, then the divider sets the output difference
  real v_in, v_out, outp, outn;
  assign v_in = Z1 * i_fold + Z2 * i_signal * i_signal + Z3 * i_signal * i_signal * i_signal;
  assign v_out = -R_DIV * v_in;
  assign outp = V_CM + 0.5 * v_out;
  assign outn = V_CM - 0.5 * v_out;

  // ring a on outp, ring b on outn
  function automatic real ring_curve(input real v, input real c0, input real c1, input real c2, input real c3);
    real x;
    x = (v - V_CENTRE) / V_SPAN;
    return c0 + x * (c1 + x * (c2 + x * c3));
  endfunction

  assign f_a = ring_curve(outp, FA0, FA1, FA2, FA3);
  assign f_b = ring_curve(outn, FB0, FB1, FB2, FB3);

  // shifted ring clocks
  ring_clock clock_a (.frequency(f_a), .en(en), .clock(ring_a));
  ring_clock clock_b (.frequency(f_b), .en(en), .clock(ring_b));

endmodule

// a ring clock at the frequency given, high while the ring is held in reset
module ring_clock (
    input  real  frequency,
    input  logic en,
    output logic clock
);

  always begin
    clock = 1'b1;
    wait (en === 1'b1);
    while (en === 1'b1) begin
      #(0.5e9 / frequency) clock = ~clock;
    end
  end

endmodule
