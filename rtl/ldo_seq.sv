// Wake-up sequencer of the retention LDO, driving its VIN-domain enable latches from EN.
`timescale 1ns / 1ps

module ldo_seq (
    input  logic CLK,
    input  logic EN,
    input  logic RST_N,
    output logic set_bias,
    output logic reset_bias,
    output logic set_ss,
    output logic reset_ss,
    output logic set_ncg,
    output logic reset_ncg,
    output logic pg
);

    // Clock edges after EN's rising edge, the synchroniser's two included.
    // Every output is a flip-flop, so the earliest action is edge 3.
    localparam logic [5:0] FIRST_EDGE   = 6'd3;
    localparam logic [5:0] SET_SS_EDGE  = 6'd10;
    localparam logic [5:0] SET_NCG_EDGE = 6'd34;
    localparam logic [5:0] PG_EDGE      = 6'd39;
    localparam logic [5:0] COUNT_MAX    = 6'd63;

    logic [1:0] rst_sync;
    logic       rst_n_sync;  // RST_N, released on a clock edge
    logic       en_meta;
    logic       en_sync;
    logic [1:0] primed;
    logic [5:0] count;  // number of the coming clock edge while en_sync is high
    logic       armed;
    logic       all_released;

    // RESET SYNCHRONISER
    // RST_N may rise inside a flip-flop's recovery window. Released directly,
    // primed could leave reset an edge before en_meta and pulse the resets with
    // EN high, so only these two flip-flops see it and the rest leave together.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_n_sync = rst_sync[1];

    // EN SYNCHRONISER
    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= EN;
            en_sync <= en_meta;
        end
    end

    // After a reset en_sync reads 0 for two edges whatever EN is. Nothing may
    // reset the latches until it carries a real sample, or a core reset with
    // EN high would switch the retention supply off.
    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync) primed <= 2'b00;
        else             primed <= {primed[0], 1'b1};
    end

    assign armed = primed[1];

    // CYCLE COUNTER
    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync)             count <= FIRST_EDGE;
        else if (!en_sync)           count <= FIRST_EDGE;
        else if (count != COUNT_MAX) count <= count + 6'd1;
    end

    // SET AND POWER GOOD
    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            set_bias <= 1'b0;
            set_ss   <= 1'b0;
            set_ncg  <= 1'b0;
            pg       <= 1'b0;
        end else begin
            set_bias <= en_sync;
            set_ss   <= en_sync && count >= SET_SS_EDGE;
            set_ncg  <= en_sync && count >= SET_NCG_EDGE;
            pg       <= en_sync && count >= PG_EDGE;
        end
    end

    // RESET
    // The resets follow one edge after PG and the sets have fallen, so set and
    // reset of a latch are never high together.
    assign all_released = !(pg || set_bias || set_ss || set_ncg);

    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            reset_bias <= 1'b0;
            reset_ss   <= 1'b0;
            reset_ncg  <= 1'b0;
        end else begin
            reset_bias <= armed && !en_sync && all_released;
            reset_ss   <= armed && !en_sync && all_released;
            reset_ncg  <= armed && !en_sync && all_released;
        end
    end

endmodule
