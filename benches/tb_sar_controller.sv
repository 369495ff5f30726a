// Self-checking testbench of the controller against the conversion timing table.
`timescale 1ns/1ps
module tb_sar_controller;

  localparam real CLK_NS = 20.0;
  localparam int CONVERSIONS = 12;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmpp = 1'b0;
  logic cmpn = 1'b0;
  logic sample, ph1, ph2, ph3, ph4, ph5, cmpclk, dvalid;
  logic [10:0] pos, neg, dout;

  sar_controller dut (.*);

  always #(CLK_NS / 2) clk = ~clk;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;

  // INPUTS IN LSB AT THE TOP PLATES
  real inputs [CONVERSIONS] = '{0.2, 519.4, -519.4, 100.3, -100.3, 0.6, -0.6, 255.7, -256.7, 7.9, -8.1, 300.2};
  real weights [11] = '{0.5, 1, 2, 4, 8, 8, 16, 32, 64, 128, 256};
  int conversion = -1;
  real start_ns = 0.0;

  // BEHAVIOURAL COMPARATOR ON A REAL-NUMBER CDAC
  function automatic real residue(real vin);
    real vx = vin;
    for (int i = 0; i < 11; i++) begin
      if (pos[i]) vx -= weights[i];
      if (neg[i]) vx += weights[i];
    end
    return vx;
  endfunction

  always @(posedge cmpclk) begin
    #1;
    cmpp = residue(inputs[conversion]) > 0.0;
    cmpn = ~cmpp;
  end

  // EXPECTED PHASES
  function automatic logic in_window(real slot, real low, real high);
    return slot >= low && slot < high;
  endfunction

  task automatic expect_bit(string name, logic value, logic expected);
    checks++;
    if (value !== expected) begin
      if (value === 1'bx || value === 1'bz) unknowns++;
      failures++;
      if (failures < 20) $display("FAIL %0t ns: %s is %b, expected %b", $time, name, value, expected);
    end
  endtask

  task automatic check_phases(real slot);
    expect_bit("sample", sample, in_window(slot, 0.0, 2.5));
    expect_bit("ph5", ph5, in_window(slot, 3.0, 3.5));
    expect_bit("ph1", ph1, in_window(slot, 4.0, 5.0));
    expect_bit("ph2", ph2, in_window(slot, 5.5, 7.0));
    expect_bit("ph3", ph3, in_window(slot, 7.5, 9.0));
    expect_bit("ph4", ph4, in_window(slot, 16.0, 19.0));
    expect_bit("dvalid", dvalid, in_window(slot, 19.0, 20.0));
    expect_bit("cmpclk", cmpclk, slot >= 4.0 && slot < 15.0 && (slot - $floor(slot)) < 0.5);
  endtask

  task automatic check_reset_state();
    expect_bit("sample", sample, 1'b0);
    expect_bit("ph1", ph1, 1'b0);
    expect_bit("ph2", ph2, 1'b0);
    expect_bit("ph3", ph3, 1'b0);
    expect_bit("ph4", ph4, 1'b0);
    expect_bit("ph5", ph5, 1'b0);
    expect_bit("cmpclk", cmpclk, 1'b0);
    expect_bit("dvalid", dvalid, 1'b0);
    for (int i = 0; i < 11; i++) begin
      expect_bit($sformatf("pos[%0d]", i), pos[i], 1'b0);
      expect_bit($sformatf("neg[%0d]", i), neg[i], 1'b0);
      expect_bit($sformatf("dout[%0d]", i), dout[i], 1'b0);
    end
  endtask

  task automatic check_code(real vin);
    real left = residue(vin);
    checks++;
    if (left > 0.5 || left < -0.5) begin
      failures++;
      $display("FAIL conversion %0d: residue %f LSB", conversion, left);
    end
    checks++;
    if ((dout === 11'bx) || (vin - (dout - 519.5) > 0.5) || (vin - (dout - 519.5) < -0.5)) begin
      failures++;
      $display("FAIL conversion %0d: dout %0d for %f LSB", conversion, dout, vin);
    end
    for (int i = 0; i < 11; i++) begin
      checks++;
      if (pos[i] === neg[i]) begin
        failures++;
        $display("FAIL conversion %0d: decision %0d pos %b neg %b", conversion, i, pos[i], neg[i]);
      end
    end
  endtask

  // CONVERSIONS
  // Checks fall a quarter slot after each edge, so they never race the clock.
  logic [10:0] held_code;

  task automatic run_conversions(int count);
    @(posedge clk);
    held_code = dout;
    for (int n = 0; n < count; n++) begin
      conversion++;
      for (int half = 0; half < 40; half++) begin
        #(CLK_NS / 4);
        check_phases(half / 2.0 + 0.25);
        if (half < 38) expect_bit("dout held", dout === held_code, 1'b1);
        if (half == 38) begin
          check_code(inputs[conversion]);
          held_code = dout;
        end
        #(CLK_NS / 4);
      end
    end
  endtask

  initial begin
    #0.2;
    rst_n = 1'b0;
    #1;
    check_reset_state();
    #(2.5 * CLK_NS);
    check_reset_state();
    @(negedge clk);
    rst_n = 1'b1;
    run_conversions(6);

    // reset in the middle of a conversion
    #(7.3 * CLK_NS);
    rst_n = 1'b0;
    #1;
    check_reset_state();
    #(CLK_NS);
    check_reset_state();
    @(negedge clk);
    rst_n = 1'b1;
    run_conversions(CONVERSIONS - 6);

    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end
endmodule
