// Stage-count search
`timescale 1ns / 1ps

module mppt (
    input  logic       clk,
    input  logic       run,
    input  logic       cmp,
    input  logic       ov,
    input  logic       test,
    input  logic       tsense,
    input  logic [1:0] msel,
    output logic [3:1] ser,
    output logic       sns,
    output logic       rst_int,
    output logic       tst,
    output logic       stop,
    output logic       sleep
);

  localparam int FRAME = 1024;
  localparam int SETTLE = 16;
  localparam int CAP = 32;
  localparam int LATENCY = 2;

  typedef enum logic [1:0] {
    SETTLING,
    COUNTING,
    HOLDING,
    TESTING
  } state_t;

  // Every decision below is a conditional operator, so an unknown register or input makes the
  // outputs unknown instead of picking a branch.

  // map a stage count to the ladder's series links
  function automatic logic [3:1] links(input logic [1:0] stages_less_one);
    links = {stages_less_one[1], stages_less_one[0], stages_less_one[1]};
  endfunction

  // release reset on a clock edge
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge run)
    if (!run) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  wire rst_n = reset_sync[1];

  // synchronise the comparator, OV and the test pins
  logic [1:0] cmp_sync, ov_sync, test_sync, tsense_sync;
  logic [1:0] msel_first, msel_sync;
  logic       cmp_last;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cmp_sync     <= 2'b00;
      cmp_last     <= 1'b0;
      ov_sync      <= 2'b00;
      test_sync    <= 2'b00;
      tsense_sync  <= 2'b00;
      msel_first   <= 2'b00;
      msel_sync    <= 2'b00;
    end else begin
      cmp_sync     <= {cmp_sync[0], cmp};
      cmp_last     <= cmp_sync[1];
      ov_sync      <= {ov_sync[0], ov};
      test_sync    <= {test_sync[0], test};
      tsense_sync  <= {tsense_sync[0], tsense};
      msel_first   <= msel;
      msel_sync    <= msel_first;
    end
  wire overvoltage = ov_sync[1];
  wire testing = test_sync[1];
  wire sensing = tsense_sync[1];
  wire [1:0] forced = msel_sync;

  // search state
  state_t      state;
  logic [1:0]  trial;       // stage count under trial, less one
  logic [1:0]  held;        // stage count held, less one
  logic [5:0]  count;
  logic [5:0]  best_count;
  logic [1:0]  best;
  logic        found;
  logic        stopped;
  logic        ov_seen;
  logic [9:0]  frame;

  // decode the state
  wire settling  = (state == SETTLING);
  wire counting  = (state == COUNTING);
  wire holding   = (state == HOLDING);
  wire in_test   = (state == TESTING);
  wire frame_end = (frame == 10'(FRAME - 1));
  wire starting  = holding && frame_end || in_test;
  wire settled   = settling && count == 6'(SETTLE - 1);
  wire last_trial = (trial == 2'd3);

  // The synchroniser still holds samples from before the release for the first LATENCY counts,
  // so a trip is a rise between two samples taken at or after the release. A comparator that
  // is already high at the release never trips.
  wire rose    = cmp_sync[1] && !cmp_last;
  wire tripped = counting && rose && count > 6'(LATENCY);
  wire ending  = counting && (tripped || count == 6'(CAP));

  // keep the sooner trip; a tie keeps the lower M, which was tried first
  wire better   = tripped && (!found || count < best_count);
  wire finished = ending && last_trial;

  // OV halts the pump, so a search that saw it in any trial proves nothing by finding no trip
  wire ov_trial = (settling || counting) && overvoltage;
  wire spoiled  = ov_seen || ov_trial;

  // next state
  state_t      state_next;
  logic [1:0]  trial_next, held_next, best_next;
  logic [5:0]  count_next, best_count_next;
  logic        found_next, stopped_next, ov_seen_next;
  logic [9:0]  frame_next;

  assign state_next = state_t'(testing  ? TESTING :
                               starting ? SETTLING :
                               settled  ? COUNTING :
                               finished ? HOLDING :
                               ending   ? SETTLING : state);

  assign count_next = testing ? 6'd0 :
                      settled ? 6'd1 :
                      (settling || counting && !ending) ? count + 1'b1 : 6'd0;

  assign trial_next      = (testing || starting) ? 2'd0 : ending ? trial + 1'b1 : trial;
  assign found_next      = (testing || starting) ? 1'b0 : found || better;
  assign best_next       = better ? trial : best;
  assign best_count_next = better ? count : best_count;
  assign held_next       = finished ? (better ? trial : found ? best : held) : held;
  assign stopped_next    = finished ? !(found || better) && !spoiled : stopped;
  assign ov_seen_next    = (testing || starting) ? 1'b0 : spoiled;
  assign frame_next      = (testing || in_test || frame_end) ? 10'd0 : frame + 1'b1;

  // reset into the hold state at M = 2, so the first search starts on the next edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= HOLDING;
      trial      <= 2'd0;
      held       <= 2'd1;
      count      <= 6'd0;
      best_count <= 6'd0;
      best       <= 2'd0;
      found      <= 1'b0;
      stopped    <= 1'b0;
      ov_seen    <= 1'b0;
      frame      <= 10'(FRAME - 1);
    end else begin
      state      <= state_next;
      trial      <= trial_next;
      held       <= held_next;
      count      <= count_next;
      best_count <= best_count_next;
      best       <= best_next;
      found      <= found_next;
      stopped    <= stopped_next;
      ov_seen    <= ov_seen_next;
      frame      <= frame_next;
    end

  // Decode the outputs from the next state into registers, so that they change together on
  // the clock edge, with no decode hazard into the level shifters and no added cycle. RUN
  // clears them at once through the reset synchroniser.
  wire test_next      = (state_next == TESTING);
  wire searching_next = (state_next == SETTLING) || (state_next == COUNTING);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ser     <= links(2'd1);
      sns     <= 1'b0;
      rst_int <= 1'b1;
      tst     <= 1'b0;
      stop    <= 1'b0;
      sleep   <= 1'b0;
    end else begin
      ser     <= test_next ? links(forced) : searching_next ? links(trial_next) : links(held_next);
      sns     <= test_next ? sensing : searching_next;
      rst_int <= !(state_next == COUNTING);
      tst     <= test_next && sensing;
      stop    <= (state_next == HOLDING) && stopped_next;
      sleep   <= (state_next == HOLDING) && stopped_next;
    end

endmodule
