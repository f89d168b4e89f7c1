// Channel controller

// clk is the chip's 40 MHz reference clock, the rate at which a PET readout
// chip distributes its TDC reference and runs its configuration bus. Counting
// does not depend on it, because every comparator edge is caught ahead of the
// synchroniser.
module channel_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sen,
  input  logic       sdi,
  output logic       sdo,
  input  logic       comp,
  output logic [5:0] thr,
  output logic       enable,
  output logic       hit
);

  localparam logic [1:0] COMMAND_WRITE = 2'b01;
  localparam logic [1:0] COMMAND_READ  = 2'b10;
  localparam logic [1:0] COMMAND_CLEAR = 2'b11;

  localparam logic [5:0] THRESHOLD_RESET = 6'd63;

  function automatic logic [2:0] to_gray(input logic [2:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [2:0] from_gray(input logic [2:0] code);
    return {code[2], code[2] ^ code[1], code[2] ^ code[1] ^ code[0]};
  endfunction

  // Synchronise the release of the reset
  logic [1:0] reset_chain;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_chain <= 2'b00;
    else        reset_chain <= {reset_chain[0], 1'b1};

  assign reset_n = reset_chain[1];

  // Shift the frame in, MSB first, while sen is high
  logic [9:0] frame;
  logic       sen_last;
  logic       frame_end;
  logic [1:0] command;
  logic [7:0] data;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      frame    <= '0;
      sen_last <= 1'b0;
    end else begin
      sen_last <= sen;
      if (sen) frame <= {frame[8:0], sdi};
    end

  assign frame_end = sen_last & ~sen;
  assign command   = frame[9:8];
  assign data      = frame[7:0];

  // Store the configuration
  logic mask;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mask   <= 1'b1;
      enable <= 1'b0;
      thr    <= THRESHOLD_RESET;
    end else if (frame_end && command == COMMAND_WRITE) begin
      {mask, enable, thr} <= data;
    end

  // Count edges in the comparator's own clock domain
  // The count is kept in Gray code so that the synchroniser below sees one
  // bit change per edge. It therefore reads a valid count at any instant,
  // and a second pulse within one clock period (an afterpulse) is not lost.
  logic [2:0] edges;

  always_ff @(posedge comp or negedge reset_n)
    if (!reset_n) edges <= 3'b000;
    else          edges <= to_gray(from_gray(edges) + 3'd1);

  // Synchronise the edge count
  logic [2:0] edges_meta;
  logic [2:0] edges_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      edges_meta <= 3'b000;
      edges_sync <= 3'b000;
    end else begin
      edges_meta <= edges;
      edges_sync <= edges_meta;
    end

  // Take the edges since the last clock
  logic [2:0] edges_seen;
  logic [2:0] edges_now;
  logic [2:0] edges_new;

  assign edges_now = from_gray(edges_sync);
  assign edges_new = edges_now - edges_seen;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) edges_seen <= 3'd0;
    else          edges_seen <= edges_now;

  // Count hits, saturating, cleared by command
  // Edges that arrive in the cycle of a clear are kept, so none is lost.
  logic [15:0] count;
  logic [15:0] count_base;
  logic [16:0] count_sum;

  assign count_base = (frame_end && command == COMMAND_CLEAR) ? 16'd0 : count;
  assign count_sum  = {1'b0, count_base} + {14'd0, enable ? edges_new : 3'd0};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)           count <= 16'd0;
    else if (count_sum[16]) count <= 16'hffff;
    else                    count <= count_sum[15:0];

  // Load the readout on a read command and shift it out MSB first
  logic [23:0] readout;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                                  readout <= '0;
    else if (frame_end && command == COMMAND_READ) readout <= {mask, enable, thr, count};
    else if (sen)                                  readout <= {readout[22:0], 1'b0};

  // Drive the outputs
  assign sdo = sen & readout[23];
  assign hit = comp & enable & ~mask;

endmodule
