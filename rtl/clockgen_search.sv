// Replica-code search. Every trial stops the output, loads the code, lets the replica drain,
// relaunches and counts clk_pre edges over a window of 1024 logic cycles. The coarse taps are
// found by binary search with the fine bank at mid-range, then the fine bits. The largest code
// whose count still reaches the target and the code after it are then measured again, and the
// one nearer the target is kept.

module clockgen_search #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  abort,
    input  logic [COUNT_BITS-1:0] target,
    input  logic                  window_seen,
    input  logic [COUNT_BITS-1:0] count_gray,
    output logic                  busy,
    output logic                  finish,
    output logic                  fail,
    output logic                  run,
    output logic                  relaunch,
    output logic                  window,
    output logic [8:0]            code,
    output logic [8:0]            result,
    output logic [COUNT_BITS-1:0] count
);

    localparam int WINDOW_CYCLES = 1024;
    localparam int DRAIN_CYCLES  = 2;
    localparam int SETTLE_CYCLES = 4;
    localparam int ACK_CYCLES    = 16;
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
        NEXT
    } stage_t;

    state_t                state;
    stage_t                stage;
    logic [2:0]            bit_index;
    logic [4:0]            coarse;
    logic [3:0]            fine;
    logic [10:0]           timer;
    logic                  opened;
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
            default: trial = {coarse, fine} + 1'b1;
        endcase
    end

    // A window that clk_pre never acknowledged saw no edges
    assign measured = opened ? gray_to_binary(count_gray) : '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            stage     <= COARSE;
            bit_index <= '0;
            coarse    <= '0;
            fine      <= '0;
            timer     <= '0;
            opened    <= 1'b0;
            busy      <= 1'b0;
            finish    <= 1'b0;
            fail      <= 1'b0;
            run       <= 1'b0;
            relaunch  <= 1'b0;
            window    <= 1'b0;
            code      <= '0;
            result    <= '0;
            count     <= '0;
        end else begin
            finish   <= 1'b0;
            relaunch <= 1'b0;
            timer    <= timer + 1'b1;

            if (abort && state != IDLE) begin
                state  <= IDLE;
                busy   <= 1'b0;
                run    <= 1'b0;
                window <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            state     <= STOP;
                            stage     <= COARSE;
                            bit_index <= 3'd4;
                            coarse    <= '0;
                            fine      <= '0;
                            busy      <= 1'b1;
                            fail      <= 1'b0;
                        end
                    end

                    // Stop first, change the code a cycle later
                    STOP: begin
                        run   <= 1'b0;
                        state <= LOAD;
                    end

                    LOAD: begin
                        code  <= trial;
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
                        relaunch <= 1'b1;
                        timer    <= '0;
                        state    <= SETTLE;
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

                    // Wait for clk_pre to drop its copy of the window; a dead clk_pre holds its count anyway
                    CLOSE: begin
                        if (window_seen)
                            opened <= 1'b1;
                        if (!window_seen || timer == ACK_CYCLES - 1) begin
                            timer <= '0;
                            state <= HOLD;
                        end
                    end

                    // The Gray count needs two more cycles through its synchroniser
                    HOLD: begin
                        if (timer == 1)
                            state <= JUDGE;
                    end

                    JUDGE: begin
                        state <= STOP;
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

                            // Below the target at code 0, or still above it at the top code
                            FINAL: begin
                                result <= trial;
                                count  <= measured;
                                if (measured < target || trial == TOP_CODE) begin
                                    fail   <= measured != target;
                                    busy   <= 1'b0;
                                    finish <= 1'b1;
                                    run    <= 1'b0;
                                    state  <= IDLE;
                                end else begin
                                    stage <= NEXT;
                                end
                            end

                            // The code after wins when its count is nearer the target
                            default: begin
                                if ({1'b0, target} + target < {1'b0, count} + measured) begin
                                    result <= trial;
                                    count  <= measured;
                                end
                                busy   <= 1'b0;
                                finish <= 1'b1;
                                run    <= 1'b0;
                                state  <= IDLE;
                            end
                        endcase
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
