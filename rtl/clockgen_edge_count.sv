// clk_pre domain: activity toggle and the windowed edge count

module clockgen_edge_count #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  clk_pre,
    // Taken from the clk_logic domain without resynchronising. Its release is safe because
    // run is low for at least the preset time after reset, so clk_pre has no edges then.
    input  logic                  rst_n,
    input  logic                  window,
    output logic                  activity,
    output logic                  window_seen,
    output logic [COUNT_BITS-1:0] count_gray
);

    logic                  window_last;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;

    clockgen_sync window_sync (
        .clk  (clk_pre),
        .rst_n(rst_n),
        .in   (window),
        .out  (window_seen)
    );

    // Edges seen with the window open
    always_comb begin
        if (window_seen && !window_last)
            count_next = COUNT_BITS'(1);
        else if (window_seen)
            count_next = count + 1'b1;
        else
            count_next = count;
    end

    always_ff @(posedge clk_pre or negedge rst_n) begin
        if (!rst_n) begin
            activity    <= 1'b0;
            window_last <= 1'b0;
            count       <= '0;
            count_gray  <= '0;
        end else begin
            activity    <= !activity;
            window_last <= window_seen;
            count       <= count_next;
            count_gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
