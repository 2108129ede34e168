// Converter testbench for Icarus: the controller's RTL around the real-number model
`timescale 1ns / 1ps

module converter_tb;

  localparam real CLOCK_PERIOD = 12.5;
  localparam real HELD_READ = 11.5;  // after the sampling edge, 1 ns before CC5 moves
  localparam real TWO_PI = 6.283185307179586;
  localparam int  MAX_LEVELS = 65536;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp, samp, split, amp, cmp_en, valid;
  logic [9:0] up, dn, code;
  real        vinp, vinn;

  sar_ctrl controller (
      .clk   (clk),
      .rst_n (rst_n),
      .cmp   (cmp),
      .samp  (samp),
      .split (split),
      .amp   (amp),
      .cmp_en(cmp_en),
      .up    (up),
      .dn    (dn),
      .code  (code),
      .valid (valid)
  );

  adc_model analog (
      .vinp  (vinp),
      .vinn  (vinn),
      .clk   (clk),
      .samp  (samp),
      .split (split),
      .amp   (amp),
      .cmp_en(cmp_en),
      .up    (up),
      .dn    (dn),
      .cmp   (cmp)
  );

  always #(CLOCK_PERIOD / 2.0) clk = !clk;

  real   levels [0:MAX_LEVELS-1];
  int    count;
  string levels_path, codes_path;
  bit    sine_mode;
  real   amplitude, amplitude_dbfs;
  int    cycles, points;
  bit    running = 1'b0;

  function automatic int common_divisor(int a, int b);
    while (b != 0) begin
      int r = a % b;
      a = b;
      b = r;
    end
    return a;
  endfunction

  task automatic read_levels(input string path);
    int    fd, found;
    string line, rest;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "converter_tb: cannot open %s", path);
    count = 0;
    while ($fgets(line, fd) != 0) begin
      found = $sscanf(line, "%f %s", value, rest);
      if (found <= 0)
        continue;
      if (found != 1)
        $fatal(1, "converter_tb: cannot read line '%s' of %s", line, path);
      if (count == MAX_LEVELS)
        $fatal(1, "converter_tb: more than %0d levels in %s", MAX_LEVELS, path);
      levels[count] = value;
      count++;
    end
    $fclose(fd);
    if (count == 0)
      $fatal(1, "converter_tb: no levels in %s", path);
  endtask

  task automatic set_input(input real level);
    vinp = analog.vcm + level / 2.0;
    vinn = analog.vcm - level / 2.0;
  endtask

  initial begin
    int  fd;
    real sampled, held;

    vinp = 0.0;
    vinn = 0.0;

    // stimulus
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "converter_tb: +codes=FILE is missing");
    sine_mode = $test$plusargs("sine");
    if (sine_mode == $value$plusargs("levels=%s", levels_path))
      $fatal(1, "converter_tb: give exactly one of +levels=FILE and +sine");

    wait (analog.ready);

    if (sine_mode) begin
      if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("points=%d", points))
        $fatal(1, "converter_tb: +sine needs +cycles=M and +points=N");
      if (points < 16 || points > MAX_LEVELS)
        $fatal(1, "converter_tb: +points=%0d is outside 16 to %0d", points, MAX_LEVELS);
      if (cycles < 1 || 2 * cycles >= points || cycles % 2 == 0 || common_divisor(cycles, points) != 1)
        $fatal(1, "converter_tb: +cycles=%0d must be odd, below N/2 and prime to N=%0d", cycles, points);
      if ($value$plusargs("amplitude=%f", amplitude))
        amplitude_dbfs = 20.0 * $log10(2.0 * amplitude / analog.full_scale);
      else if ($value$plusargs("amplitude_dbfs=%f", amplitude_dbfs))
        amplitude = analog.full_scale / 2.0 * 10.0 ** (amplitude_dbfs / 20.0);
      else
        $fatal(1, "converter_tb: +sine needs +amplitude=V or +amplitude_dbfs=D");
      count = points;
      for (int k = 0; k < count; k++)
        levels[k] = amplitude * $sin(TWO_PI * cycles * k / points);
      $display("converter_tb: amplitude_v %.6f", amplitude);
      $display("converter_tb: amplitude_dbfs %.3f", amplitude_dbfs);
      $display("converter_tb: sine %0d cycles in %0d points", cycles, points);
    end else begin
      read_levels(levels_path);
      $display("converter_tb: levels %0d from %s", count, levels_path);
    end

    fd = $fopen(codes_path, "w");
    if (fd == 0)
      $fatal(1, "converter_tb: cannot write %s", codes_path);

    // The controller leaves reset at the start of its sampling phase, so the first frame
    // is a whole conversion and none is dropped.
    set_input(levels[0]);
    repeat (4) @(negedge clk);
    running = 1'b1;
    rst_n = 1'b1;

    // The input moves 1 ns after sampling ends, so each conversion sees exactly one level.
    for (int k = 0; k < count; k++) begin
      @(negedge samp);
      sampled = vinp - vinn;
      #1;
      if (k + 1 < count)
        set_input(levels[k + 1]);
      #(HELD_READ - 1.0);
      held = analog.held_top();

      @(posedge valid);
      @(negedge clk);
      if (^code === 1'bx)
        $fatal(1, "converter_tb: unknown code at conversion %0d", k);
      $fdisplay(fd, "%.9e %0d %.9e", sampled, code, held);
    end

    $fclose(fd);
    $display("converter_tb: codes %0d to %s", count, codes_path);
    $finish;
  end

  // a frame that never ends stops the run
  initial begin
    wait (running);
    #((count + 4) * 16 * CLOCK_PERIOD);
    $fatal(1, "converter_tb: %0d conversions did not finish in time", count);
  end

endmodule
