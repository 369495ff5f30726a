// Slot sequencer, SAR register and error-feedback phases of the noise-shaping SAR ADC.
module sar_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmpp,     // comparator saw TOPN above TOPP, INP above INN
  input  logic        cmpn,
  output logic        pht,      // top switch
  output logic        sample,   // input switches
  output logic        drive,    // CDAC drivers enabled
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
  // reset release opens slot 0 of the clearing pass.
  logic [4:0] slot;
  logic [4:0] next_slot;

  assign next_slot = (slot == LAST_SLOT) ? 5'd0 : slot + 5'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) slot <= LAST_SLOT[4:0];
    else        slot <= next_slot;

  // CLEARING PASS
  // A gate booster charges only while its phase is low, so reset holds every phase
  // off. The first conversion after release is a clearing pass in which only the top
  // switch, ph1 and ph3 pulse, and puts the top plates, Cd, Cres1, Cres2 and the FIDA
  // outputs on VCM before the first counted ph5.
  logic parked, clearing, next_clearing;

  assign next_clearing = (next_slot == 5'd0) ? parked : clearing;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      parked   <= 1'b1;
      clearing <= 1'b1;
    end else begin
      parked   <= 1'b0;
      clearing <= next_clearing;
    end

  // RISING-EDGE WINDOWS
  // Each flop holds for whole slots, starting at the rising edge that opens them.
  logic pht_on, sample_on, drive_on, ph5_on, ph1_on, ph2_cut, ph3_cut, ph4_on, dvalid_on;
  logic counted;

  assign counted = !next_clearing;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pht_on    <= 1'b0;
      sample_on <= 1'b0;
      drive_on  <= 1'b0;
      ph5_on    <= 1'b0;
      ph1_on    <= 1'b0;
      ph2_cut   <= 1'b0;
      ph3_cut   <= 1'b0;
      ph4_on    <= 1'b0;
      dvalid_on <= 1'b0;
    end else begin
      pht_on    <= next_slot <= 5'd1;
      sample_on <= counted && next_slot <= 5'd2;
      drive_on  <= counted && next_slot >= 5'd3;
      ph5_on    <= counted && next_slot == 5'd3;
      ph1_on    <= next_slot == 5'd4;
      ph2_cut   <= next_slot == 5'd7;
      ph3_cut   <= next_slot == 5'd9;
      ph4_on    <= counted && next_slot >= 5'd16 && next_slot <= 5'd18;
      dvalid_on <= counted && next_slot == LAST_SLOT[4:0];
    end

  // FALLING-EDGE WINDOWS
  // Each flop holds from the falling edge in one slot to the falling edge in a later one.
  logic sample_cut, drive_cut, ph5_cut, ph2_on, ph3_on;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      sample_cut <= 1'b0;
      drive_cut  <= 1'b0;
      ph5_cut    <= 1'b0;
      ph2_on     <= 1'b0;
      ph3_on     <= 1'b0;
    end else begin
      sample_cut <= slot == 5'd2;
      drive_cut  <= slot == LAST_SLOT[4:0];
      ph5_cut    <= slot == 5'd3;
      ph2_on     <= !clearing && (slot == 5'd5 || slot == 5'd6);
      ph3_on     <= slot == 5'd7 || slot == 5'd8;
    end

  // PHASES
  // A rising-edge flop and a falling-edge flop never switch together, so their AND
  // does not glitch. The top switch opens at 2.0, half a slot before the input
  // switches, and the drivers float from 19.5 to 3, around the whole of sampling.
  assign pht    = pht_on;
  assign sample = sample_on & ~sample_cut;
  assign drive  = drive_on & ~drive_cut;
  assign ph5    = ph5_on & ~ph5_cut;
  assign ph1    = ph1_on;
  assign ph2    = ph2_on & ~ph2_cut;
  assign ph3    = ph3_on & ~ph3_cut;
  assign ph4    = ph4_on;
  assign dvalid = dvalid_on;

  // GATED CLOCKS
  // Every enable is forced off while reset is asserted, so no gated clock toggles
  // during reset, although the counter is parked on slot 19. The clearing pass strobes
  // nothing and loads no code. The gated clocks keep their names through synthesis,
  // because the testbench watches them.
  (* keep *) logic strobe_clock;
  (* keep *) logic sar_clock;   // falling edges of CLK
  (* keep *) logic load_clock;
  logic strobe_enable, sar_enable, load_enable;

  assign strobe_enable = rst_n && !clearing && slot >= FIRST_DECISION - 1 && slot < LAST_DECISION;
  assign sar_enable    = rst_n && ((!clearing && slot >= FIRST_DECISION && slot <= LAST_DECISION)
                                   || slot == LAST_SLOT);
  assign load_enable   = rst_n && !clearing && next_slot == LAST_SLOT;

  clock_gate strobe_gate (.clock(clk), .enable(strobe_enable), .gated(strobe_clock));
  clock_gate sar_gate (.clock(~clk), .enable(sar_enable), .gated(sar_clock));
  clock_gate load_gate (.clock(clk), .enable(load_enable), .gated(load_clock));

  // The gate's latch holds while CLK is high, so reset also cuts a strobe short at
  // once to keep cmpclk low for the whole reset.
  assign cmpclk = strobe_clock & rst_n;

  // SAR REGISTER
  // Decisions are taken on the falling edges of slots 4 to 14, and the register clears
  // on the falling edge of slot 19 as the drivers float.
  logic decision;
  logic [3:0] index;

  assign decision = cmpp & ~cmpn;
  assign index    = 4'(LAST_DECISION - slot);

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
  // Decision 5 is the redundant 8, so it carries the same weight as decision 4.
  logic [10:0] code;

  assign code = {pos[10:6], pos[4:0]} + {6'd0, pos[5], 4'd0};

  always_ff @(posedge load_clock or negedge rst_n)
    if (!rst_n) dout <= '0;
    else        dout <= code;

endmodule

// Integrated clock gate: the enable is latched while the clock is low.
module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 icg (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic enable_latched;

  always_latch
    if (!clock) enable_latched = enable;

  assign gated = clock & enable_latched;
`endif

endmodule
