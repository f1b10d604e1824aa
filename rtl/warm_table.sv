// Warm restart table

module warm_table
  import pll_ctrl_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,

  // every entry at once
  input  logic                 clear_i,

  // the entry of the ratio in force
  input  logic [4:0]           ratio_i,
  input  logic                 band_store_i,
  input  logic [2:0]           band_i,
  input  logic                 entry_clear_i,
  input  logic                 pair_store_i,
  input  logic [3:0]           pair_code_i,
  input  logic [PhaseBits-1:0] pair_phase_i,
  input  logic                 pair_clear_i,

  output logic                 band_valid_o,
  output logic [2:0]           band_o,
  output logic                 pair_valid_o,
  output logic [3:0]           pair_code_o,
  output logic [PhaseBits-1:0] pair_phase_o,

  // register read port
  input  logic [2:0]           read_index_i,
  output logic [15:0]          read_data_o
);

  localparam int unsigned Entries = RatioMax - RatioMin + 1;

  // packed, so that Icarus can copy whole arrays
  logic [Entries-1:0]                 band_valid_q, band_valid_d;
  logic [Entries-1:0][2:0]            band_q, band_d;
  logic [Entries-1:0]                 pair_valid_q, pair_valid_d;
  logic [Entries-1:0][3:0]            code_q, code_d;
  logic [Entries-1:0][PhaseBits-1:0]  phase_q, phase_d;

  logic [2:0]           index;
  logic                 in_range;

  // the sequencer's ratio is always 12 to 18, since regs refuses any other
  assign in_range = (ratio_i >= 5'(RatioMin)) && (ratio_i <= 5'(RatioMax));
  assign index    = 3'(ratio_i - 5'(RatioMin));

  always_comb begin
    band_valid_d = band_valid_q;
    band_d       = band_q;
    pair_valid_d = pair_valid_q;
    code_d       = code_q;
    phase_d      = phase_q;

    if (clear_i) begin
      band_valid_d = '0;
      pair_valid_d = '0;
    end else if (in_range) begin
      // a refused trial drops the whole entry, and cal_fail only the pair
      if (entry_clear_i) begin
        band_valid_d[index] = 1'b0;
        pair_valid_d[index] = 1'b0;
      end else if (band_store_i) begin
        band_valid_d[index] = 1'b1;
        band_d[index]       = band_i;
      end

      if (pair_clear_i) begin
        pair_valid_d[index] = 1'b0;
      end else if (pair_store_i) begin
        pair_valid_d[index] = 1'b1;
        code_d[index]       = pair_code_i;
        phase_d[index]      = pair_phase_i;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      band_valid_q <= '0;
      band_q       <= '0;
      pair_valid_q <= '0;
      code_q       <= '0;
      phase_q      <= '0;
    end else begin
      band_valid_q <= band_valid_d;
      band_q       <= band_d;
      pair_valid_q <= pair_valid_d;
      code_q       <= code_d;
      phase_q      <= phase_d;
    end
  end

  // entry of the ratio in force
  always_comb begin
    band_valid_o = 1'b0;
    band_o       = '0;
    pair_valid_o = 1'b0;
    pair_code_o  = '0;
    pair_phase_o = '0;
    if (in_range) begin
      band_valid_o = band_valid_q[index];
      band_o       = band_q[index];
      pair_valid_o = pair_valid_q[index];
      pair_code_o  = code_q[index];
      pair_phase_o = phase_q[index];
    end
  end

  // register view: band [2:0], band valid 3, code [7:4], phase [9:8], pair valid 10
  always_comb begin
    read_data_o = '0;
    if (read_index_i < 3'(Entries)) begin
      read_data_o = {5'd0, pair_valid_q[read_index_i], phase_q[read_index_i], code_q[read_index_i],
                     band_valid_q[read_index_i], band_q[read_index_i]};
    end
  end

endmodule
