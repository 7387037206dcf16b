// Replica-code search. Every trial stops the output, loads the code, lets the replica drain,
// relaunches and counts clk_pre edges over a window of 1024 logic cycles. The coarse taps are
// found by binary search with the fine bank at mid-range, then the fine bits. From the largest
// code whose count still reaches the target we step up one code at a time to the first code whose
// count is not above it, and keep whichever of the two is nearer the target.

module clockgen_search #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  abort,
    input  logic                  kick,
    input  logic [COUNT_BITS-1:0] target,
    input  logic                  window_seen,
    input  logic [COUNT_BITS-1:0] count_gray,
    output logic                  busy,
    output logic                  finish,
    output logic                  fail,
    output logic                  run,
    output logic                  relaunch,
    output logic                  window,
    output logic                  clear,
    output logic [8:0]            code,
    output logic [8:0]            result,
    output logic [COUNT_BITS-1:0] count
);

    localparam int WINDOW_CYCLES = 1024;
    localparam int DRAIN_CYCLES  = 2;
    localparam int SETTLE_CYCLES = 4;
    // Room for two clk_pre periods and the synchroniser, 133 ns at the top code, 0.9 V and ss_hot
    localparam int ACK_CYCLES    = 32;
    localparam int TRIAL_WINDOWS = 4;
    localparam logic [8:0] TOP_CODE = 9'h1ff;

    typedef enum logic [3:0] {
        IDLE,
        STOP,
        LOAD,
        DRAIN,
        START,
        LAUNCH,
        SETTLE,
        OPEN,
        CLOSE,
        HOLD,
        JUDGE
    } state_t;

    typedef enum logic [1:0] {
        COARSE,
        FINE,
        FINAL,
        WALK
    } stage_t;

    state_t                state;
    stage_t                stage;
    logic [2:0]            bit_index;
    logic [4:0]            coarse;
    logic [3:0]            fine;
    logic [10:0]           timer;
    logic                  opened;
    logic                  disturbed;
    logic                  spoiled;
    logic [1:0]            repeats;
    logic [8:0]            trial;
    logic [COUNT_BITS-1:0] measured;

    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] binary;
        binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    // Trial code
    always_comb begin
        case (stage)
            COARSE:  trial = {coarse | 5'(1 << bit_index), 4'b1000};
            FINE:    trial = {coarse, fine | 4'(1 << bit_index)};
            FINAL:   trial = {coarse, fine};
            default: trial = result + 1'b1;
        endcase
    end

    // A window that clk_pre never acknowledged saw no edges
    assign measured = opened ? gray_to_binary(count_gray) : '0;

    // A window in which the watchdog relaunched the output is measured again
    assign spoiled = disturbed || kick;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            stage     <= COARSE;
            bit_index <= '0;
            coarse    <= '0;
            fine      <= '0;
            timer     <= '0;
            opened    <= 1'b0;
            disturbed <= 1'b0;
            repeats   <= '0;
            busy      <= 1'b0;
            finish    <= 1'b0;
            fail      <= 1'b0;
            run       <= 1'b0;
            relaunch  <= 1'b0;
            window    <= 1'b0;
            clear     <= 1'b1;
            code      <= '0;
            result    <= '0;
            count     <= '0;
        end else begin
            finish   <= 1'b0;
            relaunch <= 1'b0;
            timer    <= timer + 1'b1;

            if (kick && (state == SETTLE || state == OPEN || state == CLOSE || state == HOLD))
                disturbed <= 1'b1;

            // clk_pre stops with run, so its copy of the window is cleared here and not by clk_pre
            if (abort && state != IDLE) begin
                state  <= IDLE;
                busy   <= 1'b0;
                run    <= 1'b0;
                window <= 1'b0;
                clear  <= 1'b1;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            state     <= STOP;
                            stage     <= COARSE;
                            bit_index <= 3'd4;
                            coarse    <= '0;
                            fine      <= '0;
                            repeats   <= '0;
                            busy      <= 1'b1;
                            fail      <= 1'b0;
                        end
                    end

                    // Stop first, change the code a cycle later
                    STOP: begin
                        run   <= 1'b0;
                        clear <= 1'b1;
                        state <= LOAD;
                    end

                    LOAD: begin
                        code  <= trial;
                        clear <= 1'b0;
                        timer <= '0;
                        state <= DRAIN;
                    end

                    DRAIN: begin
                        if (timer == DRAIN_CYCLES - 1)
                            state <= START;
                    end

                    START: begin
                        run   <= 1'b1;
                        state <= LAUNCH;
                    end

                    LAUNCH: begin
                        relaunch  <= 1'b1;
                        disturbed <= 1'b0;
                        timer     <= '0;
                        state     <= SETTLE;
                    end

                    SETTLE: begin
                        if (timer == SETTLE_CYCLES - 1) begin
                            window <= 1'b1;
                            opened <= 1'b0;
                            timer  <= '0;
                            state  <= OPEN;
                        end
                    end

                    OPEN: begin
                        if (window_seen)
                            opened <= 1'b1;
                        if (timer == WINDOW_CYCLES - 1) begin
                            window <= 1'b0;
                            timer  <= '0;
                            state  <= CLOSE;
                        end
                    end

                    // Wait for clk_pre to drop its copy of the window. A dead clk_pre holds its
                    // count anyway, but one that stopped with the copy high left the count open.
                    CLOSE: begin
                        if (window_seen)
                            opened <= 1'b1;
                        if (!window_seen) begin
                            timer <= '0;
                            state <= HOLD;
                        end else if (timer == ACK_CYCLES - 1) begin
                            disturbed <= 1'b1;
                            timer     <= '0;
                            state     <= HOLD;
                        end
                    end

                    // The Gray count needs two more cycles through its synchroniser
                    HOLD: begin
                        if (timer == 1)
                            state <= JUDGE;
                    end

                    JUDGE: begin
                        state <= STOP;
                        if (spoiled) begin
                            // The output keeps failing at this code, so we give up on it
                            if (repeats == 2'(TRIAL_WINDOWS - 1)) begin
                                result <= trial;
                                count  <= '0;
                                fail   <= 1'b1;
                                busy   <= 1'b0;
                                finish <= 1'b1;
                                run    <= 1'b0;
                                clear  <= 1'b1;
                                state  <= IDLE;
                            end else begin
                                repeats <= repeats + 1'b1;
                            end
                        end else begin
                            repeats <= '0;
                            case (stage)
                                COARSE: begin
                                    if (measured >= target)
                                        coarse <= coarse | 5'(1 << bit_index);
                                    if (bit_index == 0) begin
                                        stage     <= FINE;
                                        bit_index <= 3'd3;
                                    end else begin
                                        bit_index <= bit_index - 1'b1;
                                    end
                                end

                                FINE: begin
                                    if (measured >= target)
                                        fine <= fine | 4'(1 << bit_index);
                                    if (bit_index == 0)
                                        stage <= FINAL;
                                    else
                                        bit_index <= bit_index - 1'b1;
                                end

                                // Below or on the target, or still above it at the top code
                                FINAL: begin
                                    result <= trial;
                                    count  <= measured;
                                    if (measured <= target || trial == TOP_CODE) begin
                                        fail   <= measured != target;
                                        busy   <= 1'b0;
                                        finish <= 1'b1;
                                        run    <= 1'b0;
                                        clear  <= 1'b1;
                                        state  <= IDLE;
                                    end else begin
                                        stage <= WALK;
                                    end
                                end

                                // Neighbouring codes often share a count, so one code up is not
                                // enough. A code still above the target replaces the result.
                                default: begin
                                    if (measured > target && trial != TOP_CODE) begin
                                        result <= trial;
                                        count  <= measured;
                                    end else begin
                                        // on the target, at the top code, or nearer below it
                                        if (measured >= target
                                                || {1'b0, target} + target < {1'b0, count} + measured) begin
                                            result <= trial;
                                            count  <= measured;
                                        end
                                        fail   <= measured > target;
                                        busy   <= 1'b0;
                                        finish <= 1'b1;
                                        run    <= 1'b0;
                                        clear  <= 1'b1;
                                        state  <= IDLE;
                                    end
                                end
                            endcase
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
