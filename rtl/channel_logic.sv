`timescale 1ns/1ps
// channel_logic: the logic of phologq, as d_cosim runs it (phologq architecture, sections 2 and 4).
// One quantizer and one pixel.  One input vector and one output vector, so that the port order
// is the same in every simulator:  vin = {clk, start, hold},  vout = {done, d[7:0]}.
//
// Pin timing:
// - clk: F_pri (9.51 MHz; the trim runs it at 80.8 MHz).  Timed at 12 ns.
// - start: synchronous, launched from a rising clk edge, sampled at rising edges.  It must be high
//   across at least two rising edges; a shorter pulse is out of specification.  While sampled
//   high it resets the logic synchronously (d = 0, done = 0).  Its falling edge defines t0, the
//   exposure start, as the clk edge that launches it (the last edge at which start is sampled
//   high).  Period n is [t0 + (n-1) Tp, t0 + n Tp).
// - hold: asynchronous, rises at the trip and stays high until the next start.  A hold that rises
//   within period n gets the code of period n (94 for n <= 10, then the N_k table).
// - done, d: change at rising edges.  For a trip in period n, d is written and done rises at
//   t0 + (n + 2) Tp (two rising edges after the end of the trip's period).  With no trip, done
//   rises at t0 + (111 863 + 2) Tp with d = 0.  They stay until the next start.
// The reference model of this rule is phologq/coderule.py.
module channel_logic (
    input  wire [2:0] vin,    // {clk, start, hold}
    output wire [8:0] vout    // {done, d[7:0]}
);
  wire clk   = vin[2];
  wire start = vin[1];
  wire hold  = vin[0];

  wire [7:0] code, code_h;
  wire       last, last_h;
  wire [7:0] d;
  wire       done;

  quantizer u_quantizer (
      .clk(clk), .start(start),
      .code(code), .last(last), .code_h(code_h), .last_h(last_h));

  pixel_code u_pixel (
      .clk(clk), .start(start), .hold(hold),
      .code_h(code_h), .last_h(last_h),
      .d(d), .done(done));

  assign vout = {done, d};
endmodule
