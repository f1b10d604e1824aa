// Qualified handshake for the fb count

module fb_count_sync #(
  parameter int unsigned Width = 8
) (
  input  logic             ref_clk_i,
  input  logic             ref_rst_ni,
  input  logic             fb_clk_i,
  input  logic             fb_rst_ni,

  // reference side
  input  logic             request_i,
  output logic             pending_o,
  output logic             valid_o,
  output logic [Width-1:0] count_o
);

  logic             request_q, request_d;
  logic             ack_seen_q, ack_seen_d;
  logic [Width-1:0] count_q, count_d;
  logic             valid_q, valid_d;
  logic             ack_ref;

  logic             request_fb;
  logic             request_seen_q;
  logic             ack_q;
  logic [Width-1:0] edges_q;
  logic [Width-1:0] snapshot_q;

  // count fb edges and take a snapshot on each new request
  sync_2ff u_request_sync (
    .clk_i  (fb_clk_i),
    .rst_ni (fb_rst_ni),
    .d_i    (request_q),
    .q_o    (request_fb)
  );

  always_ff @(posedge fb_clk_i or negedge fb_rst_ni) begin
    if (!fb_rst_ni) begin
      edges_q        <= '0;
      snapshot_q     <= '0;
      request_seen_q <= 1'b0;
      ack_q          <= 1'b0;
    end else begin
      edges_q        <= edges_q + 1'b1;
      request_seen_q <= request_fb;
      if (request_fb != request_seen_q) begin
        snapshot_q <= edges_q;
        ack_q      <= ~ack_q;
      end
    end
  end

  // read the snapshot only once its ack toggle has crossed
  sync_2ff u_ack_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (ref_rst_ni),
    .d_i    (ack_q),
    .q_o    (ack_ref)
  );

  always_comb begin
    request_d  = request_q;
    ack_seen_d = ack_ref;
    count_d    = count_q;
    valid_d    = 1'b0;

    if (request_i && !pending_o) begin
      request_d = ~request_q;
    end
    if (ack_ref != ack_seen_q) begin
      count_d = snapshot_q;
      valid_d = 1'b1;
    end
  end

  always_ff @(posedge ref_clk_i or negedge ref_rst_ni) begin
    if (!ref_rst_ni) begin
      request_q  <= 1'b0;
      ack_seen_q <= 1'b0;
      count_q    <= '0;
      valid_q    <= 1'b0;
    end else begin
      request_q  <= request_d;
      ack_seen_q <= ack_seen_d;
      count_q    <= count_d;
      valid_q    <= valid_d;
    end
  end

  assign pending_o = (request_q != ack_seen_q);
  assign valid_o   = valid_q;
  assign count_o   = count_q;

endmodule
