// Register block

module regs
  import pll_ctrl_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  // register port
  input  logic        we_i,
  input  logic [3:0]  addr_i,
  input  logic [15:0] wdata_i,
  output logic [15:0] rdata_o,

  // settings
  output logic [4:0]  ratio_o,
  output logic        bypass_o,
  output logic        cal_enable_o,
  output logic        band_override_o,
  output logic [2:0]  band_value_o,
  output logic        icode_override_o,
  output logic [2:0]  icode_value_o,
  output logic        sens_override_o,
  output logic [3:0]  sens_value_o,
  output logic        phase_mode_o,
  output logic        phase_override_o,
  output logic [1:0]  phase_value_o,
  output logic        warm_o,
  output logic        table_clear_o,
  output logic [2:0]  table_index_o,
  input  logic [15:0] table_data_i,

  // status
  input  logic        lock_i,
  input  logic        hold_i,
  input  logic        holdover_i,
  input  logic        cal_done_i,
  input  logic        cal_fail_i,
  input  logic        cal_bound_i,
  input  logic [2:0]  state_i,
  input  logic [2:0]  band_i,
  input  logic [2:0]  icode_i,
  input  logic [3:0]  sens_code_i,
  input  logic [1:0]  phase_code_i,
  input  logic [5:0]  trim_i
);

  // addresses
  localparam logic [3:0] AddrRatio  = 4'd0;
  localparam logic [3:0] AddrMode   = 4'd1;
  localparam logic [3:0] AddrBand   = 4'd2;
  localparam logic [3:0] AddrIcode  = 4'd3;
  localparam logic [3:0] AddrSens   = 4'd4;
  localparam logic [3:0] AddrStatus = 4'd5;
  localparam logic [3:0] AddrCodes  = 4'd6;
  localparam logic [3:0] AddrError  = 4'd7;

  // table entries of N = 12 to 18 from here, read-only
  localparam logic [3:0] AddrTable  = 4'd8;

  // error bits
  localparam int unsigned ErrRatio    = 0;
  localparam int unsigned ErrBand     = 1;
  localparam int unsigned ErrIcode    = 2;
  localparam int unsigned ErrSens     = 3;
  localparam int unsigned ErrOverride = 4;
  localparam int unsigned ErrReadOnly = 5;

  logic [4:0] ratio_q, ratio_d;
  logic       bypass_q, bypass_d;
  logic       cal_q, cal_d;
  logic       band_en_q, band_en_d;
  logic [2:0] band_q, band_d;
  logic       icode_en_q, icode_en_d;
  logic [2:0] icode_q, icode_d;
  logic       sens_en_q, sens_en_d;
  logic [3:0] sens_q, sens_d;
  logic       phase_mode_q, phase_mode_d;
  logic       warm_q, warm_d;
  logic       phase_en_q, phase_en_d;
  logic [1:0] phase_q, phase_d;
  logic [5:0] error_q, error_d;

  logic       any_override;
  logic       ratio_bad;
  logic       small_bad;
  logic       sens_bad;
  logic       mode_cal;
  logic       field_enable;
  logic       sens_enable;
  logic       phase_enable;

  assign any_override = band_en_q | icode_en_q | sens_en_q | phase_en_q;

  // check the fields of the write data
  assign ratio_bad   = (wdata_i < 16'(RatioMin)) || (wdata_i > 16'(RatioMax));
  assign small_bad   = (wdata_i[3:0] > 4'd7) || (wdata_i[15:5] != '0);
  assign sens_bad    = (wdata_i[4:0] > 5'(SensCodes)) || (wdata_i[15:9] != '0);
  assign mode_cal    = wdata_i[1];
  assign field_enable = wdata_i[4];
  assign sens_enable = wdata_i[5];
  assign phase_enable = wdata_i[8];

  // Check each write and keep the last good value of a field that fails.
  always_comb begin
    ratio_d    = ratio_q;
    bypass_d   = bypass_q;
    cal_d      = cal_q;
    band_en_d  = band_en_q;
    band_d     = band_q;
    icode_en_d = icode_en_q;
    icode_d    = icode_q;
    sens_en_d  = sens_en_q;
    sens_d     = sens_q;
    phase_mode_d = phase_mode_q;
    warm_d     = warm_q;
    table_clear_o = 1'b0;
    phase_en_d = phase_en_q;
    phase_d    = phase_q;
    error_d    = error_q;

    if (we_i) begin
      unique case (addr_i)
        AddrRatio: begin
          if (ratio_bad) begin
            error_d[ErrRatio] = 1'b1;
          end else begin
            ratio_d = wdata_i[4:0];
          end
        end

        // overrides and calibration exclude each other
        AddrMode: begin
          if (mode_cal && any_override) begin
            error_d[ErrOverride] = 1'b1;
          end else begin
            bypass_d      = wdata_i[0];
            cal_d         = mode_cal;
            phase_mode_d  = wdata_i[2];
            warm_d        = wdata_i[3];
            table_clear_o = wdata_i[4];
          end
        end

        AddrBand: begin
          if (small_bad) begin
            error_d[ErrBand] = 1'b1;
          end else if (field_enable && cal_q) begin
            error_d[ErrOverride] = 1'b1;
          end else begin
            band_d    = wdata_i[2:0];
            band_en_d = field_enable;
          end
        end

        AddrIcode: begin
          if (small_bad) begin
            error_d[ErrIcode] = 1'b1;
          end else if (field_enable && cal_q) begin
            error_d[ErrOverride] = 1'b1;
          end else begin
            icode_d    = wdata_i[2:0];
            icode_en_d = field_enable;
          end
        end

        AddrSens: begin
          if (sens_bad) begin
            error_d[ErrSens] = 1'b1;
          end else if ((sens_enable || phase_enable) && cal_q) begin
            error_d[ErrOverride] = 1'b1;
          end else begin
            sens_d     = wdata_i[3:0];
            sens_en_d  = sens_enable;
            phase_d    = wdata_i[7:6];
            phase_en_d = phase_enable;
          end
        end

        // write ones to clear
        AddrError: begin
          error_d = error_q & ~wdata_i[5:0];
        end

        default: begin
          error_d[ErrReadOnly] = 1'b1;
        end
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ratio_q    <= 5'(RatioReset);
      bypass_q   <= 1'b0;
      cal_q      <= 1'b0;
      band_en_q  <= 1'b0;
      band_q     <= '0;
      icode_en_q <= 1'b0;
      icode_q    <= 3'(IcodeReset);
      sens_en_q  <= 1'b0;
      sens_q     <= 4'(SensCodeReset);
      phase_mode_q <= 1'b0;
      warm_q     <= 1'b0;
      phase_en_q <= 1'b0;
      phase_q    <= '0;
      error_q    <= '0;
    end else begin
      ratio_q    <= ratio_d;
      bypass_q   <= bypass_d;
      cal_q      <= cal_d;
      band_en_q  <= band_en_d;
      band_q     <= band_d;
      icode_en_q <= icode_en_d;
      icode_q    <= icode_d;
      sens_en_q  <= sens_en_d;
      sens_q     <= sens_d;
      phase_mode_q <= phase_mode_d;
      warm_q     <= warm_d;
      phase_en_q <= phase_en_d;
      phase_q    <= phase_d;
      error_q    <= error_d;
    end
  end

  // read port
  always_comb begin
    rdata_o = '0;
    unique case (addr_i)
      AddrRatio:  rdata_o = {11'd0, ratio_q};
      AddrMode:   rdata_o = {12'd0, warm_q, phase_mode_q, cal_q, bypass_q};
      AddrBand:   rdata_o = {11'd0, band_en_q, 1'b0, band_q};
      AddrIcode:  rdata_o = {11'd0, icode_en_q, 1'b0, icode_q};
      AddrSens:   rdata_o = {7'd0, phase_en_q, phase_q, sens_en_q, 1'b0, sens_q};
      AddrStatus: rdata_o = {4'd0, phase_code_i, cal_bound_i, state_i, (error_q != '0), cal_fail_i, cal_done_i,
                             holdover_i, hold_i, lock_i};
      AddrCodes:  rdata_o = {trim_i, sens_code_i, icode_i, band_i};
      AddrError:  rdata_o = {10'd0, error_q};
      default:    rdata_o = table_data_i;
    endcase
  end

  // addresses 8 to 14 read the table, and 15 reads zero from it
  assign table_index_o = addr_i[3] ? addr_i[2:0] : 3'd7;

  assign ratio_o          = ratio_q;
  assign bypass_o         = bypass_q;
  assign cal_enable_o     = cal_q;
  assign band_override_o  = band_en_q;
  assign band_value_o     = band_q;
  assign icode_override_o = icode_en_q;
  assign icode_value_o    = icode_q;
  assign sens_override_o  = sens_en_q;
  assign sens_value_o     = sens_q;
  assign phase_mode_o     = phase_mode_q;
  assign phase_override_o = phase_en_q;
  assign phase_value_o    = phase_q;
  assign warm_o           = warm_q;

endmodule
