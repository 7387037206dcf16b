// Start-up and lock sequencer. It presets the line for preset_cycles, enables the PFD and waits
// for lock_samples clean samples of slow and fast, presetting again after 4 flagged samples or
// 256 cycles. Only samples taken after the release count. Both counts come from the register
// block (8 and 16 after reset). Once locked it calibrates on request and runs the output, and a
// stop always clears tile_en a few cycles before run so that clock_buf closes on a low Q.

module clockgen_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slow,
    input  logic       fast,
    input  logic [7:0] preset_cycles,
    input  logic [7:0] lock_samples,
    input  logic       run_enable,
    input  logic       run_on_fail,
    input  logic       cal_request,
    input  logic       cal_busy,
    input  logic       cal_finish,
    input  logic       cal_fail,
    input  logic       output_running,
    output logic       preset,
    output logic       pfd_en,
    output logic       run,
    output logic       relaunch,
    output logic       tile_en,
    output logic       load_code,
    output logic       cal_start,
    output logic       cal_abort,
    output logic       calibrating,
    output logic       locked,
    output logic       lost_event,
    output logic       preset_again
);

    localparam int ACQUIRE_CYCLES = 256;
    localparam int FLAG_SAMPLES   = 4;
    // Depth of the flags' synchroniser in clockgen_logic
    localparam int SYNC_DEPTH     = 2;
    localparam int DRAIN_CYCLES   = 2;
    // 24 ns is longer than any output period (about 13 ns at the top code, 0.9 V and ss_hot), so
    // Q has been low at least once between tile_en falling and run falling.
    localparam int STOP_CYCLES    = 3;

    typedef enum logic [2:0] {
        PRESET,
        ACQUIRE,
        IDLE,
        CALIBRATE,
        LAUNCH,
        RUN,
        STOP
    } state_t;

    state_t     state;
    logic [8:0] timer;
    logic [7:0] clean;
    logic [2:0] flagged;
    logic       lost;
    logic       flag;
    logic       counting;
    logic       acquired;
    logic       failed;
    logic       may_run;
    logic [SYNC_DEPTH-1:0] enabled;

    assign flag     = slow || fast;
    assign counting = pfd_en && enabled[SYNC_DEPTH-1];
    assign acquired = counting && clean >= lock_samples - 1'b1 && !flag;
    assign failed   = counting && flagged == FLAG_SAMPLES - 1 && flag;
    assign lost     = locked && failed;
    assign may_run  = run_enable && (!cal_fail || run_on_fail);

    // The flags take SYNC_DEPTH cycles through their synchroniser, so the first samples after the
    // release were taken before it, with the PFD still off, and show the preset line. We count
    // only once pfd_en has been high for as many cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enabled <= '0;
        else
            enabled <= {enabled[SYNC_DEPTH-2:0], pfd_en};
    end

    // Flag and clean-sample runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean   <= '0;
            flagged <= '0;
        end else if (!counting) begin
            clean   <= '0;
            flagged <= '0;
        end else if (flag) begin
            clean <= '0;
            if (flagged != FLAG_SAMPLES - 1)
                flagged <= flagged + 1'b1;
        end else begin
            flagged <= '0;
            if (clean < lock_samples)
                clean <= clean + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= PRESET;
            timer        <= '0;
            preset       <= 1'b1;
            pfd_en       <= 1'b0;
            run          <= 1'b0;
            relaunch     <= 1'b0;
            tile_en      <= 1'b0;
            load_code    <= 1'b1;
            cal_start    <= 1'b0;
            cal_abort    <= 1'b0;
            calibrating  <= 1'b0;
            locked       <= 1'b0;
            lost_event   <= 1'b0;
            preset_again <= 1'b0;
        end else begin
            timer        <= timer + 1'b1;
            relaunch     <= 1'b0;
            cal_start    <= 1'b0;
            cal_abort    <= 1'b0;
            lost_event   <= 1'b0;
            preset_again <= 1'b0;

            // Loss of lock from any locked state
            if (lost) begin
                locked      <= 1'b0;
                lost_event  <= 1'b1;
                calibrating <= 1'b0;
                cal_abort   <= cal_busy;
                tile_en     <= 1'b0;
                timer       <= '0;
                state       <= STOP;
            end else begin
                case (state)
                    PRESET: begin
                        preset    <= 1'b1;
                        pfd_en    <= 1'b0;
                        run       <= 1'b0;
                        tile_en   <= 1'b0;
                        load_code <= 1'b1;
                        if (timer >= 9'(preset_cycles) - 1'b1) begin
                            preset <= 1'b0;
                            pfd_en <= 1'b1;
                            timer  <= '0;
                            state  <= ACQUIRE;
                        end
                    end

                    ACQUIRE: begin
                        if (acquired) begin
                            locked <= 1'b1;
                            state  <= IDLE;
                        end else if (failed || timer == ACQUIRE_CYCLES - 1) begin
                            preset       <= 1'b1;
                            pfd_en       <= 1'b0;
                            preset_again <= 1'b1;
                            timer        <= '0;
                            state        <= PRESET;
                        end
                    end

                    // Locked with the output stopped
                    IDLE: begin
                        load_code <= 1'b1;
                        if (cal_request) begin
                            cal_start   <= 1'b1;
                            calibrating <= 1'b1;
                            load_code   <= 1'b0;
                            state       <= CALIBRATE;
                        end else if (may_run) begin
                            timer <= '0;
                            state <= LAUNCH;
                        end
                    end

                    CALIBRATE: begin
                        if (cal_finish) begin
                            calibrating <= 1'b0;
                            load_code   <= 1'b1;
                            state       <= IDLE;
                        end
                    end

                    // Drain the replica after the code load, then raise run and relaunch
                    LAUNCH: begin
                        load_code <= 1'b0;
                        if (timer == DRAIN_CYCLES)
                            run <= 1'b1;
                        if (timer == DRAIN_CYCLES + 1) begin
                            relaunch <= 1'b1;
                            state    <= RUN;
                        end
                    end

                    RUN: begin
                        if (output_running)
                            tile_en <= 1'b1;
                        if (!run_enable || cal_request) begin
                            tile_en <= 1'b0;
                            timer   <= '0;
                            state   <= STOP;
                        end
                    end

                    // tile_en is already low, run follows after clock_buf has seen a low Q
                    STOP: begin
                        tile_en <= 1'b0;
                        if (timer == STOP_CYCLES - 1) begin
                            run   <= 1'b0;
                            timer <= '0;
                            if (locked) begin
                                state <= IDLE;
                            end else begin
                                preset <= 1'b1;
                                pfd_en <= 1'b0;
                                state  <= PRESET;
                            end
                        end
                    end

                    default: state <= PRESET;
                endcase
            end
        end
    end

endmodule
