// clk_pre domain: activity toggles and the windowed edge count

module clockgen_edge_count #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  clk_pre,
    // Taken from the clk_logic domain without resynchronising. Its release is safe because
    // run is low for at least the preset time after reset, so clk_pre has no edges then.
    input  logic                  rst_n,
    // Clears the copy of the window while clk_pre may be stopped. Its release needs no timing,
    // because it only comes with the window low, which is also what the cleared flops hold.
    input  logic                  clear,
    input  logic                  window,
    output logic [1:0]            activity,
    output logic                  window_seen,
    output logic [COUNT_BITS-1:0] count_gray
);

    logic                  window_rst_n;
    logic                  window_last;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;

    assign window_rst_n = rst_n && !clear;

    clockgen_sync window_sync (
        .clk  (clk_pre),
        .rst_n(window_rst_n),
        .in   (window),
        .out  (window_seen)
    );

    // One toggle for each clk_pre edge, so the watchdog sees activity every half period
    always_ff @(posedge clk_pre or negedge rst_n) begin
        if (!rst_n)
            activity[0] <= 1'b0;
        else
            activity[0] <= !activity[0];
    end

    always_ff @(negedge clk_pre or negedge rst_n) begin
        if (!rst_n)
            activity[1] <= 1'b0;
        else
            activity[1] <= !activity[1];
    end

    // Edges seen with the window open
    always_comb begin
        if (window_seen && !window_last)
            count_next = COUNT_BITS'(1);
        else if (window_seen)
            count_next = count + 1'b1;
        else
            count_next = count;
    end

    always_ff @(posedge clk_pre or negedge window_rst_n) begin
        if (!window_rst_n)
            window_last <= 1'b0;
        else
            window_last <= window_seen;
    end

    always_ff @(posedge clk_pre or negedge rst_n) begin
        if (!rst_n) begin
            count      <= '0;
            count_gray <= '0;
        end else begin
            count      <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
        end
    end

endmodule
