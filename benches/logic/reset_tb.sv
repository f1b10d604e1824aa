// Reset test of pll_ctrl

`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        checking = 1'b0;
  logic        sweeping = 1'b1;
  logic [3:0]  reg_addr = 4'd0;

  logic [15:0] reg_rdata;
  logic [5:0]  replica_trim;
  logic        replica_clear;
  logic        bias_en, precharge, pump_hold, guard_arm, mod_slew, mod_hold, force_pll;
  logic        lock, ref_lost, cal_fail;
  logic [2:0]  icode, band;
  logic [4:0]  ratio;
  logic [14:0] mod_code;
  logic [1:0]  mod_phase;
  logic [1:0]  clk_sel;

  integer      unknown [0:19];
  integer      failures;
  integer      table_reads = 0;
  integer      table_nonzero = 0;

  pll_ctrl u_dut (
    .ref_clk_i       (ref_clk),
    .fb_clk_i        (fb_clk),
    .rst_ni          (rst_n),
    .reg_we_i        (1'b0),
    .reg_addr_i      (reg_addr),
    .reg_wdata_i     (16'd0),
    .reg_rdata_o     (reg_rdata),
    .replica_err_i   (1'b0),
    .replica_trim_o  (replica_trim),
    .replica_clear_o (replica_clear),
    .bias_en_o       (bias_en),
    .precharge_o     (precharge),
    .pump_hold_o     (pump_hold),
    .guard_arm_o     (guard_arm),
    .icode_o         (icode),
    .band_o          (band),
    .ratio_o         (ratio),
    .mod_code_o      (mod_code),
    .mod_phase_o     (mod_phase),
    .mod_slew_o      (mod_slew),
    .mod_hold_o      (mod_hold),
    .clk_sel_o       (clk_sel),
    .force_pll_o     (force_pll),
    .lock_o          (lock),
    .ref_lost_o      (ref_lost),
    .cal_fail_o      (cal_fail)
  );

  // reference at 250 MHz, fb near it
  always #2.0 ref_clk = ~ref_clk;
  always #1.9 fb_clk = ~fb_clk;

  // read every register in turn, so that each bit of the map is checked
  always @(posedge ref_clk) if (sweeping) reg_addr <= reg_addr + 4'd1;

  // note each output that is unknown while checking
  task automatic note(input integer index, input string name, input logic unknown_now);
    if (checking && unknown_now) begin
      if (unknown[index] == 0) $display("unknown output %s at %0t ps", name, $time);
      unknown[index] = unknown[index] + 1;
    end
  endtask

  always @(ref_clk or fb_clk) begin
    #0.1;
    note(0, "reg_rdata_o", $isunknown(reg_rdata));
    note(1, "replica_trim_o", $isunknown(replica_trim));
    note(2, "replica_clear_o", $isunknown(replica_clear));
    note(3, "bias_en_o", $isunknown(bias_en));
    note(4, "precharge_o", $isunknown(precharge));
    note(5, "pump_hold_o", $isunknown(pump_hold));
    note(6, "guard_arm_o", $isunknown(guard_arm));
    note(7, "icode_o", $isunknown(icode));
    note(8, "band_o", $isunknown(band));
    note(9, "ratio_o", $isunknown(ratio));
    note(10, "mod_code_o", $isunknown(mod_code));
    note(11, "mod_slew_o", $isunknown(mod_slew));
    note(12, "mod_hold_o", $isunknown(mod_hold));
    note(13, "clk_sel_o", $isunknown(clk_sel));
    note(14, "force_pll_o", $isunknown(force_pll));
    note(15, "lock_o", $isunknown(lock));
    note(16, "ref_lost_o", $isunknown(ref_lost));
    note(17, "cal_fail_o", $isunknown(cal_fail));
    note(18, "mod_phase_o", $isunknown(mod_phase));
    note(19, "table_rdata", (reg_addr >= 4'd8) && $isunknown(reg_rdata));
  end

  // The table must read zero from reset until the sequencer loads its first band, which it stores.
  always @(ref_clk or fb_clk) begin
    #0.1;
    if (checking && (reg_addr >= 4'd8) && (reg_addr <= 4'd14) && (u_dut.state < 3'd3)) begin
      table_reads = table_reads + 1;
      if (reg_rdata !== 16'd0) begin
        if (table_nonzero == 0) $display("table read %h at address %0d at %0t ps", reg_rdata, reg_addr, $time);
        table_nonzero = table_nonzero + 1;
      end
    end
  end

  initial begin
    for (int i = 0; i < 20; i++) unknown[i] = 0;

    // assert reset with both clocks running, then release it
    #3 rst_n = 1'b0;
    #1 checking = 1'b1;
    $display("reset asserted at %0t ps", $time);
    #40 rst_n = 1'b1;
    $display("reset released at %0t ps", $time);

    // run through band search into acquisition
    #4000;
    checking = 1'b0;
    sweeping = 1'b0;
    reg_addr = 4'd5;
    #0.1;
    failures = 0;
    for (int i = 0; i < 20; i++) if (unknown[i] != 0) failures = failures + 1;
    $display("reset test: %0d outputs unknown after reset (sequencer state %0d)", failures, reg_rdata[8:6]);
    $display("table test: %0d of %0d table reads not zero after reset", table_nonzero, table_reads);
    $finish;
  end

endmodule
