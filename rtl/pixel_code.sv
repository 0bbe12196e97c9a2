`timescale 1ns/1ps
// pixel_code: one pixel's code register (phologq architecture, section 4).
//
// `hold` is asynchronous (the analog latch's output) and passes a two-flop synchronizer.  The
// second flop first shows 1 in the period two after the one in which `hold` rose, so the code
// written then is the quantizer's two-period-old count `code_h`: the code of the period in which
// `hold` rose.  The latency is compensated exactly, never added to the code.  The register is
// written once per exposure: at the trip, or, with no trip, when the end of the exposure reaches
// the same point (`last_h`), with code 0.  `done` rises with the write, at the second rising edge
// after the end of the trip's period, and both stay until the next start.
//
// `start` is a synchronous reset; while it is sampled high d = 0 and done = 0, and the
// synchronizer is cleared (the latch's reset releases `hold` while `start` is high).
module pixel_code (
    input  wire       clk,
    input  wire       start,
    input  wire       hold,    // asynchronous
    input  wire [7:0] code_h,  // from the quantizer: count of two periods before
    input  wire       last_h,  // from the quantizer: end of exposure, two periods before
    output reg  [7:0] d,
    output reg        done
);
  reg sync1, sync2;   // two-flop synchronizer on hold

  always @(posedge clk) begin
    if (start) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
      d     <= 8'd0;
      done  <= 1'b0;
    end else begin
      sync1 <= hold;
      sync2 <= sync1;
      if (!done && (sync2 || last_h)) begin
        d    <= code_h;
        done <= 1'b1;
      end
    end
  end
endmodule
