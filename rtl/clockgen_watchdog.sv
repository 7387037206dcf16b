// Relaunches the output when clk_pre activity stops. Each clk_pre edge has its own toggle, both
// arrive through a synchroniser, and any change of either counts as an edge, so a clk_pre locked
// to clk_logic still reads as alive and the idle time is at most a clk_pre half period. After
// every relaunch the idle rule is held off until the first clk_pre edge, and a relaunch that
// brings no edge within twice the threshold is retried.

module clockgen_watchdog (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       launched,
    input  logic [1:0] activity,
    input  logic [7:0] threshold,
    output logic       kick,
    output logic       running,
    output logic [7:0] kicks
);

    logic [1:0] activity_last;
    logic       edge_seen;
    logic [8:0] idle;
    logic [8:0] limit;

    assign edge_seen = activity != activity_last;

    // A fresh launch gets twice the threshold to show its first clk_pre edge
    assign limit = running ? {1'b0, threshold} : {threshold, 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            activity_last <= '0;
            idle          <= '0;
            running       <= 1'b0;
            kick          <= 1'b0;
            kicks         <= '0;
        end else begin
            activity_last <= activity;
            kick          <= 1'b0;

            if (!enable || launched || kick) begin
                idle    <= '0;
                running <= 1'b0;
            end else if (edge_seen) begin
                idle    <= '0;
                running <= 1'b1;
            end else if (idle + 1'b1 >= limit) begin
                idle  <= '0;
                kick  <= 1'b1;
                if (kicks != 8'hff)
                    kicks <= kicks + 1'b1;
            end else begin
                idle <= idle + 1'b1;
            end
        end
    end

endmodule
