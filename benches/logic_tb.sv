`timescale 1ns/1ps
// logic_tb: self-checking bench of channel_logic against the code rule (phologq/coderule.py).
//
// Stimulus: benches/logic.py writes one line per exposure into the vector file (+vectors=FILE):
//   tp_ps start_edges hold_ps abort_edge exp_code exp_done_edge exp_done_ps
//   tp_ps          primary period in ps, set before the exposure's start
//   start_edges    rising edges across which `start` is high (>= 2)
//   hold_ps        time of hold's rise after t0, in ps (-1: no trip)
//   abort_edge     a restart: start is launched again from this edge after t0 (-1: none, the
//                  exposure runs to done)
//   exp_code       expected d at done (from the model)
//   exp_done_edge  expected rising edge after t0 at which done rises (from the model)
//   exp_done_ps    expected time of done's rise after t0, in ps (from the model)
// `start` and `hold` are launched 0.3 ns and 0.8 ns after a rising edge (clock-to-output of the
// driving logic and the latch's reset); t0 is the last edge at which start is sampled high.
// Checks: d = 0 and done = 0 after every edge at which start is sampled high; done rises once,
// at exp_done_ps after t0 (so at exp_done_edge), never falls before the next start, and
// d = exp_code at its rise and at the exposure's end; with a restart before exp_done_edge, done
// stays low.  Each miss counts once in `failures`; details go to the log (stdout).
// +mode=reset: the reset test.  All registers start unknown (there is no initial block in the
// RTL); after a start of exactly two edges every output bit is checked after every rising and
// every falling clk edge for a dark exposure and a trip; unknown bits are counted in `unknowns`.
// The last line is "RESULT <mode> checks=N failures=N unknowns=N".
module logic_tb;
  reg clk = 1'b0, start = 1'b0, hold = 1'b0;
  wire [8:0] vout;
  wire done = vout[8];
  wire [7:0] d = vout[7:0];

  channel_logic dut (.vin({clk, start, hold}), .vout(vout));

  // clock: the period can change between exposures
  realtime hi_ns = 52.576, lo_ns = 52.576;
  task automatic set_period(input integer tp_ps);   // takes effect from the next cycle
    begin
      hi_ns = (tp_ps / 2) * 0.001;
      lo_ns = (tp_ps - tp_ps / 2) * 0.001;
    end
  endtask
  always begin
    clk = 1'b1;
    #(hi_ns);
    clk = 1'b0;
    #(lo_ns);
  end

  integer failures = 0, checks = 0, unknowns = 0, exposures = 0;
  integer fd, rc, line_no;
  integer v_tp, v_start, v_abort, v_code, v_dedge;
  longint v_hold, v_dps;               // ps: beyond 32 bits for a whole exposure
  realtime t0, t_done;
  reg [8*256-1:0] vfile, mode;

  // Launch start from the rising edge just passed (the caller stands 0.1 ns after it) and hold it
  // across n edges; returns 0.1 ns after t0.
  task automatic do_start(input integer n);
    integer i;
    begin
      #0.2 start = 1'b1;
      #0.5 hold = 1'b0;                     // the latch's reset (R = start) releases hold
      for (i = 0; i < n; i = i + 1) begin
        @(posedge clk);
        #0.1;
        checks = checks + 1;
        if (vout !== 9'd0) begin
          failures = failures + 1;
          $display("FAIL line %0d: output %b during start (edge %0d of %0d)", line_no, vout, i + 1, n);
        end
      end
      t0 = $realtime - 0.1;                 // the last edge at which start was sampled high
    end
  endtask

  // Edge counter from t0, and a monitor of done's rises: the checker sleeps while the logic counts.
  integer edge_cnt = 0, n_rise = 0, n_fall = 0;
  reg [7:0] d_at_rise;
  always @(posedge clk) edge_cnt <= edge_cnt + 1;
  always @(posedge done) begin
    n_rise = n_rise + 1;
    t_done = $realtime;
    #0.05 d_at_rise = d;
  end
  always @(negedge done) if (!start) n_fall = n_fall + 1;

  task automatic run_exposure;
    integer last_edge, p_hold;
    realtime t_rel;
    begin
      do_start(v_start);
      edge_cnt = 0;
      n_rise = 0;
      n_fall = 0;
      #0.2 start = 1'b0;                    // launched 0.3 ns after t0
      last_edge = (v_abort >= 0) ? v_abort : v_dedge + 2;
      if (v_hold >= 0) begin
        p_hold = v_hold / v_tp + 1;         // period of the trip; schedule hold one period ahead
        if (p_hold - 1 <= last_edge) begin
          if (p_hold > 1) wait (edge_cnt == p_hold - 1);
          #0.1;
          hold <= #(t0 + v_hold * 0.001 - $realtime) 1'b1;
        end
      end
      wait (edge_cnt == last_edge);
      #0.1;
      checks = checks + 1;
      if (v_dedge <= last_edge) begin
        checks = checks + 3;
        if (n_rise != 1 || n_fall != 0 || done !== 1'b1) begin
          failures = failures + 1;
          $display("FAIL line %0d: done rose %0d times, fell %0d times, ends at %b", line_no, n_rise, n_fall, done);
        end else begin
          if (t_done - t0 > v_dps * 0.001 + 0.0005 || t_done - t0 < v_dps * 0.001 - 0.0005) begin
            failures = failures + 1;
            $display("FAIL line %0d: done rose %.3f ns after t0, expected %.3f ns (edge %0d)",
                     line_no, t_done - t0, v_dps * 0.001, v_dedge);
          end
          if (d_at_rise !== v_code[7:0] || d !== v_code[7:0]) begin
            failures = failures + 1;
            $display("FAIL line %0d: d=%0d at done, %0d at the end, expected %0d (hold at %0d ps, tp %0d ps)",
                     line_no, d_at_rise, d, v_code, v_hold, v_tp);
          end
        end
      end else if (n_rise != 0 || done !== 1'b0) begin
        failures = failures + 1;
        $display("FAIL line %0d: done rose before the restart at edge %0d (expected at %0d)", line_no, last_edge, v_dedge);
      end
      exposures = exposures + 1;
    end
  endtask

  // reset test: count unknown output bits after every clk edge
  integer count_x = 0;
  task automatic count_unknown_bits(input integer cycles);
    integer c, b;
    begin
      for (c = 0; c < cycles; c = c + 1) begin
        @(posedge clk); #0.1;
        for (b = 0; b < 9; b = b + 1) if (vout[b] !== 1'b0 && vout[b] !== 1'b1) unknowns = unknowns + 1;
        @(negedge clk); #0.1;
        for (b = 0; b < 9; b = b + 1) if (vout[b] !== 1'b0 && vout[b] !== 1'b1) unknowns = unknowns + 1;
        checks = checks + 2;
      end
    end
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "vectors";
    if (mode == "reset") begin
      set_period(12371);                    // 80.8 MHz
      line_no = 0;
      repeat (5) @(posedge clk);            // registers still unknown here: not counted
      #0.3 start = 1'b1;
      repeat (2) @(posedge clk);            // a start of exactly two edges
      #0.3 start = 1'b0;
      count_unknown_bits(111863 + 20);      // a dark exposure to done and past it
      @(posedge clk); #0.3 start = 1'b1;
      repeat (2) @(posedge clk);
      #0.3 start = 1'b0;
      #50 hold = 1'b1;                      // a trip in the exposure's 5th period: 94
      count_unknown_bits(40);
      if (done !== 1'b1 || d !== 8'd94) begin
        failures = failures + 1;
        $display("FAIL reset test: d=%0d done=%b after the trip, expected 94 and 1", d, done);
      end
      $display("RESULT reset checks=%0d failures=%0d unknowns=%0d", checks, failures, unknowns);
      $finish;
    end
    if (!$value$plusargs("vectors=%s", vfile)) begin
      $display("ERROR: no +vectors=FILE");
      $fatal(1);
    end
    fd = $fopen(vfile, "r");
    if (fd == 0) begin
      $display("ERROR: cannot open %0s", vfile);
      $fatal(1);
    end
    line_no = 0;
    @(posedge clk);
    #0.1;
    while (!$feof(fd)) begin
      rc = $fscanf(fd, "%d %d %d %d %d %d %d\n", v_tp, v_start, v_hold, v_abort, v_code, v_dedge, v_dps);
      if (rc != 7) begin
        if (rc > 0) begin
          $display("ERROR: vector line %0d unreadable (%0d fields)", line_no + 1, rc);
          $fatal(1);
        end
      end else begin
        line_no = line_no + 1;
        set_period(v_tp);                   // from the next cycle: stable from before t0
        run_exposure;
      end
    end
    $fclose(fd);
    $display("RESULT vectors exposures=%0d checks=%0d failures=%0d unknowns=%0d", exposures, checks, failures, unknowns);
    $finish;
  end
endmodule
