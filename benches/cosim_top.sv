// clockgen_logic for an ngspice d_cosim instance, with the bench's register writes
`timescale 1ns / 1ps

// Every port is a single bit, so the d_cosim port list is the order below and no vector's bit
// order has to be assumed. After reset the sequence register is written with PRESET_CYCLES and
// LOCK_SAMPLES, the code register with CODE, then the control register with run_enable, as
// software would do before the sequencer launches.
//
// d_cosim gives zero on every output at the operating point, before the logic has seen its reset.
// The outputs set in INVERT (bit 0 preset up to bit 13 code8) therefore leave inverted, and the deck
// inverts them back, so the analog side starts from the reset state.
module clockgen_cosim #(
    parameter logic [8:0]  CODE          = 9'h108,
    parameter logic [7:0]  PRESET_CYCLES = 8'd2,
    parameter logic [7:0]  LOCK_SAMPLES  = 8'd4,
    parameter logic [13:0] INVERT        = '0
) (
    input  logic clk_logic,
    input  logic rst_n,
    input  logic slow,
    input  logic fast,
    input  logic clk_pre,
    output logic preset,
    output logic pfd_en,
    output logic run,
    output logic relaunch,
    output logic tile_en,
    output logic code0,
    output logic code1,
    output logic code2,
    output logic code3,
    output logic code4,
    output logic code5,
    output logic code6,
    output logic code7,
    output logic code8
);

    localparam logic [2:0]  ADDR_CONTROL  = 3'd0;
    localparam logic [2:0]  ADDR_CODE     = 3'd2;
    localparam logic [2:0]  ADDR_SEQUENCE = 3'd7;
    localparam logic [15:0] RUN_ENABLE    = 16'h0001;

    // The logic leaves reset on the second clk_logic edge after rst_n rises. The sequence write is
    // sampled on the third, the first edge of the preset, so even a 2-cycle preset takes it.
    // The code and control writes follow on the fourth and fifth.
    localparam int WRITE_SEQUENCE = 2;

    logic [2:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;
    logic [2:0]  step;
    logic [13:0] state;

    clockgen_logic logic_core (
        .clk_logic(clk_logic),
        .rst_n    (rst_n),
        .slow     (slow),
        .fast     (fast),
        .clk_pre  (clk_pre),
        .addr     (addr),
        .wdata    (wdata),
        .we       (we),
        .rdata    (rdata),
        .preset   (state[0]),
        .pfd_en   (state[1]),
        .run      (state[2]),
        .relaunch (state[3]),
        .tile_en  (state[4]),
        .code     (state[13:5])
    );

    assign {code8, code7, code6, code5, code4, code3, code2, code1, code0,
            tile_en, relaunch, run, pfd_en, preset} = state ^ INVERT;

    // Register writes
    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            step  <= '0;
            we    <= 1'b0;
            addr  <= ADDR_CONTROL;
            wdata <= '0;
        end else begin
            if (step != 3'd7)
                step <= step + 1'b1;
            we <= 1'b0;
            if (step == WRITE_SEQUENCE - 1) begin
                we    <= 1'b1;
                addr  <= ADDR_SEQUENCE;
                wdata <= {LOCK_SAMPLES, PRESET_CYCLES};
            end else if (step == WRITE_SEQUENCE) begin
                we    <= 1'b1;
                addr  <= ADDR_CODE;
                wdata <= {7'd0, CODE};
            end else if (step == WRITE_SEQUENCE + 1) begin
                we    <= 1'b1;
                addr  <= ADDR_CONTROL;
                wdata <= RUN_ENABLE;
            end
        end
    end

endmodule
