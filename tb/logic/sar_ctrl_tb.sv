// Self-checking bench of the controller around the real-number model of the converter
`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 12.5;
  localparam real VCM = 0.5;
  localparam int REPORTED = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       samp, split, amp, cmp_en, cmp, valid;
  logic [9:0] up, dn, code;
  real        vinp = VCM, vinn = VCM;
  real        level = 0.0;

  sar_ctrl dut (
      .clk, .rst_n, .cmp, .samp, .split, .amp, .cmp_en, .up, .dn, .code, .valid
  );

  adc_model analog (
      .vinp, .vinn, .clk, .samp, .split, .amp, .cmp_en, .up, .dn, .cmp
  );

  always #(PERIOD / 2.0) clk = !clk;

  // differential input around VCM
  always @(level) begin
    vinp = VCM + level / 2.0;
    vinn = VCM - level / 2.0;
  end

  // failure count and reference state
  int         failures = 0;
  int         checks = 0;
  int         cycle = 0;
  logic [5:0] coarse_seen;
  logic [4:0] fine_seen;
  logic [9:0] up_wanted = '0, dn_wanted = '0, code_wanted = '0;
  logic       valid_wanted = 1'b0;

  task automatic expect_bits(input string name, input logic [9:0] actual, input logic [9:0] wanted);
    checks++;
    if (actual !== wanted) begin
      failures++;
      if (failures <= REPORTED)
        $display("FAIL %.2f ns: %s = %b, expected %b (cycle %0d, %s)", $realtime, name, actual,
                 wanted, cycle, clk ? "high" : "low");
    end
  endtask

  // code with the overlap removed, clipped
  function automatic logic [9:0] overlap_code(input logic [5:0] coarse, input logic [4:0] fine);
    int value;
    value = 16 * int'(coarse) + int'(fine) - 8;
    if (value < 0) value = 0;
    if (value > 1023) value = 1023;
    return value[9:0];
  endfunction

  task automatic take_decision(input logic decision);
    checks++;
    if (decision !== 1'b0 && decision !== 1'b1) begin
      failures++;
      if (failures <= REPORTED)
        $display("FAIL %.2f ns: comparator decision unknown in cycle %0d", $realtime, cycle);
    end
  endtask

  // reference sequencer, from the timing table and the decisions the controller got
  always @(posedge clk) begin
    if (rst_n) begin
      valid_wanted = 1'b0;
      if (cycle >= 2 && cycle <= 7) begin
        take_decision(cmp);
        coarse_seen[7 - cycle] = cmp;
        up_wanted[11 - cycle]  = !cmp;
        dn_wanted[11 - cycle]  = cmp;
      end
      if (cycle >= 11 && cycle <= 14) begin
        take_decision(cmp);
        fine_seen[15 - cycle] = cmp;
        up_wanted[14 - cycle] = !cmp;
        dn_wanted[14 - cycle] = cmp;
      end
      if (cycle == 15) begin
        take_decision(cmp);
        fine_seen[0] = cmp;
        up_wanted    = '0;
        dn_wanted    = '0;
        valid_wanted = 1'b1;
        code_wanted  = overlap_code(coarse_seen, fine_seen);
      end
      cycle = (cycle + 1) % 16;
    end
  end

  always @(negedge rst_n) begin
    cycle        = 0;
    up_wanted    = '0;
    dn_wanted    = '0;
    code_wanted  = '0;
    valid_wanted = 1'b0;
  end

  // phase sequence, both halves of every cycle
  task automatic check_outputs();
    logic high;
    high = clk;
    expect_bits("samp", samp, cycle <= 1);
    expect_bits("split", split, high ? cycle <= 8 : cycle <= 7);
    expect_bits("amp", amp, high ? cycle >= 9 && cycle <= 10 : cycle >= 8 && cycle <= 10);
    expect_bits("cmp_en", cmp_en, (cycle >= 2 && cycle <= 7) || cycle >= 11);
    expect_bits("up", up, up_wanted);
    expect_bits("dn", dn, dn_wanted);
    expect_bits("valid", valid, valid_wanted);
    expect_bits("code", code, code_wanted);
    expect_bits("up and dn apart", up & dn, '0);
  endtask

  // just after each edge and late in each half
  always @(clk) begin
    #0.5 check_outputs();
    #5.25 check_outputs();
  end

  // conversions
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic next_code(output int result);
    int edges;
    edges = 0;
    do begin
      @(posedge clk);
      #0.5 edges++;
    end while (valid !== 1'b1 && edges < 20);
    checks++;
    if (valid !== 1'b1) begin
      failures++;
      $display("FAIL %.2f ns: no valid code within 20 cycles", $realtime);
      result = -1;
    end else
      result = int'(code);
  endtask

  // The level changes while sampling is off, so the next frame samples exactly one level.
  task automatic convert(input real differential, output int result);
    wait (samp === 1'b0);
    level = differential;
    @(negedge samp);
    next_code(result);
  endtask

  task automatic expect_code(input string what, input int actual, input int low, input int high);
    checks++;
    if (actual < low || actual > high) begin
      failures++;
      if (failures <= REPORTED)
        $display("FAIL %.2f ns: %s gave code %0d, expected %0d to %0d", $realtime, what, actual,
                 low, high);
    end
  endtask

  // Reset asserted between edges: outputs return at once and stay while the clock runs.
  task automatic reset_for(input real duration);
    rst_n = 1'b0;
    #0.2 check_outputs();
    #(duration) rst_n = 1'b1;
  endtask

  // stimulus
  localparam int RAMP_STEPS = 41;
  localparam int RANDOM_LEVELS = 40;
  int   seed = 1;
  int   ramp_codes[RAMP_STEPS];
  int   result, before_reset, reset_at;
  real  ramp_level;
  int   reset_cycle[3] = '{4, 9, 13};
  real  reset_offset[3] = '{0.3, 0.7, 0.3};

  initial begin
    #(3.3 * PERIOD) rst_n = 1'b1;
    wait_cycles(20);

    // ramp inside the range: codes rise with the input
    for (int step = 0; step < RAMP_STEPS; step++) begin
      ramp_level = -0.64 + 1.28 * step / (RAMP_STEPS - 1);
      convert(ramp_level, ramp_codes[step]);
      if (step > 0)
        expect_code($sformatf("ramp level %.3f V", ramp_level), ramp_codes[step],
                    ramp_codes[step - 1] + 1, 1023);
    end

    // random levels over the range, for the arithmetic
    for (int index = 0; index < RANDOM_LEVELS; index++)
      convert($dist_uniform(seed, -680, 680) / 1000.0, result);

    // over-range at both ends
    convert(0.75, result);
    expect_code("over-range +0.75 V", result, 1023, 1023);
    convert(1.0, result);
    expect_code("over-range +1.0 V", result, 1023, 1023);
    convert(-0.75, result);
    expect_code("over-range -0.75 V", result, 0, 0);
    convert(-1.0, result);
    expect_code("over-range -1.0 V", result, 0, 0);

    // reset in the coarse, amplify and fine phases; the first frame after it sees the same level
    for (int phase = 0; phase < 3; phase++) begin
      convert(0.2137 - 0.1 * phase, before_reset);
      reset_at = reset_cycle[phase];
      wait (cycle == reset_at);
      #(reset_offset[phase] * PERIOD) reset_for(90.0);
      next_code(result);
      expect_code($sformatf("first conversion after a reset in cycle %0d", reset_cycle[phase]),
                  result, before_reset - 1, before_reset + 1);
    end

    wait_cycles(20);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("watchdog: the bench did not finish");
    $fatal(1);
  end

endmodule
