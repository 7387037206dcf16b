// Control logic of the clock generator on clk_logic (125 MHz), with the edge count on clk_pre.
// The sequencer brings the DLL to lock and starts the output, the search picks the replica code
// against a target count, and the watchdog relaunches a lost output pulse. Software sees all of
// it through a small synchronous register port.

module clockgen_logic #(
    parameter logic [8:0]  RESET_CODE          = 9'h108,
    parameter logic [11:0] RESET_TARGET        = 12'd512,
    parameter logic [7:0]  RESET_LIMIT         = 8'd6,
    parameter logic [7:0]  RESET_PRESET_CYCLES = 8'd8,
    parameter logic [7:0]  RESET_LOCK_SAMPLES  = 8'd16
) (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        slow,
    input  logic        fast,
    input  logic        clk_pre,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic        preset,
    output logic        pfd_en,
    output logic        run,
    output logic        relaunch,
    output logic        tile_en,
    output logic [8:0]  code
);

    localparam int COUNT_BITS = 12;

    localparam logic [2:0] ADDR_CONTROL  = 3'd0;
    localparam logic [2:0] ADDR_TARGET   = 3'd1;
    localparam logic [2:0] ADDR_CODE     = 3'd2;
    localparam logic [2:0] ADDR_WATCHDOG = 3'd3;
    localparam logic [2:0] ADDR_STATUS   = 3'd4;
    localparam logic [2:0] ADDR_EVENTS   = 3'd5;
    localparam logic [2:0] ADDR_COUNT    = 3'd6;
    localparam logic [2:0] ADDR_SEQUENCE = 3'd7;

    // Shortest preset and lock run; a smaller value written is raised to these
    localparam logic [7:0] MIN_PRESET_CYCLES = 8'd2;
    localparam logic [7:0] MIN_LOCK_SAMPLES  = 8'd4;

    function automatic logic [7:0] at_least(input logic [7:0] value, input logic [7:0] floor);
        return value < floor ? floor : value;
    endfunction

    logic rst_sync_n;

    // Registers
    logic                  run_enable;
    logic                  run_on_fail;
    logic                  cal_request;
    logic [COUNT_BITS-1:0] target;
    logic [8:0]            code_reg;
    logic [7:0]            limit;
    logic [7:0]            preset_cycles;
    logic [7:0]            lock_samples;
    logic                  lost_flag;
    logic [7:0]            lost_count;
    logic [7:0]            preset_count;
    logic                  cal_done;
    logic                  cal_fail;

    // Between blocks
    logic                  slow_sync;
    logic                  fast_sync;
    logic [1:0]            activity;
    logic [1:0]            activity_sync;
    logic                  window;
    logic                  window_clear;
    logic                  window_seen;
    logic                  window_seen_sync;
    logic [COUNT_BITS-1:0] count_gray;
    logic [COUNT_BITS-1:0] count_gray_sync;
    logic                  seq_run;
    logic                  seq_relaunch;
    logic                  load_code;
    logic                  cal_start;
    logic                  cal_abort;
    logic                  calibrating;
    logic                  locked;
    logic                  lost_event;
    logic                  preset_again;
    logic                  search_busy;
    logic                  search_finish;
    logic                  search_fail;
    logic                  search_run;
    logic                  search_relaunch;
    logic [8:0]            search_code;
    logic [8:0]            search_result;
    logic [COUNT_BITS-1:0] search_count;
    logic                  kick;
    logic                  output_running;
    logic [7:0]            kicks;

    clockgen_reset reset_sync (
        .clk       (clk_logic),
        .rst_n     (rst_n),
        .rst_sync_n(rst_sync_n)
    );

    // Crossings into clk_logic
    clockgen_sync #(.WIDTH(5)) flag_sync (
        .clk  (clk_logic),
        .rst_n(rst_sync_n),
        .in   ({slow, fast, activity, window_seen}),
        .out  ({slow_sync, fast_sync, activity_sync, window_seen_sync})
    );

    clockgen_sync #(.WIDTH(COUNT_BITS)) count_sync (
        .clk  (clk_logic),
        .rst_n(rst_sync_n),
        .in   (count_gray),
        .out  (count_gray_sync)
    );

    clockgen_edge_count #(.COUNT_BITS(COUNT_BITS)) edge_count (
        .clk_pre    (clk_pre),
        .rst_n      (rst_sync_n),
        .clear      (window_clear),
        .window     (window),
        .activity   (activity),
        .window_seen(window_seen),
        .count_gray (count_gray)
    );

    clockgen_sequencer sequencer (
        .clk           (clk_logic),
        .rst_n         (rst_sync_n),
        .slow          (slow_sync),
        .fast          (fast_sync),
        .preset_cycles (preset_cycles),
        .lock_samples  (lock_samples),
        .run_enable    (run_enable),
        .run_on_fail   (run_on_fail),
        .cal_request   (cal_request),
        .cal_busy      (search_busy),
        .cal_finish    (search_finish),
        .cal_fail      (cal_fail),
        .output_running(output_running),
        .preset        (preset),
        .pfd_en        (pfd_en),
        .run           (seq_run),
        .relaunch      (seq_relaunch),
        .tile_en       (tile_en),
        .load_code     (load_code),
        .cal_start     (cal_start),
        .cal_abort     (cal_abort),
        .calibrating   (calibrating),
        .locked        (locked),
        .lost_event    (lost_event),
        .preset_again  (preset_again)
    );

    clockgen_search #(.COUNT_BITS(COUNT_BITS)) search (
        .clk        (clk_logic),
        .rst_n      (rst_sync_n),
        .start      (cal_start),
        .abort      (cal_abort),
        .kick       (kick),
        .target     (target),
        .window_seen(window_seen_sync),
        .count_gray (count_gray_sync),
        .busy       (search_busy),
        .finish     (search_finish),
        .fail       (search_fail),
        .run        (search_run),
        .relaunch   (search_relaunch),
        .window     (window),
        .clear      (window_clear),
        .code       (search_code),
        .result     (search_result),
        .count      (search_count)
    );

    clockgen_watchdog watchdog (
        .clk      (clk_logic),
        .rst_n    (rst_sync_n),
        .enable   (run),
        .launched (relaunch),
        .activity (activity_sync),
        .threshold(limit),
        .kick     (kick),
        .running  (output_running),
        .kicks    (kicks)
    );

    // Outputs to the controller. The three relaunch sources are flops that are never high
    // in neighbouring cycles, so the OR cannot glitch.
    assign run      = calibrating ? search_run : seq_run;
    assign relaunch = seq_relaunch || search_relaunch || kick;

    // The code moves only while run is low
    always_ff @(posedge clk_logic or negedge rst_sync_n) begin
        if (!rst_sync_n)
            code <= RESET_CODE;
        else if (calibrating)
            code <= search_code;
        else if (load_code)
            code <= code_reg;
    end

    // Register writes and status
    always_ff @(posedge clk_logic or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            run_enable    <= 1'b1;
            run_on_fail   <= 1'b0;
            cal_request   <= 1'b0;
            target        <= RESET_TARGET;
            code_reg      <= RESET_CODE;
            limit         <= RESET_LIMIT;
            preset_cycles <= at_least(RESET_PRESET_CYCLES, MIN_PRESET_CYCLES);
            lock_samples  <= at_least(RESET_LOCK_SAMPLES, MIN_LOCK_SAMPLES);
            lost_flag     <= 1'b0;
            lost_count    <= '0;
            preset_count  <= '0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
        end else begin
            if (we) begin
                case (addr)
                    ADDR_CONTROL: begin
                        run_enable  <= wdata[0];
                        run_on_fail <= wdata[2];
                        if (wdata[1])
                            cal_request <= 1'b1;
                    end
                    ADDR_TARGET:   target   <= wdata[COUNT_BITS-1:0];
                    ADDR_CODE:     code_reg <= wdata[8:0];
                    ADDR_WATCHDOG: limit    <= wdata[7:0];
                    ADDR_STATUS:   if (wdata[1]) lost_flag <= 1'b0;
                    ADDR_SEQUENCE: begin
                        preset_cycles <= at_least(wdata[7:0], MIN_PRESET_CYCLES);
                        lock_samples  <= at_least(wdata[15:8], MIN_LOCK_SAMPLES);
                    end
                    default: ;
                endcase
            end

            if (cal_start) begin
                cal_request <= 1'b0;
                cal_done    <= 1'b0;
                cal_fail    <= 1'b0;
            end

            // The nearest code is kept even when the search fails
            if (search_finish) begin
                code_reg <= search_result;
                cal_done <= 1'b1;
                cal_fail <= search_fail;
            end

            if (lost_event) begin
                lost_flag <= 1'b1;
                if (lost_count != 8'hff)
                    lost_count <= lost_count + 1'b1;
            end

            if (preset_again && preset_count != 8'hff)
                preset_count <= preset_count + 1'b1;
        end
    end

    // Registered read port
    always_ff @(posedge clk_logic or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                ADDR_CONTROL:  rdata <= {13'd0, run_on_fail, cal_request, run_enable};
                ADDR_TARGET:   rdata <= {4'd0, target};
                ADDR_CODE:     rdata <= {7'd0, code_reg};
                ADDR_WATCHDOG: rdata <= {8'd0, limit};
                ADDR_STATUS:   rdata <= {lost_count, 3'd0, cal_fail, cal_done, search_busy, lost_flag, locked};
                ADDR_EVENTS:   rdata <= {preset_count, kicks};
                ADDR_COUNT:    rdata <= {4'd0, search_count};
                ADDR_SEQUENCE: rdata <= {lock_samples, preset_cycles};
            endcase
        end
    end

endmodule
