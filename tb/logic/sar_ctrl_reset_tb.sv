// Reset test of the controller: no output may be unknown once reset is asserted
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real PERIOD = 12.5;
  localparam int REPORTED = 20;

  logic clk = 1'b0;
  logic rst_n = 1'bx;

  always #(PERIOD / 2.0) clk = !clk;

  // Comparator policies
  // cmp comes from the comparator's latch, which powers up in an unknown state and then
  // holds its last decision. So we hold it unknown until the comparator first fires and
  // random (seed 1) after that, and we also tie it low. With cmp unknown throughout, every
  // decision is unknown by construction, so that instance counts only the sequencing outputs.
  logic cmp_low = 1'b0;
  logic cmp_fired = 1'bx;
  logic cmp_unknown = 1'bx;
  int   seed = 1;

  logic       samp[3], split[3], amp[3], cmp_en[3], valid[3];
  logic [9:0] up[3], dn[3], code[3];

  sar_ctrl held_low (
      .clk, .rst_n, .cmp(cmp_low), .samp(samp[0]), .split(split[0]), .amp(amp[0]),
      .cmp_en(cmp_en[0]), .up(up[0]), .dn(dn[0]), .code(code[0]), .valid(valid[0])
  );

  sar_ctrl fired (
      .clk, .rst_n, .cmp(cmp_fired), .samp(samp[1]), .split(split[1]), .amp(amp[1]),
      .cmp_en(cmp_en[1]), .up(up[1]), .dn(dn[1]), .code(code[1]), .valid(valid[1])
  );

  sar_ctrl unknown (
      .clk, .rst_n, .cmp(cmp_unknown), .samp(samp[2]), .split(split[2]), .amp(amp[2]),
      .cmp_en(cmp_en[2]), .up(up[2]), .dn(dn[2]), .code(code[2]), .valid(valid[2])
  );

  always @(negedge clk)
    if (cmp_en[1] === 1'b1) cmp_fired = $random(seed);

  // unknown output bits
  int unknown_outputs = 0;
  int instants = 0;

  function automatic int unknown_bits(input logic [34:0] outputs);
    int count = 0;
    foreach (outputs[bit_index])
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic count_unknown();
    int found;
    instants++;
    for (int index = 0; index < 3; index++) begin
      if (index < 2)
        found = unknown_bits({samp[index], split[index], amp[index], cmp_en[index], valid[index],
                              up[index], dn[index], code[index]});
      else
        found = unknown_bits({30'b0, samp[index], split[index], amp[index], cmp_en[index],
                              valid[index]});
      if (found > 0 && unknown_outputs < REPORTED)
        $display("UNKNOWN %.2f ns: %0d output bits of instance %0d", $realtime, found, index);
      unknown_outputs += found;
    end
  endtask

  // power-up, reset while the clock runs, two frames after it
  initial begin
    #1 rst_n = 1'b0;
    #0.5 count_unknown();
    repeat (6) @(clk) #1 count_unknown();
    @(negedge clk) #2 rst_n = 1'b1;
    repeat (64) @(clk) #1 count_unknown();
    $display("instants = %0d", instants);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
