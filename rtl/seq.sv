// seq: wake-up sequencer of rutile-wake (10 MHz, vdig domain).
//
// The enable is en & vin_ok, taken through a two-flop synchroniser (s1, s2).
// Cycle n is the n-th rising clock edge after s2 has risen (cycle 0 is the
// first edge that sees s2 = 1):
//   cycle 0      en_bias = 1, boost = 1   (the boost acts once the bias runs)
//   cycle A      en_amp  = 1
//   cycle B > A  boost   = 0              (the amplifier takes the gate)
//   cycle READY  ready   = 1
// A fall of s2 (en low) clears every output on one edge and the counter with
// them; the next rise starts again from cycle 0. All outputs are flops; the
// counter saturates at READY. From an asynchronous en edge to en_bias: 2 to 3
// clock periods.
//
// Clears, asserted at once and released through the synchroniser:
//   rst_n low   clears every flop.
//   vin_ok low  (VIN out of range: the guard's flag) clears every flop too, for
//               as long as it lasts, however short: a trip that spans no clock
//               edge still clears s1 and s2, so the sequence restarts from
//               cycle 0 with the boost, 2 to 3 periods after vin_ok returns,
//               and ready falls at once. Clearing s1 and s2 alone would let s2
//               fall between clock edges into the D pins of the counter and the
//               outputs, which could then disagree for a cycle (en_amp without
//               en_bias); clearing every flop keeps the assert asynchronous
//               everywhere. The release is safe at any time: every flop but s1
//               has D equal to its cleared value until two edges after it (s2
//               reads s1, still 0; the rest follow s2), and s1, whose D rises
//               with the release, is the flop the synchroniser exists for.

module seq #(
  // A, B: en_amp comes 300 ns after en_bias. The bias's current settles (within 5 %)
  // in 172-212 ns over tt, ss_cold and ff_hot and in up to 255 ns over 30 mismatch
  // samples a corner (extracted core; the schematic's 92-121 ns no longer holds).
  // The pre-charge does not wait for that settling: the boost pulls from the bias's
  // first current (its start-up kick). Wake bench, 3 mA, hand runs: VIN less the gate
  // is within 20 mV of its level at en_amp 20 / 25 / 24 ns after en_bias (tt /
  // ss_cold / ff_hot) and within 55 mV of it from 20 ns after that; at en_amp it reads
  // 0.60 / 0.71 / 0.49 V (row boost_precharge). So A = 3 leaves about 270 ns of margin at
  // the nominal corners; no mismatch sample has been run through the wake bench. The
  // boost goes one cycle later. A = 6, B = 8 (the first choice) gave 1.48-1.76 us to
  // regulation at 3 mA; 3 and 4 give 1.02-1.24 us, under the 1.5 us stretch row.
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

  logic         clr_n;   // asynchronous clear of every flop: rst_n low or vin_ok low
  logic         s1, s2;  // synchroniser: s2 is the only stage the sequence reads
  logic [W-1:0] cnt;     // cycles since s2 rose, saturating at READY

  assign clr_n = rst_n & vin_ok;

  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= en;          // vin_ok is 1 here: while it is 0 the clear holds s1
      s2 <= s1;
    end
  end

  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) begin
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
