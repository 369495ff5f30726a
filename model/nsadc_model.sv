// Real-number model of the noise-shaping SAR ADC: analog core, behavioural sequencer and run top.
`timescale 1ns/1ps

// Every voltage is differential at the top plates as the comparator sees them (TOPN - TOPP,
// positive for INP above INN), in volts.
module nsadc_analog (
  input  logic        pht,
  input  logic        sample,
  input  logic        drive,
  input  logic        ph1,
  input  logic        ph2,
  input  logic        ph3,
  input  logic        ph4,
  input  logic        ph5,
  input  logic        cmpclk,
  input  logic [10:0] pos,
  input  logic [10:0] neg,
  output logic        cmpp,
  output logic        cmpn
);

  localparam real COMPARATOR_DELAY_NS = 1.0;
  real weights [11] = '{0.5, 1, 2, 4, 8, 8, 16, 32, 64, 128, 256};   // unit capacitors

  // SETTINGS
  // Set by the parent before start(), from plusargs (read_settings) or typed in a testbench.
  real lsb_v;
  real c0, c1, c2, c3;                 // static transfer in LSB against the pin voltage
  real share;                          // top plates' share of the ph5 charge, STF / k
  real g, g_beta1, g_beta2_gamma, gamma;
  real top_noise_v, ph5_noise_v, cres1_noise_v, cres2_noise_v, cd_noise_v, fida_noise_v;
  real comparator_offset_v, comparator_noise_v;
  real cdac_unit_sigma;
  real start_residue1_v, start_residue2_v;   // residues of the two conversions before the first
  longint cdac_seed, noise_seed;
  string inputs;

  // STATE
  real top_v;                          // top plates between sampling and ph5
  real vx_v;                           // quantizer input after ph5
  real residue_v;
  real cres1_v, cres2_v, cd_v;
  real beta1, beta2;
  real step_v [11];
  real vin_v;
  int samples = 0;
  int input_file;
  bit ready = 1'b0;

  initial begin
    cmpp = 1'b0;
    cmpn = 1'b0;
    top_v = 0.0;
    vx_v = 0.0;
    residue_v = 0.0;
    cres1_v = 0.0;
    cres2_v = 0.0;
    cd_v = 0.0;
  end

  // RANDOM NUMBERS
  // Every noise source and the CDAC draw has its own xorshift64* stream, so Icarus gives the
  // same numbers in every run, whatever the order of edges that fall in one time step. A draw is
  // taken even at a sigma of 0, to keep a source's numbers where they were.
  localparam int TOP = 0, PH5_SHARE = 1, CRES1 = 2, CRES2 = 3, CD = 4, FIDA = 5, COMPARATOR = 6, UNITS = 7;

  longint unsigned streams [8];

  function automatic longint unsigned seeded(longint unsigned seed, longint unsigned stream);
    longint unsigned z = seed + (stream + 1) * 64'h9E37_79B9_7F4A_7C15;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    z = z ^ (z >> 31);
    return (z == 0) ? 64'd1 : z;
  endfunction

  task automatic uniform(input int stream, output real value);
    longint unsigned state = streams[stream];
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    streams[stream] = state;
    value = (((state * 64'h2545_F491_4F6C_DD1D) >> 11) + 1) / 9007199254740992.0;   // (0, 1]
  endtask

  task automatic noise(input int stream, input real sigma, output real value);
    real radius, angle;
    uniform(stream, radius);
    uniform(stream, angle);
    value = sigma * $sqrt(-2.0 * $ln(radius)) * $cos(6.283185307179586 * angle);
  endtask

  // SETUP
  function automatic real real_setting(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing +%s", name);
    return value;
  endfunction

  function automatic longint integer_setting(string name);
    longint value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "missing +%s", name);
    return value;
  endfunction

  task automatic read_settings();
    lsb_v = real_setting("lsb_v");
    c0 = real_setting("c0");
    c1 = real_setting("c1");
    c2 = real_setting("c2");
    c3 = real_setting("c3");
    share = real_setting("share");
    g = real_setting("g");
    g_beta1 = real_setting("g_beta1");
    g_beta2_gamma = real_setting("g_beta2_gamma");
    gamma = real_setting("gamma");
    top_noise_v = real_setting("top_noise_v");
    ph5_noise_v = real_setting("ph5_noise_v");
    cres1_noise_v = real_setting("cres1_noise_v");
    cres2_noise_v = real_setting("cres2_noise_v");
    cd_noise_v = real_setting("cd_noise_v");
    fida_noise_v = real_setting("fida_noise_v");
    comparator_offset_v = real_setting("comparator_offset_v");
    comparator_noise_v = real_setting("comparator_noise_v");
    cdac_unit_sigma = real_setting("cdac_unit_sigma");
    start_residue1_v = real_setting("start_residue1_v");
    start_residue2_v = real_setting("start_residue2_v");
    cdac_seed = integer_setting("cdac_seed");
    noise_seed = integer_setting("noise_seed");
    if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "missing +inputs");
  endtask

  // CDAC UNITS
  // Every unit of both sides is drawn once, P side first, and a bit's step scales with the mean of
  // its P and N capacitance. The gain error of the whole array is left out, because the LSB and
  // the transfer come from the corner's own measurement.
  task automatic draw_units();
    real side [2][11];
    real unit;
    for (int s = 0; s < 2; s++)
      for (int i = 0; i < 11; i++) begin
        side[s][i] = 0.0;
        if (i == 0) begin
          noise(UNITS, cdac_unit_sigma / $sqrt(0.5), unit);
          side[s][i] = 0.5 * (1.0 + unit);
        end else
          for (int u = 0; u < weights[i]; u++) begin
            noise(UNITS, cdac_unit_sigma, unit);
            side[s][i] += 1.0 + unit;
          end
      end
    for (int i = 0; i < 11; i++)
      step_v[i] = lsb_v * (side[0][i] + side[1][i]) / 2.0;
  endtask

  task automatic start();
    // A FIDA wired inverted has a negative g, and is simulated as such.
    if (!(lsb_v > 0.0) || !(share > 0.0) || g == 0.0 || !(gamma > 0.0))
      $fatal(1, "lsb_v, share and gamma must be positive, and g not zero");
    beta1 = g_beta1 / g;
    beta2 = g_beta2_gamma / (g * gamma);
    for (int stream = 0; stream < UNITS; stream++)
      streams[stream] = seeded(noise_seed, stream);
    streams[UNITS] = seeded(cdac_seed, UNITS);
    draw_units();
    input_file = $fopen(inputs, "r");
    if (input_file == 0) $fatal(1, "cannot open %s", inputs);
    ready = 1'b1;
  endtask

  // TOP PLATES DURING THE SAR
  function automatic real top_voltage();
    real v = vx_v;
    for (int i = 0; i < 11; i++)
      v -= (real'(pos[i]) - real'(neg[i])) * step_v[i];
    return v;
  endfunction

  function automatic real transfer_lsb(real vin);
    return c0 + vin * (c1 + vin * (c2 + vin * c3));
  endfunction

  // PHASE EDGES
  // An unknown level gives an unknown edge, which counts as none, so the unknown phases before
  // reset move nothing.
  localparam int PHT = 0, SAMPLE = 1, PH1 = 2, PH2 = 3, PH3 = 4, PH4 = 5, PH5 = 6, CMPCLK = 7;

  logic [7:0] phases;
  logic [7:0] last_phases = '0;
  logic [7:0] rose, fell;

  assign phases = {cmpclk, ph5, ph4, ph3, ph2, ph1, sample, pht};

  // drive is not modelled: the DAC controls are cleared whenever the drivers float.
  always @(phases) begin
    real e, shared;
    bit decision;
    rose = phases & ~last_phases;
    fell = ~phases & last_phases;
    last_phases = phases;
    if ((rose | fell) != 0 && !ready) $fatal(1, "phase edge before the analog model was started");

    // top switch opens
    if (fell[PHT]) noise(TOP, top_noise_v, top_v);

    // input switches open
    // The first sample loads the FIR as the two residues before it left it, so that a run can
    // take up a transistor run's state; both are 0 after a reset.
    if (fell[SAMPLE]) begin
      if ($fscanf(input_file, "%f", vin_v) != 1) $fatal(1, "%s has no input left", inputs);
      if (samples == 0) begin
        cres1_v += g * start_residue1_v;
        cres2_v += g * start_residue1_v;
        cd_v += gamma * g * start_residue2_v;
      end
      samples++;
      top_v = lsb_v * transfer_lsb(vin_v) / share + top_v;
    end

    // Cres1 straight and Cd crossed onto the top plates
    // Both leave at the shared voltage, and ph1 and ph3 clear them before they are used again.
    if (fell[PH5]) begin
      shared = share * top_v + beta1 * cres1_v - beta2 * cd_v;
      noise(PH5_SHARE, ph5_noise_v, e);
      vx_v = shared + e;
      cres1_v = shared;
      cd_v = -shared;
    end

    // Cd reset, Cd with Cres2, FIR reset
    if (fell[PH1]) noise(CD, cd_noise_v, cd_v);
    if (fell[PH2]) begin
      shared = gamma * cres2_v + (1.0 - gamma) * cd_v;
      cd_v = shared;
      cres2_v = shared;
    end
    if (fell[PH3]) begin
      noise(CRES1, cres1_noise_v, cres1_v);
      noise(CRES2, cres2_noise_v, cres2_v);
    end

    // comparator
    if (rose[CMPCLK]) begin
      noise(COMPARATOR, comparator_noise_v, e);
      decision = top_voltage() + comparator_offset_v + e > 0.0;
      cmpp <= #(COMPARATOR_DELAY_NS) decision;
      cmpn <= #(COMPARATOR_DELAY_NS) !decision;
    end
    // The latch resets a moment after its clock falls, because the controller takes the
    // decision on that very edge.
    if (fell[CMPCLK]) begin
      cmpp <= #(COMPARATOR_DELAY_NS) 1'b0;
      cmpn <= #(COMPARATOR_DELAY_NS) 1'b0;
    end

    // FIDA onto Cres1 and Cres2 in parallel
    // The residue is taken as ph4 starts, a slot after the last half step.
    if (rose[PH4]) residue_v = top_voltage();
    if (fell[PH4]) begin
      noise(FIDA, fida_noise_v, e);
      cres1_v += g * residue_v + e;
      cres2_v += g * residue_v + e;
    end
  end

endmodule

// Behavioural SAR and phase sequencer with the controller's reset and clearing pass. The phase
// windows come from the conversion timing table through the macros that nsadc.logic_bench sets.
module nsadc_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmpp,
  input  logic        cmpn,
  output logic        pht,
  output logic        sample,
  output logic        drive,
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

  localparam int HALVES = 2 * `SLOTS;
  localparam int PARKED = -1;
  localparam real FIRST_STROBE = 2.0 * `FIRST_DECISION_SLOT;
  localparam real LAST_STROBE = 2.0 * (`FIRST_DECISION_SLOT + `DECISIONS - 1);
  localparam real DAC_CLEAR = 2.0 * `DAC_CLEAR_SLOT;
  localparam real LOAD = 2.0 * `DVALID_RISE;
  int code_weights [11] = '{1, 2, 4, 8, 16, 16, 32, 64, 128, 256, 512};

  int half = PARKED;                   // half slots into the conversion
  int clearing = 0;                    // clearing passes left, this one included
  logic [9:0] pattern [2][HALVES];     // phases by half slot, counted and clearing

  function automatic logic open(int at, bit clearing_pass, real rise, real fall, logic clears);
    return at >= 2.0 * rise && at < 2.0 * fall && (!clearing_pass || clears);
  endfunction

  function automatic logic strobe(int at, bit clearing_pass);
    return !clearing_pass && at % 2 == 0 && at >= FIRST_STROBE && at <= LAST_STROBE;
  endfunction

  function automatic logic [10:0] code();
    int sum = 0;
    for (int i = 0; i < 11; i++)
      sum += pos[i] * code_weights[i];
    return sum[10:0];
  endfunction

  initial
    for (int c = 0; c < 2; c++)
      for (int h = 0; h < HALVES; h++)
        pattern[c][h] = {open(h, c != 0, `PHT_RISE, `PHT_FALL, `PHT_CLEAR),
                         open(h, c != 0, `SAMPLE_RISE, `SAMPLE_FALL, `SAMPLE_CLEAR),
                         open(h, c != 0, `DRIVE_RISE, `DRIVE_FALL, `DRIVE_CLEAR),
                         open(h, c != 0, `PH5_RISE, `PH5_FALL, `PH5_CLEAR),
                         open(h, c != 0, `PH1_RISE, `PH1_FALL, `PH1_CLEAR),
                         open(h, c != 0, `PH2_RISE, `PH2_FALL, `PH2_CLEAR),
                         open(h, c != 0, `PH3_RISE, `PH3_FALL, `PH3_CLEAR),
                         open(h, c != 0, `PH4_RISE, `PH4_FALL, `PH4_CLEAR),
                         open(h, c != 0, `DVALID_RISE, `DVALID_FALL, `DVALID_CLEAR),
                         strobe(h, c)};

  // Reset holds every phase off and parks the sequencer, and the first rising edge after
  // release opens slot 0 of the clearing pass.
  always @(posedge clk or negedge clk or negedge rst_n)
    if (!rst_n) begin
      half = PARKED;
      {pht, sample, drive, ph5, ph1, ph2, ph3, ph4, dvalid, cmpclk} <= '0;
      pos <= '0;
      neg <= '0;
      dout <= '0;
    end else if (half == PARKED) begin
      if (clk) begin
        half = 0;
        clearing = `CLEARING_CONVERSIONS;
        {pht, sample, drive, ph5, ph1, ph2, ph3, ph4, dvalid, cmpclk} <= pattern[clearing > 0][half];
      end
    end else begin
      // decision on the falling edge that ends a strobe
      if (!clk && cmpclk) begin
        pos[`DECISIONS - 1 - (half - int'(FIRST_STROBE)) / 2] <= cmpp & ~cmpn;
        neg[`DECISIONS - 1 - (half - int'(FIRST_STROBE)) / 2] <= ~(cmpp & ~cmpn);
      end

      half++;
      if (half == HALVES) begin
        half = 0;
        if (clearing > 0) clearing--;
      end

      if (half == LOAD && clearing == 0) dout <= code();
      if (half == DAC_CLEAR) begin
        pos <= '0;
        neg <= '0;
      end
      {pht, sample, drive, ph5, ph1, ph2, ph3, ph4, dvalid, cmpclk} <= pattern[clearing > 0][half];
    end

endmodule

// Sequencer and analog core. As the top of a long run it makes its own clock and reset, reads
// its settings from plusargs and writes code, residue and vx of every counted conversion. With
// STANDALONE 0 it runs on its ports, and the testbench sets analog's settings and calls
// analog.start().
module nsadc_model #(
  parameter bit STANDALONE = 1'b1
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [10:0] dout,
  output logic        dvalid
);

  logic own_clock = 1'b0;
  logic own_reset_n = 1'b0;
  wire clock = STANDALONE ? own_clock : clk;
  wire reset_n = STANDALONE ? own_reset_n : rst_n;

  logic pht, sample, drive, ph1, ph2, ph3, ph4, ph5, cmpclk, cmpp, cmpn;
  logic [10:0] pos, neg;

  nsadc_sequencer sequencer (.clk(clock), .rst_n(reset_n), .*);
  nsadc_analog analog (.*);

  // LONG RUN
  longint conversions;
  string codes;
  int codes_file;
  longint written = 0;

  if (STANDALONE) begin : run
    always #(`CLK_NS / 2) own_clock = ~own_clock;

    // Reset is released on a falling edge, as in the converter bench.
    initial begin
      analog.read_settings();
      if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "missing +conversions");
      if (!$value$plusargs("codes=%s", codes)) $fatal(1, "missing +codes");
      if (conversions < 1) $fatal(1, "conversions must be at least 1");
      codes_file = $fopen(codes, "w");
      if (codes_file == 0) $fatal(1, "cannot write %s", codes);
      analog.start();
      #(2.25 * `CLK_NS);
      own_reset_n = 1'b1;

      // a run that stops giving codes ends here
      #((`CLEARING_CONVERSIONS + conversions + 1) * `SLOTS * `CLK_NS);
      $fatal(1, "%0d of %0d conversions written", written, conversions);
    end

    always @(posedge dvalid) begin
      $fdisplay(codes_file, "%0d %.17g %.17g", sequencer.code(), analog.residue_v, analog.vx_v);
      written++;
      if (written == conversions) begin
        $fclose(codes_file);
        $finish;
      end
    end
  end

endmodule
