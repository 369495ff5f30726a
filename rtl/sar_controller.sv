// Slot sequencer, SAR register and error-feedback phases of the noise-shaping SAR ADC.
module sar_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmpp,     // comparator saw TOPP above TOPN
  input  logic        cmpn,
  output logic        sample,
  output logic        ph1,
  output logic        ph2,
  output logic        ph3,
  output logic        ph4,
  output logic        ph5,
  output logic        cmpclk,
  output logic [10:0] pos,
  output logic [10:0] neg,
  output logic [10:0] dout,
  output logic        dvalid
);

  localparam int unsigned LAST_SLOT = 19;
  localparam int unsigned FIRST_DECISION = 4;
  localparam int unsigned LAST_DECISION = 14;

  // SLOT COUNTER
  // Reset parks the counter on the last slot, so the first rising edge after
  // reset release opens slot 0 of the first conversion.
  logic [4:0] slot;
  logic [4:0] next_slot;

  assign next_slot = (slot == LAST_SLOT) ? 5'd0 : slot + 5'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) slot <= LAST_SLOT[4:0];
    else        slot <= next_slot;

  // RISING-EDGE WINDOWS
  // Each flop holds for whole slots, starting at the rising edge that opens them.
  logic sample_on, ph5_on, ph1_on, ph2_cut, ph3_cut, ph4_on, dvalid_on;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample_on <= 1'b0;
      ph5_on    <= 1'b0;
      ph1_on    <= 1'b0;
      ph2_cut   <= 1'b0;
      ph3_cut   <= 1'b0;
      ph4_on    <= 1'b0;
      dvalid_on <= 1'b0;
    end else begin
      sample_on <= next_slot <= 5'd2;
      ph5_on    <= next_slot == 5'd3;
      ph1_on    <= next_slot == 5'd4;
      ph2_cut   <= next_slot == 5'd7;
      ph3_cut   <= next_slot == 5'd9;
      ph4_on    <= next_slot >= 5'd16 && next_slot <= 5'd18;
      dvalid_on <= next_slot == LAST_SLOT[4:0];
    end

  // FALLING-EDGE WINDOWS
  // Each flop holds from the falling edge in one slot to the falling edge in a later one.
  logic sample_cut, ph5_cut, ph2_on, ph3_on, strobe_window;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      sample_cut    <= 1'b0;
      ph5_cut       <= 1'b0;
      ph2_on        <= 1'b0;
      ph3_on        <= 1'b0;
      strobe_window <= 1'b0;
    end else begin
      sample_cut    <= slot == 5'd2;
      ph5_cut       <= slot == 5'd3;
      ph2_on        <= slot == 5'd5 || slot == 5'd6;
      ph3_on        <= slot == 5'd7 || slot == 5'd8;
      strobe_window <= slot >= FIRST_DECISION - 1 && slot < LAST_DECISION;
    end

  // PHASES
  // A rising-edge flop and a falling-edge flop never switch together, so their AND
  // does not glitch.
  assign sample = sample_on & ~sample_cut;
  assign ph5    = ph5_on & ~ph5_cut;
  assign ph1    = ph1_on;
  assign ph2    = ph2_on & ~ph2_cut;
  assign ph3    = ph3_on & ~ph3_cut;
  assign ph4    = ph4_on;
  assign dvalid = dvalid_on;

  // The window changes only while CLK is low, so the comparator clock is clean.
  assign cmpclk = clk & strobe_window;

  // SAR REGISTER
  // The register works in slots 4 to 14 and clears in slot 19, so its falling-edge clock
  // is gated. The enable latch is transparent while CLK is high and closes before the
  // falling edge, so the gated clock has no glitch.
  logic decision;
  logic [3:0] index;
  logic sar_enable, sar_enable_latched, sar_clock;

  assign decision   = cmpp & ~cmpn;
  assign index      = 4'(LAST_DECISION - slot);
  assign sar_enable = (slot >= FIRST_DECISION && slot <= LAST_DECISION) || slot == LAST_SLOT;

  always_latch
    if (clk) sar_enable_latched = sar_enable;

  assign sar_clock = ~clk & sar_enable_latched;

  always_ff @(posedge sar_clock or negedge rst_n)
    if (!rst_n) begin
      pos <= '0;
      neg <= '0;
    end else if (slot == LAST_SLOT) begin
      pos <= '0;
      neg <= '0;
    end else begin
      pos[index] <= decision;
      neg[index] <= ~decision;
    end

  // OUTPUT CODE
  // Decision 5 is the redundant 8, so it carries the same weight as decision 4. The output
  // register loads once a conversion, on a clock gated by a latch that is transparent
  // while CLK is low.
  logic [10:0] code;
  logic load_enable, load_enable_latched, load_clock;

  assign code        = {pos[10:6], pos[4:0]} + {6'd0, pos[5], 4'd0};
  assign load_enable = next_slot == LAST_SLOT;

  always_latch
    if (!clk) load_enable_latched = load_enable;

  assign load_clock = clk & load_enable_latched;

  always_ff @(posedge load_clock or negedge rst_n)
    if (!rst_n) dout <= '0;
    else        dout <= code;

endmodule
