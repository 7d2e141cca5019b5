// sigrail controller

module sigrail_ctrl #(
  parameter int N_HOLD = 16,  // 1 us at 16 MHz
  parameter int N_RDY  = 96   // 6 us at 16 MHz, against 5 us of start-up
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic EN,
  input  logic MODE,
  output logic EN_A,
  output logic MODE_A,
  output logic RDY
);

  localparam int HOLD_BITS  = $clog2(N_HOLD + 1);
  localparam int READY_BITS = $clog2(N_RDY + 1);

  logic                  mode_clear_n;
  logic                  idle_meta, idle_sync;
  logic                  mode_sync;
  logic [HOLD_BITS-1:0]  hold_count;
  logic                  holding;
  logic                  enable_clear_n;
  logic                  enable_meta, enable_sync;
  logic [READY_BITS-1:0] ready_count;
  logic                  ready;

  // Pass the enable straight through, so that start-up never waits for CLK.
  assign EN_A = EN;

  // Capture MODE without a clock, so that a pulse shorter than a clock period still starts the
  // hold. The kit has no flip-flop with both an asynchronous set and reset, so the stages store the
  // idle state, and MODE or reset clears them. Fast mode therefore lasts through reset and for the
  // hold after it.
  assign mode_clear_n = RST_N & ~MODE;

  always_ff @(posedge CLK or negedge mode_clear_n)
    if (!mode_clear_n) begin
      idle_meta <= 1'b0;
      idle_sync <= 1'b0;
    end else begin
      idle_meta <= 1'b1;
      idle_sync <= idle_meta;
    end

  assign mode_sync = ~idle_sync;

  // Hold fast mode for N_HOLD cycles after MODE falls
  // The hold term comes from its own register, because a decode of the count could glitch low
  // where several bits change at once.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      hold_count <= '0;
      holding    <= 1'b0;
    end else if (mode_sync) begin
      hold_count <= HOLD_BITS'(N_HOLD);
      holding    <= 1'b1;
    end else if (hold_count != '0) begin
      hold_count <= hold_count - 1'b1;
      holding    <= (hold_count != HOLD_BITS'(1));
    end else begin
      holding    <= 1'b0;
    end

  // Enter fast mode at once: MODE itself reaches the output without a clock.
  assign MODE_A = MODE | mode_sync | holding;

  // Clear the ready count whenever EN is low, however briefly, because the regulator restarts
  // from its disabled state. The clear is released through the two-stage synchroniser below.
  assign enable_clear_n = RST_N & EN;

  always_ff @(posedge CLK or negedge enable_clear_n)
    if (!enable_clear_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end

  // Count N_RDY cycles from the synchronised enable
  always_ff @(posedge CLK or negedge enable_clear_n)
    if (!enable_clear_n) begin
      ready_count <= '0;
      ready       <= 1'b0;
    end else if (enable_sync && !ready) begin
      if (ready_count == READY_BITS'(N_RDY - 1))
        ready <= 1'b1;
      else
        ready_count <= ready_count + 1'b1;
    end

  // Drop RDY with EN, without waiting for a clock edge
  assign RDY = ready & EN;

endmodule
