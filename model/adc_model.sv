// Real-number model of the converter's analog part around the controller.
// Each side's top plate is a floating node whose voltage moves by C dV / C_total when a
// bottom plate moves. The left and fine nodes are one node until the split opens, the
// residue amplifier then drives the fine node to eight times the left node's residue, and
// the fine search moves the fine node alone. Sampling distortion, offsets, noise and the
// held top plate's memory of the previous conversion come from the parameter file
// (+params=PATH), or from nominal values without it.
`timescale 1ns / 1ps

module adc_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       samp,
    input  logic       split,
    input  logic       amp,
    input  logic       cmp_en,
    input  logic [9:0] up,
    input  logic [9:0] dn,
    output logic       cmp
);

  localparam int MAX_ENTRIES = 256;
  localparam real UNIT = 6.32e-15;

  // parameter table, from the file or nominal
  string  entry_name  [0:MAX_ENTRIES-1];
  real    entry_value [0:MAX_ENTRIES-1];
  int     entry_count = 0;
  string  params_path = "";

  // array and switches, index 0 is the p side and 1 the n side
  real c_group [0:1][0:9];
  real c_dum [0:1], c_fd [0:1], c_fb [0:1], c_left [0:1], c_fine [0:1];
  real sw_k0 [0:1], sw_k1 [0:1], sw_k2 [0:1], sw_k3 [0:1];
  real top_k0 [0:1], top_k1 [0:1], top_k2 [0:1], top_k3 [0:1];
  real c_left_total [0:1], c_fine_total [0:1];

  real vref, vcm, temp_k, sw_fin;
  real amp_gain, amp_gain3, amp_offset_v, amp_settle;
  real cmp_offset_v, cmp_noise_v;
  real noise_sample_v, noise_split_v, noise_amp_v, noise_reset_v;
  real memory;

  real full_scale, lsb;
  bit  ready = 0;

  int  seed = 1;
  bit  noise_on = 1;

  // node state
  real v_left [0:1], v_fine [0:1];
  real v_previous [0:1], v_raw [0:1], v_raw_previous [0:1];
  real v_bottom [0:1][0:9];
  real residue, amp_noise;
  logic samp_was = 1'b0, split_was = 1'b0, amp_was = 1'b0;
  logic [9:0] up_was = '0, dn_was = '0;

  function automatic string side_name(int side);
    return side == 0 ? "p" : "n";
  endfunction

  // parameter file

  task automatic add_entry(input string name, input real value);
    for (int k = 0; k < entry_count; k++)
      if (entry_name[k] == name)
        $fatal(1, "adc_model: %s is given twice in %s", name, params_path);
    if (entry_count == MAX_ENTRIES)
      $fatal(1, "adc_model: more than %0d entries in %s", MAX_ENTRIES, params_path);
    entry_name[entry_count]  = name;
    entry_value[entry_count] = value;
    entry_count++;
  endtask

  function automatic real lookup(input string name);
    for (int k = 0; k < entry_count; k++)
      if (entry_name[k] == name)
        return entry_value[k];
    $fatal(1, "adc_model: %s has no %s", params_path, name);
    return 0.0;
  endfunction

  task automatic read_file(input string path);
    int    fd, count;
    string line, name, rest;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "adc_model: cannot open %s", path);
    while ($fgets(line, fd) != 0) begin
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0)
            line = "";
          else
            line = line.substr(0, i - 1);
          break;
        end
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0)
        continue;
      if (count != 2)
        $fatal(1, "adc_model: cannot read line '%s' of %s", line, path);
      add_entry(name, value);
    end
    $fclose(fd);
  endtask

  // drawn trim with the extracted wiring and block loads of the top-plate account
  task automatic load_nominal;
    real units [0:9] = '{1, 2, 4, 8, 3, 6, 12, 24, 48, 96};

    for (int side = 0; side < 2; side++) begin
      for (int i = 0; i < 10; i++)
        add_entry($sformatf("c_b%0d_%s", i, side_name(side)), units[i] * UNIT);
      add_entry({"c_dum_", side_name(side)}, 7 * UNIT);
      add_entry({"c_fd_", side_name(side)}, 16 * UNIT);
      add_entry({"c_fb_", side_name(side)}, 21 * UNIT);
      add_entry({"c_left_", side_name(side)}, 126e-15 + 30e-15);
      add_entry({"c_fine_", side_name(side)}, 62e-15 + 68e-15);
      add_entry({"sw_k0_", side_name(side)}, 0.0);
      add_entry({"sw_k1_", side_name(side)}, 1.0);
      add_entry({"sw_k2_", side_name(side)}, 0.0);
      add_entry({"sw_k3_", side_name(side)}, 0.0);
      add_entry({"top_k0_", side_name(side)}, 0.0);
      add_entry({"top_k1_", side_name(side)}, 1.0);
      add_entry({"top_k2_", side_name(side)}, 0.0);
      add_entry({"top_k3_", side_name(side)}, 0.0);
    end
    add_entry("vref", 1.0);
    add_entry("vcm", 0.5);
    add_entry("temp_k", 300.15);
    add_entry("sw_fin", 0.0);
    add_entry("amp_gain", 8.0);
    add_entry("amp_gain3", 0.0);
    add_entry("amp_offset_v", 0.0);
    add_entry("amp_settle", 0.0);
    add_entry("cmp_offset_v", 0.0);
    add_entry("cmp_noise_v", 0.25e-3);
    add_entry("noise_sample_v", 83e-6);
    add_entry("noise_split_v", 58e-6);
    add_entry("noise_amp_v", 70e-6);
    add_entry("noise_reset_v", 50e-6);
    add_entry("memory", 0.0);
  endtask

  // Full scale is 64 coarse LSB, and the six coarse steps add up to 31.5 of them.
  function automatic real coarse_step(int i);
    return vref / 2.0 * (c_group[0][i] / (c_left_total[0] + c_fine_total[0])
                       + c_group[1][i] / (c_left_total[1] + c_fine_total[1]));
  endfunction

  // settings
  initial begin
    real coarse_sum, fine_lsb;

    if ($value$plusargs("params=%s", params_path))
      read_file(params_path);
    else begin
      params_path = "nominal values";
      load_nominal();
    end
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("noise=%d", noise_on))
      noise_on = 1;

    for (int side = 0; side < 2; side++) begin
      for (int i = 0; i < 10; i++)
        c_group[side][i] = lookup($sformatf("c_b%0d_%s", i, side_name(side)));
      c_dum[side]  = lookup({"c_dum_", side_name(side)});
      c_fd[side]   = lookup({"c_fd_", side_name(side)});
      c_fb[side]   = lookup({"c_fb_", side_name(side)});
      c_left[side] = lookup({"c_left_", side_name(side)});
      c_fine[side] = lookup({"c_fine_", side_name(side)});
      sw_k0[side]  = lookup({"sw_k0_", side_name(side)});
      sw_k1[side]  = lookup({"sw_k1_", side_name(side)});
      sw_k2[side]  = lookup({"sw_k2_", side_name(side)});
      sw_k3[side]  = lookup({"sw_k3_", side_name(side)});
      top_k0[side] = lookup({"top_k0_", side_name(side)});
      top_k1[side] = lookup({"top_k1_", side_name(side)});
      top_k2[side] = lookup({"top_k2_", side_name(side)});
      top_k3[side] = lookup({"top_k3_", side_name(side)});
    end
    vref           = lookup("vref");
    vcm            = lookup("vcm");
    temp_k         = lookup("temp_k");
    sw_fin         = lookup("sw_fin");
    amp_gain       = lookup("amp_gain");
    amp_gain3      = lookup("amp_gain3");
    amp_offset_v   = lookup("amp_offset_v");
    amp_settle     = lookup("amp_settle");
    cmp_offset_v   = lookup("cmp_offset_v");
    cmp_noise_v    = lookup("cmp_noise_v");
    noise_sample_v = lookup("noise_sample_v");
    noise_split_v  = lookup("noise_split_v");
    noise_amp_v    = lookup("noise_amp_v");
    noise_reset_v  = lookup("noise_reset_v");
    memory         = lookup("memory");

    // node totals
    for (int side = 0; side < 2; side++) begin
      c_left_total[side] = c_group[side][9] + c_group[side][8] + c_dum[side] + c_left[side];
      c_fine_total[side] = c_fd[side] + c_fine[side];
      for (int i = 0; i < 8; i++)
        c_fine_total[side] += c_group[side][i];
      for (int i = 0; i < 10; i++)
        v_bottom[side][i] = vcm;
      v_left[side] = vcm;
      v_fine[side] = vcm;
      v_previous[side] = vcm;
      v_raw[side] = vcm;
      v_raw_previous[side] = vcm;
    end

    coarse_sum = 0.0;
    for (int i = 4; i < 10; i++)
      coarse_sum += coarse_step(i);
    full_scale = coarse_sum * 128.0 / 63.0 / ((sw_k1[0] + sw_k1[1]) / 2.0);
    lsb = full_scale / 1024.0;

    // CF0's step on the fine node, referred to the input, over the LSB (1 when matched)
    fine_lsb = vref / 2.0 * (c_group[0][0] / c_fine_total[0] + c_group[1][0] / c_fine_total[1])
             / amp_gain / ((sw_k1[0] + sw_k1[1]) / 2.0) / lsb;

    $display("adc_model: params %s", params_path);
    $display("adc_model: full_scale_v %.6f", full_scale);
    $display("adc_model: lsb_v %.6e", lsb);
    $display("adc_model: fine_lsb_ratio %.5f", fine_lsb);
    $display("adc_model: left_over_fb %.4f %.4f", c_left_total[0] / c_fb[0], c_left_total[1] / c_fb[1]);
    $display("adc_model: amp_settle %.3e", amp_settle);
    $display("adc_model: memory %.4e", memory);
    $display("adc_model: temp_k %.2f sw_fin %.4e", temp_k, sw_fin);
    $display("adc_model: seed %0d noise %0d", seed, noise_on);
    ready = 1;
  end

  // Gaussian sample of the given rms, zero with +noise=0
  function automatic real gaussian(input real rms);
    if (!noise_on || rms == 0.0)
      return 0.0;
    return rms * $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // sampling switch: v_top - vcm = k0 + k1 x + k2 x^2 + k3 x^3
  function automatic real tracked(int side);
    real x;
    x = (side == 0 ? vinp : vinn) - vcm;
    return vcm + sw_k0[side] + sw_k1[side] * x + sw_k2[side] * x * x + sw_k3[side] * x * x * x;
  endfunction

  // The raw plate before any capacitor moves still holds the junctions' charge, which the
  // equivalent sample above has folded in. It is kept only for the testbench's printout.
  function automatic real raw_top(int side);
    real x;
    x = (side == 0 ? vinp : vinn) - vcm;
    return vcm + top_k0[side] + top_k1[side] * x + top_k2[side] * x * x + top_k3[side] * x * x * x;
  endfunction

  // differential raw top plate as held, for the testbench
  function automatic real held_top();
    return v_raw[0] - v_raw[1];
  endfunction

  // residue amplifier, input referred to the left node
  task automatic drive_fine;
    real x, out;
    x = residue + amp_offset_v + amp_noise;
    out = amp_gain * (x + amp_gain3 * x * x * x);
    v_fine[0] = vcm + out / 2.0;
    v_fine[1] = vcm - out / 2.0;
  endtask

  task automatic move_plates;
    real target, step, left_charge, fine_charge;
    logic [9:0] moved;

    // only the bits whose controls changed move, and most calls move one or none
    moved = (up ^ up_was) | (dn ^ dn_was);
    up_was = up;
    dn_was = dn;
    if (|(up & dn))
      $fatal(1, "adc_model: up and dn both asserted (%b, %b) at %t", up, dn, $time);
    if (moved == '0)
      return;

    for (int side = 0; side < 2; side++) begin
      left_charge = 0.0;
      fine_charge = 0.0;
      for (int i = 0; i < 10; i++) begin
        if (!moved[i])
          continue;
        if (up[i])
          target = side == 0 ? vref : 0.0;
        else if (dn[i])
          target = side == 0 ? 0.0 : vref;
        else
          target = vcm;
        step = target - v_bottom[side][i];
        v_bottom[side][i] = target;
        if (i >= 8)
          left_charge += c_group[side][i] * step;
        else
          fine_charge += c_group[side][i] * step;
      end

      if (samp)
        continue;
      if (split) begin
        step = (left_charge + fine_charge) / (c_left_total[side] + c_fine_total[side]);
        v_left[side] += step;
        v_fine[side] += step;
      end else begin
        v_left[side] += left_charge / c_left_total[side];
        if (!amp)
          v_fine[side] += fine_charge / c_fine_total[side];
      end
    end

    // the summing node takes a left-plate move into the residue while SW1 is closed
    if (amp && !split) begin
      residue = v_left[0] - v_left[1];
      drive_fine();
    end
  endtask

  // Switch phases and plate moves are taken in one process, after #0, so that the split
  // and amp edges of falling edge 8 are handled in this order whichever Icarus updates first.
  always @(samp or split or amp or up or dn or vinp or vinn) begin
    real noise;
    #0;
    wait (ready);

    // The held plate keeps a fraction of the step from the previous sample, as the
    // transistors' plate does once the preamplifier turns on against it.
    if (samp_was && !samp) begin
      noise = gaussian(noise_sample_v);
      for (int side = 0; side < 2; side++) begin
        real now;
        now = tracked(side);
        v_left[side] = now + memory * (v_previous[side] - now);
        v_previous[side] = now;
        now = raw_top(side);
        v_raw[side] = now + memory * (v_raw_previous[side] - now);
        v_raw_previous[side] = now;
      end
      v_left[0] += noise / 2.0;
      v_left[1] -= noise / 2.0;
      v_raw[0] += noise / 2.0;
      v_raw[1] -= noise / 2.0;
      v_fine[0] = v_left[0];
      v_fine[1] = v_left[1];
    end

    // split kT/C, kept on the left node because the amplifier overwrites the fine node
    if (split_was && !split) begin
      noise = gaussian(noise_split_v);
      v_left[0] += noise / 2.0;
      v_left[1] -= noise / 2.0;
    end

    if (amp && !split && !(amp_was && !split_was)) begin
      residue = v_left[0] - v_left[1];
      amp_noise = gaussian(noise_amp_v) + gaussian(noise_reset_v);
      drive_fine();
    end

    move_plates();

    if (samp)
      for (int side = 0; side < 2; side++) begin
        v_left[side] = tracked(side);
        v_fine[side] = v_left[side];
      end

    samp_was  = samp;
    split_was = split;
    amp_was   = amp;
  end

  // comparator on the fine node
  initial cmp = 1'b0;

  always @(negedge clk)
    if (cmp_en)
      cmp <= v_fine[0] - v_fine[1] + cmp_offset_v + gaussian(cmp_noise_v) > 0.0;

endmodule
