// seq: wake-up sequencer of rutile-wake (10 MHz, vdig domain).
//
// The enable is en & vin_ok, taken through a two-flop synchroniser (s1, s2).
// Cycle n is the n-th rising clock edge after s2 has risen (cycle 0 is the
// first edge that sees s2 = 1):
//   cycle 0      en_bias = 1, boost = 1   (the boost acts once the bias runs)
//   cycle A      en_amp  = 1
//   cycle B > A  boost   = 0              (the amplifier takes the gate)
//   cycle READY  ready   = 1
// A fall of s2 clears every output on one edge and the counter with them;
// the next rise starts again from cycle 0. rst_n low (asynchronous) clears
// every flop. All outputs are flops; the counter saturates at READY.
// From an asynchronous en edge to en_bias: 2 to 3 clock periods.

module seq #(
  // A, B: the bias starts in 92-121 ns and the boost pre-charges the gate within
  // about 200 ns of it, so cycle 3 (300 ns after en_bias) finds the gate pre-charged
  // at every corner (wake bench, VIN less the gate 0.48-0.70 V at en_amp); the boost
  // goes one cycle later. A = 6, B = 8 (the first choice) gave 1.48-1.76 us to
  // regulation at 3 mA; 3 and 4 give 1.09-1.36 us, under the 1.5 us stretch row.
  parameter int A     = 3,   // en_amp: after the bias has started and the gate is pre-charged
  parameter int B     = 4,   // boost released: one cycle after the amplifier is on
  parameter int READY = 24   // ready: after VOUT is in regulation at every corner
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic vin_ok,
  output logic en_bias,
  output logic en_amp,
  output logic boost,
  output logic ready
);

  localparam int W = $clog2(READY + 1);
  localparam logic [W-1:0] A_C     = W'(A);
  localparam logic [W-1:0] B_C     = W'(B);
  localparam logic [W-1:0] READY_C = W'(READY);

  logic         s1, s2;  // synchroniser: s2 is the only stage the sequence reads
  logic [W-1:0] cnt;     // cycles since s2 rose, saturating at READY

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= en & vin_ok;
      s2 <= s1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt     <= '0;
      en_bias <= 1'b0;
      en_amp  <= 1'b0;
      boost   <= 1'b0;
      ready   <= 1'b0;
    end else if (!s2) begin
      cnt     <= '0;
      en_bias <= 1'b0;
      en_amp  <= 1'b0;
      boost   <= 1'b0;
      ready   <= 1'b0;
    end else begin
      if (cnt != READY_C)
        cnt <= cnt + 1'b1;
      en_bias <= 1'b1;
      en_amp  <= (cnt >= A_C);
      boost   <= (cnt <  B_C);
      ready   <= (cnt >= READY_C);
    end
  end

endmodule
