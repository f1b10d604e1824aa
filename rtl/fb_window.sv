// fb edges over reference windows

module fb_window #(
  parameter int unsigned Width = 8
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             fb_clk_i,
  input  logic             fb_rst_ni,

  input  logic             start_i,
  input  logic             freeze_i,
  input  logic [7:0]       length_i,
  output logic             valid_o,
  output logic [Width-1:0] count_o
);

  logic             request;
  logic             pending;
  logic             snapshot_valid;
  logic [Width-1:0] snapshot;

  logic             start_pending_q, start_pending_d;
  logic             armed_q, armed_d;
  logic             previous_valid_q, previous_valid_d;
  logic [Width-1:0] previous_q, previous_d;
  logic [7:0]       timer_q, timer_d;
  logic             valid_q, valid_d;
  logic [Width-1:0] count_q, count_d;

  fb_count_sync #(.Width(Width)) u_fb_count_sync (
    .ref_clk_i  (clk_i),
    .ref_rst_ni (rst_ni),
    .fb_clk_i   (fb_clk_i),
    .fb_rst_ni  (fb_rst_ni),
    .request_i  (request),
    .pending_o  (pending),
    .valid_o    (snapshot_valid),
    .count_o    (snapshot)
  );

  always_comb begin
    start_pending_d  = start_pending_q;
    armed_d          = armed_q;
    previous_valid_d = previous_valid_q;
    previous_d       = previous_q;
    timer_d          = timer_q;
    valid_d          = 1'b0;
    count_d          = count_q;
    request          = 1'b0;

    // Restart after a loss of the reference too, because the snapshot taken before it is stale.
    if (start_i || freeze_i) begin
      start_pending_d = 1'b1;
      armed_d         = 1'b0;
    end

    // take a snapshot at each window boundary
    if (!freeze_i) begin
      if (start_pending_d) begin
        if (!pending) begin
          request          = 1'b1;
          start_pending_d  = 1'b0;
          armed_d          = 1'b1;
          previous_valid_d = 1'b0;
          timer_d          = length_i - 8'd1;
        end
      end else if (armed_q) begin
        if (timer_q != '0) begin
          timer_d = timer_q - 8'd1;
        end else begin
          timer_d = length_i - 8'd1;
          if (pending) begin
            // A snapshot still outstanding means fb has stopped, so the window counts nothing.
            valid_d          = 1'b1;
            count_d          = '0;
            previous_valid_d = 1'b0;
          end else begin
            request = 1'b1;
          end
        end
      end
    end

    // count the edges between consecutive snapshots
    if (snapshot_valid && armed_q && !start_i && !freeze_i) begin
      previous_d       = snapshot;
      previous_valid_d = 1'b1;
      if (previous_valid_q) begin
        valid_d = 1'b1;
        count_d = snapshot - previous_q;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_pending_q  <= 1'b0;
      armed_q          <= 1'b0;
      previous_valid_q <= 1'b0;
      previous_q       <= '0;
      timer_q          <= '0;
      valid_q          <= 1'b0;
      count_q          <= '0;
    end else begin
      start_pending_q  <= start_pending_d;
      armed_q          <= armed_d;
      previous_valid_q <= previous_valid_d;
      previous_q       <= previous_d;
      timer_q          <= timer_d;
      valid_q          <= valid_d;
      count_q          <= count_d;
    end
  end

  assign valid_o = valid_q;
  assign count_o = count_q;

endmodule
