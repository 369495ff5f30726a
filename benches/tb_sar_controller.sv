// Self-checking testbench of the controller on the real-number model and the timing table.
`timescale 1ns/1ps
module tb_sar_controller;

  // The table comes from nsadc.timing through macros set by nsadc.logic_bench.
  localparam real CLK_NS = `CLK_NS;
  localparam real SLOTS = `SLOTS;
  localparam real FIRST_DECISION = `FIRST_DECISION_SLOT;
  localparam real LAST_STROBE_END = `FIRST_DECISION_SLOT + `DECISIONS;
  localparam real DAC_CLEAR = `DAC_CLEAR_SLOT;
  localparam real TOLERANCE_NS = 0.001;
  localparam int CONVERSIONS = 12;
  localparam int PHASES = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmpp, cmpn;
  logic pht, sample, drive, ph1, ph2, ph3, ph4, ph5, cmpclk, dvalid;
  logic [10:0] pos, neg, dout;
  logic [10:0] model_dout;
  logic model_dvalid;

  // The controller runs the analog model, and a whole model with its own sequencer runs
  // beside it on the same inputs, settings and seeds.
  sar_controller dut (.*);
  nsadc_analog analog (.*);
  nsadc_model #(.STANDALONE(1'b0)) model (.clk, .rst_n, .dout(model_dout), .dvalid(model_dvalid));

  always #(CLK_NS / 2) clk = ~clk;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;

  // TIMING TABLE
  // Rising and falling instants in slots; cmpclk is checked on its own.
  string names [PHASES] = '{"pht", "sample", "drive", "ph5", "ph1", "ph2", "ph3", "ph4", "dvalid", "cmpclk"};
  real rises [PHASES] = '{`PHT_RISE, `SAMPLE_RISE, `DRIVE_RISE, `PH5_RISE, `PH1_RISE, `PH2_RISE, `PH3_RISE,
                          `PH4_RISE, `DVALID_RISE, 0.0};
  real falls [PHASES] = '{`PHT_FALL, `SAMPLE_FALL, `DRIVE_FALL, `PH5_FALL, `PH1_FALL, `PH2_FALL, `PH3_FALL,
                          `PH4_FALL, `DVALID_FALL, 0.0};
  // phases that pulse in the clearing pass after reset
  logic clears [PHASES] = '{`PHT_CLEAR, `SAMPLE_CLEAR, `DRIVE_CLEAR, `PH5_CLEAR, `PH1_CLEAR, `PH2_CLEAR,
                            `PH3_CLEAR, `PH4_CLEAR, `DVALID_CLEAR, 1'b0};

  // Phases whose gate line is boosted or bootstrapped: each charges only while its phase
  // is low, so none may stay high longer than its window, in reset or anywhere else.
  logic boosted [PHASES] = '{1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0};

  function automatic logic [PHASES-1:0] phase_bits();
    return {pht, sample, drive, ph5, ph1, ph2, ph3, ph4, dvalid, cmpclk};
  endfunction

  function automatic logic [PHASES-1:0] model_phase_bits();
    return {model.pht, model.sample, model.drive, model.ph5, model.ph1, model.ph2, model.ph3, model.ph4,
            model.dvalid, model.cmpclk};
  endfunction

  // TYPICAL CONVERTER
  // G 16, G*beta1 1.955, G*beta2*gamma 1.000, STF 0.752, k 0.97 and 392 codes/V at VREF 1.0.
  // The noise figures are round kT/C values at 27 C and the comparator's sigma of the plan.
  localparam real LSB_V = 1.918e-3;
  localparam real COMPARATOR_OFFSET_V = 1.0e-3;
  localparam real COMPARATOR_NOISE_V = 0.4e-3;
  localparam string INPUT_FILE = "controller_inputs.txt";

`define TYPICAL_CONVERTER(unit) \
    unit.lsb_v = LSB_V; \
    unit.c0 = 0.0; \
    unit.c1 = 0.752 / LSB_V; \
    unit.c2 = 0.0; \
    unit.c3 = 0.0; \
    unit.share = 0.752 / 0.97; \
    unit.g = 16.0; \
    unit.g_beta1 = 1.955; \
    unit.g_beta2_gamma = 1.000; \
    unit.gamma = 0.5; \
    unit.top_noise_v = 50e-6; \
    unit.ph5_noise_v = 30e-6; \
    unit.cres1_noise_v = 120e-6; \
    unit.cres2_noise_v = 120e-6; \
    unit.cd_noise_v = 120e-6; \
    unit.fida_noise_v = 150e-6; \
    unit.comparator_offset_v = COMPARATOR_OFFSET_V; \
    unit.comparator_noise_v = COMPARATOR_NOISE_V; \
    unit.cdac_unit_sigma = 0.005; \
    unit.start_residue1_v = 0.0; \
    unit.start_residue2_v = 0.0; \
    unit.cdac_seed = 17; \
    unit.noise_seed = 29; \
    unit.inputs = INPUT_FILE; \
    unit.start();

  // INPUTS
  // Differential pin voltages, one a sampled conversion, counted or not: the conversion that
  // reset cuts short takes one too. Plus and minus 1.33 V overload the converter to both ends
  // of the code range. The file has spare lines, so a controller that samples too often fails
  // the count instead of stopping the run.
  localparam int SAMPLES = CONVERSIONS + 1;
  localparam int SPARE_SAMPLES = 4;
  real inputs [SAMPLES] = '{0.0003, 1.33, -0.2551, 0.6507, -0.0201, 0.0405, 0.31, -1.33, 0.2553, -0.6503,
                            0.0021, -0.0413, 0.7707};
  int conversion = -1;

  task automatic start_models();
    int file = $fopen(INPUT_FILE, "w");
    foreach (inputs[n]) $fdisplay(file, "%.17g", inputs[n]);
    repeat (SPARE_SAMPLES) $fdisplay(file, "0.0");
    $fclose(file);
    `TYPICAL_CONVERTER(analog)
    `TYPICAL_CONVERTER(model.analog)
  endtask

  // CHECKS
  task automatic fail(string message);
    failures++;
    if (failures < 30) $display("FAIL %0t ns: %s", $time, message);
  endtask

  task automatic expect_bit(string name, logic value, logic expected);
    checks++;
    if (value !== expected) begin
      if (value === 1'bx || value === 1'bz) unknowns++;
      fail($sformatf("%s is %b, expected %b", name, value, expected));
    end
  endtask

  task automatic expect_known(string name, logic [32:0] value);
    checks++;
    if (^value === 1'bx) begin
      unknowns++;
      fail($sformatf("%s is %b", name, value));
    end
  endtask

  function automatic logic in_window(real slot, real low, real high);
    return slot >= low && slot < high;
  endfunction

  function automatic logic strobe_expected(real slot);
    return slot >= FIRST_DECISION && slot < LAST_STROBE_END && (slot - $floor(slot)) < 0.5;
  endfunction

  task automatic check_model_phases(logic [PHASES-1:0] now);
    checks++;
    if (model_phase_bits() !== now)
      fail($sformatf("the model's phases are %b, the controller's %b", model_phase_bits(), now));
  endtask

  task automatic check_phases(real slot, logic clearing);
    logic [PHASES-1:0] now = phase_bits();
    check_model_phases(now);
    // Icarus loses the name when a string ternary is passed as an argument, so it is built first.
    for (int p = 0; p < PHASES - 1; p++) begin
      string name = names[p];
      if (clearing) name = {name, " in the clearing pass"};
      expect_bit(name, now[PHASES-1-p], in_window(slot, rises[p], falls[p]) && (clears[p] || !clearing));
    end
    expect_bit("cmpclk", cmpclk, strobe_expected(slot) && !clearing);
    expect_known("pos, neg and dout", {pos, neg, dout});
    if (slot >= DAC_CLEAR || slot < FIRST_DECISION + 0.5) begin
      expect_bit("pos cleared", pos === 11'd0, 1'b1);
      expect_bit("neg cleared", neg === 11'd0, 1'b1);
    end
  endtask

  task automatic check_reset_state();
    logic [PHASES-1:0] now = phase_bits();
    check_model_phases(now);
    for (int p = 0; p < PHASES; p++)
      expect_bit({names[p], " in reset"}, now[PHASES-1-p], 1'b0);
    for (int i = 0; i < 11; i++) begin
      expect_bit($sformatf("pos[%0d] in reset", i), pos[i], 1'b0);
      expect_bit($sformatf("neg[%0d] in reset", i), neg[i], 1'b0);
      expect_bit($sformatf("dout[%0d] in reset", i), dout[i], 1'b0);
    end
  endtask

  // EDGE MONITOR
  // Every edge of every phase must fall on its instant in the table.
  logic running = 1'b0;
  realtime start_ns = 0.0;
  realtime reset_ns = 0.0;
  logic [PHASES-1:0] last_bits;
  realtime fall_ns [PHASES];
  int dvalid_rises = 0;
  realtime dvalid_rise_ns = 0.0;

  function automatic real slot_of(realtime t);
    real position = (t - start_ns) / CLK_NS;
    return position - SLOTS * $floor((position + TOLERANCE_NS / CLK_NS) / SLOTS);
  endfunction

  function automatic logic at_slot(real slot, real expected);
    real wrapped = expected >= SLOTS ? expected - SLOTS : expected;
    real distance = slot - wrapped;
    return distance < TOLERANCE_NS / CLK_NS && distance > -TOLERANCE_NS / CLK_NS;
  endfunction

  task automatic check_edge(int p, logic value);
    real slot = slot_of($realtime);
    real fraction = slot - $floor(slot + TOLERANCE_NS / CLK_NS);
    logic on_time;
    checks++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknowns++;
      fail($sformatf("%s went to %b", names[p], value));
      return;
    end
    if (p == PHASES - 1)
      on_time = slot > FIRST_DECISION - TOLERANCE_NS / CLK_NS && slot < LAST_STROBE_END
                && at_slot(fraction, value ? 0.0 : 0.5);
    else
      on_time = at_slot(slot, value ? rises[p] : falls[p]);
    if (!on_time) fail($sformatf("%s %s at slot %0.3f", names[p], value ? "rose" : "fell", slot));
  endtask

  always @(pht or sample or drive or ph5 or ph1 or ph2 or ph3 or ph4 or dvalid or cmpclk) begin
    logic [PHASES-1:0] now;
    now = phase_bits();
    for (int p = 0; p < PHASES; p++)
      if (now[PHASES-1-p] !== last_bits[PHASES-1-p]) begin
        if (now[PHASES-1-p] === 1'b0) fall_ns[p] = $realtime;
        if (running) check_edge(p, now[PHASES-1-p]);
        if (rst_n === 1'b0 && $realtime - reset_ns > TOLERANCE_NS) fail($sformatf("%s moved in reset", names[p]));
      end
    last_bits = now;
  end

  always @(posedge dvalid) begin
    dvalid_rises++;
    dvalid_rise_ns = $realtime;
  end

  // BOOSTED PHASES HELD TOO LONG
  // Checked every quarter slot from the start, reset included, against the phase's own
  // window in the table.
  realtime rise_ns [PHASES];
  logic last_high [PHASES];

  always @(pht or sample or ph5 or ph1 or ph2 or ph3 or ph4) begin
    logic [PHASES-1:0] now;
    now = phase_bits();
    for (int p = 0; p < PHASES; p++)
      if (boosted[p] && now[PHASES-1-p] === 1'b1 && last_high[p] !== 1'b1) rise_ns[p] = $realtime;
    for (int p = 0; p < PHASES; p++) last_high[p] = now[PHASES-1-p];
  end

  initial begin
    for (int p = 0; p < PHASES; p++) last_high[p] = 1'b0;
    forever begin
      logic [PHASES-1:0] now;
      #(CLK_NS / 4);
      now = phase_bits();
      for (int p = 0; p < PHASES; p++)
        if (boosted[p]) begin
          checks++;
          if (now[PHASES-1-p] !== 1'b0
              && (now[PHASES-1-p] !== 1'b1 || $realtime - rise_ns[p] > (falls[p] - rises[p]) * CLK_NS + TOLERANCE_NS))
            fail($sformatf("%s high for longer than its window (rst_n %b)", names[p], rst_n));
        end
    end
  end

  // SWITCH ORDER
  // The top switch opens before the input switches, and the drivers float from before
  // the input switches close until after they have opened. Each is judged a moment
  // after the edge on the recorded fall times, so an edge shared with it fails.
  task automatic check_order(int earlier, logic expected, string message);
    realtime edge_ns = $realtime;
    logic [PHASES-1:0] now;
    #(TOLERANCE_NS / 2);
    now = phase_bits();
    checks++;
    if (now[PHASES-1-earlier] !== expected || !(fall_ns[earlier] < edge_ns - TOLERANCE_NS / 4))
      fail(message);
  endtask

  always @(negedge sample) if (running) check_order(0, 1'b0, "the input switches opened with the top switch on");
  always @(posedge sample) if (running) check_order(2, 1'b0, "the input switches closed with the drivers on");
  always @(posedge drive) if (running) check_order(1, 1'b0, "the drivers came on before the input switches opened");

  // GATED CLOCKS IN RESET
  // A gated clock may finish the pulse that was running when reset came, and must be
  // still after that.
  task automatic check_still(string name, logic value);
    if (rst_n !== 1'b0) return;
    checks++;
    if (value === 1'b1 || $realtime - reset_ns > CLK_NS / 2)
      fail($sformatf("gated clock %s moved to %b in reset", name, value));
  endtask

  always @(dut.strobe_clock) check_still("strobe_clock", dut.strobe_clock);
  always @(dut.sar_clock) check_still("sar_clock", dut.sar_clock);
  always @(dut.load_clock) check_still("load_clock", dut.load_clock);

  // CODES
  // Each code must equal the model's, and must agree with the quantizer input and residue of its
  // own conversion. The residue must be within half an LSB and the comparator's noise of minus
  // the comparator's offset, except where the converter overloads.
  localparam real RESIDUE_LIMIT_LSB = 0.5 + 4.0 * COMPARATOR_NOISE_V / LSB_V;
  localparam real MISMATCH_LIMIT_LSB = 0.25;     // step errors of the bits at 0.5 % unit mismatch
  localparam real REDUNDANT_RANGE_LSB = 15.5;    // decisions 4 to 0 alone
  int full_scale_codes = 0;
  int zero_codes = 0;
  int redundant_conversions = 0;
  int strobes = 0;

  always @(posedge cmpclk) begin
    if (strobes == `DECISIONS - 6 && (analog.top_voltage() > REDUNDANT_RANGE_LSB * LSB_V
                                      || analog.top_voltage() < -REDUNDANT_RANGE_LSB * LSB_V))
      redundant_conversions++;
    strobes++;
  end

  task automatic check_code();
    real residue_lsb = analog.residue_v / LSB_V;
    real decided_lsb = residue_lsb + COMPARATOR_OFFSET_V / LSB_V;
    real mismatch_lsb = analog.vx_v / LSB_V - (dout - 519.5) - residue_lsb;
    checks++;
    if (dout !== model_dout || analog.residue_v != model.analog.residue_v || analog.vx_v != model.analog.vx_v)
      fail($sformatf("conversion %0d: dout %0d, residue %f LSB, vx %f LSB; the model gives %0d, %f LSB, %f LSB",
                     conversion, dout, residue_lsb, analog.vx_v / LSB_V, model_dout,
                     model.analog.residue_v / LSB_V, model.analog.vx_v / LSB_V));
    checks++;
    if ((^dout === 1'bx) || mismatch_lsb > MISMATCH_LIMIT_LSB || mismatch_lsb < -MISMATCH_LIMIT_LSB)
      fail($sformatf("conversion %0d: dout %0d for vx %f LSB and residue %f LSB", conversion, dout,
                     analog.vx_v / LSB_V, residue_lsb));
    checks++;
    if (dout != 0 && dout != 1039 && (decided_lsb > RESIDUE_LIMIT_LSB || decided_lsb < -RESIDUE_LIMIT_LSB))
      fail($sformatf("conversion %0d: residue %f LSB", conversion, residue_lsb));
    for (int i = 0; i < 11; i++) begin
      checks++;
      if (pos[i] === neg[i]) fail($sformatf("conversion %0d: decision %0d pos %b neg %b", conversion, i, pos[i], neg[i]));
    end
    if (dout == 1039) full_scale_codes++;
    if (dout == 0) zero_codes++;
    checks++;
    if (strobes != `DECISIONS) fail($sformatf("conversion %0d: %0d strobes", conversion, strobes));
    strobes = 0;
  endtask

  task automatic check_dvalid();
    checks++;
    if (dvalid_rises != 1 || !at_slot(slot_of(dvalid_rise_ns), `DVALID_RISE))
      fail($sformatf("conversion %0d: %0d dvalid pulses, last at slot %0.3f", conversion, dvalid_rises,
                     slot_of(dvalid_rise_ns)));
    dvalid_rises = 0;
  endtask

  // RESET
  task automatic assert_reset();
    running = 1'b0;
    rst_n = 1'b0;
    reset_ns = $realtime;
    #1;
    check_reset_state();
  endtask

  // Checks run from the falling edge that releases reset, and slot 0 of the clearing
  // pass begins half a CLK later. The pass pulses only its own phases, strobes nothing,
  // changes no output and gives no DVALID.
  task automatic release_reset();
    logic [10:0] code_in_reset;
    @(negedge clk);
    rst_n = 1'b1;
    start_ns = $realtime + CLK_NS / 2;
    running = 1'b1;
    code_in_reset = dout;
    dvalid_rises = 0;
    #(CLK_NS / 2);
    for (int pass = 0; pass < `CLEARING_CONVERSIONS; pass++)
      for (int half = 0; half < 40; half++) begin
        #(CLK_NS / 4);
        check_phases(half / 2.0 + 0.25, 1'b1);
        expect_bit("dout held in the clearing pass", dout === code_in_reset, 1'b1);
        #(CLK_NS / 4);
      end
    checks++;
    if (dvalid_rises != 0) fail("dvalid pulsed in the clearing pass");
  endtask

  // CONVERSIONS
  // Levels are checked a quarter slot after each edge, so they never race the clock.
  logic [10:0] held_code;

  task automatic run_conversions(int count);
    held_code = dout;
    dvalid_rises = 0;
    for (int n = 0; n < count; n++) begin
      conversion++;
      strobes = 0;
      for (int half = 0; half < 40; half++) begin
        #(CLK_NS / 4);
        check_phases(half / 2.0 + 0.25, 1'b0);
        if (half < 38) expect_bit("dout held", dout === held_code, 1'b1);
        if (half == 38) begin
          check_code();
          held_code = dout;
        end
        if (half == 39) check_dvalid();
        #(CLK_NS / 4);
      end
    end
  endtask

  initial begin
    start_models();
    #0.2;
    assert_reset();
    #(2.5 * CLK_NS);
    check_reset_state();
    release_reset();
    run_conversions(6);

    // reset in the middle of a conversion, while CLK is high in a decision slot
    #(7.3 * CLK_NS);
    assert_reset();
    #(CLK_NS);
    check_reset_state();
    release_reset();
    run_conversions(CONVERSIONS - 6);

    // input coverage
    checks++;
    if (full_scale_codes == 0 || zero_codes == 0)
      fail($sformatf("codes 1039 and 0 came %0d and %0d times", full_scale_codes, zero_codes));
    checks++;
    if (redundant_conversions == 0) fail("no conversion needed the redundant decision");
    checks++;
    if (analog.samples != SAMPLES || model.analog.samples != SAMPLES)
      fail($sformatf("%0d and %0d inputs sampled, expected %0d", analog.samples, model.analog.samples, SAMPLES));

    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end
endmodule
