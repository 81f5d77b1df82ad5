// seq_reset_tb: the sequencer from power-up through its reset, in Icarus (iverilog -g2012).
//
// seq.sv gives its flops no initial value, so they start x. Two instances run side by side,
// vin_ok = 1 for both: u0 with en = 0 and u1 with en = 1 throughout, reset included. rst_n is
// x at time 0 and driven low at 1 ns; the 10 MHz clock rises at 50 ns + k * 100 ns; rst_n is
// released at 420 ns, between two clock edges, and the run goes on for 40 more edges, past
// u1's ready (cycle 24). Each output bit (en_bias, en_amp, boost, ready) of both instances is
// sampled 2 ns after rst_n falls (before any clock edge: the reset acts at once), 90 ns after
// each of the three clock edges in reset, just after the release, and 90 ns after each of the
// 40 edges that follow. A bit that is x or z at a sample counts as unknown.
// Prints a line for each of the first few unknowns, then "unknown_outputs = N" and
// "samples = M" (bits sampled), then "seq_reset_tb: done".

`timescale 1ns / 1ps

module seq_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;              // x from power-up until driven
  logic       vin_ok = 1'b1;
  logic [3:0] q0, q1;             // {ready, boost, en_amp, en_bias} of u0 (en = 0) and u1 (en = 1)
  int         unknown = 0;
  int         samples = 0;

  seq u0 (.clk(clk), .rst_n(rst_n), .en(1'b0), .vin_ok(vin_ok),
          .en_bias(q0[0]), .en_amp(q0[1]), .boost(q0[2]), .ready(q0[3]));
  seq u1 (.clk(clk), .rst_n(rst_n), .en(1'b1), .vin_ok(vin_ok),
          .en_bias(q1[0]), .en_amp(q1[1]), .boost(q1[2]), .ready(q1[3]));

  always #50 clk = ~clk;

  function automatic string output_name(int i);
    case (i)
      0: return "en_bias";
      1: return "en_amp";
      2: return "boost";
      default: return "ready";
    endcase
  endfunction

  task automatic sample(string when);
    for (int i = 0; i < 4; i++) begin
      samples += 2;
      if ($isunknown(q0[i])) begin
        unknown++;
        if (unknown <= 8) $display("note: %s (t = %0t): u0 (en = 0) %s = %b", when, $time, output_name(i), q0[i]);
      end
      if ($isunknown(q1[i])) begin
        unknown++;
        if (unknown <= 8) $display("note: %s (t = %0t): u1 (en = 1) %s = %b", when, $time, output_name(i), q1[i]);
      end
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #2 sample("rst_n just asserted");
    repeat (3) begin
      @(posedge clk);
      #90 sample("in reset");
    end
    @(posedge clk);
    #70 rst_n = 1'b1;
    #1 sample("rst_n just released");
    repeat (40) begin
      @(posedge clk);
      #90 sample("after reset");
    end
    $display("unknown_outputs = %0d", unknown);
    $display("samples = %0d", samples);
    $display("seq_reset_tb: done");
    $finish;
  end

endmodule
