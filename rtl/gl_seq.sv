// gl_seq: READY for the gleam-link receiver, counted in CLK cycles after PD falls.
//
// PD (high powers the receiver down) and POR (high while the supply comes up) assert one
// asynchronous reset of every register: the two-flop synchroniser, the counter and READY.
// READY therefore falls at once when PD rises, with CLK running or not, and is never unknown
// after either reset (design review, DR10).
//
// The release is synchronised: sync[0] and sync[1] leave reset together and shift in a 1, so
// the awake flag sync[1] rises on the second CLK edge after the reset ends. The counter and
// READY may see that release anywhere in a cycle; their next states equal their reset states
// until sync[1] is high, so a release inside their recovery window cannot upset them.
//
// Timing: with the reset released before rising edge 1, sync[1] rises at edge 2, the counter
// reaches n at edge 2 + n, and READY rises at edge COUNT + 3. Edge 1 comes at most one period
// after the release, so READY rises between COUNT + 2 and COUNT + 3 periods after PD falls.
// For OUT to be valid at READY, COUNT >= ceil(t_wake / T_CLK) - 2. The counter saturates at
// 255, so READY stays high for as long as PD stays low, whatever COUNT is.
`timescale 1ns / 1ps

module gl_seq (
    input  logic       CLK,
    input  logic       PD,     // high: receiver powered down
    input  logic       POR,    // high: power-on reset
    input  logic [7:0] COUNT,  // wake time in CLK cycles, less the two of the synchroniser
    output logic       READY   // high: OUT is valid
);

  logic       rst;    // asynchronous reset of every register
  logic [1:0] sync;   // release synchroniser; sync[1] high means awake
  logic [7:0] count;  // CLK cycles since sync[1] rose, saturating at 255

  assign rst = PD | POR;

  always_ff @(posedge CLK or posedge rst) begin
    if (rst) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  always_ff @(posedge CLK or posedge rst) begin
    if (rst)                           count <= 8'd0;
    else if (sync[1] && count != 8'hff) count <= count + 8'd1;
  end

  always_ff @(posedge CLK or posedge rst) begin
    if (rst) READY <= 1'b0;
    else     READY <= sync[1] && (count >= COUNT);
  end

endmodule
