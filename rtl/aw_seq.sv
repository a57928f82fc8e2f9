// -----------------------------------------------------------------------------------------
// aw_seq.sv: wake-up sequencer, VDDD domain, sky130_fd_sc_hd
// -----------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module aw_seq #(
    parameter int N_BIAS = 4,   // bias settle, clock cycles from bias_en to sw_en
    parameter int N_PG   = 20   // cycles from a rising ss_done to pg: past VOUT's 15 to 20 us tail
) (
    input  logic clk,       // 1 MHz bench clock
    input  logic run,       // RUN pin, asynchronous
    input  logic ss_done,   // aw_ss through aw_ls, asynchronous
    input  logic bias_ok,   // aw_bias through aw_ls, asynchronous
    output logic bias_en,   // BEN
    output logic sw_en,     // SWEN: switching and soft-start
    output logic clk_vin,   // CLKH, gated glitch-free
    output logic pg         // power good
);
    localparam int CW = $clog2(N_BIAS + 1);
    localparam int PW = $clog2(N_PG + 1);

    // run synchroniser; cleared at once when run falls
    logic run_s1, run_s2;
    always_ff @(posedge clk or negedge run)
        if (!run) {run_s2, run_s1} <= 2'b00;
        else      {run_s2, run_s1} <= {run_s1, 1'b1};
    assign bias_en = run_s2;

    // glitch-free clock gate: the enable is taken while clk is low
    logic gate_en;
    always_latch
        if (!clk) gate_en = bias_en;
    assign clk_vin = clk & gate_en;

    // bias_ok synchroniser
    logic bok_s1, bok_s2;
    always_ff @(posedge clk or negedge run)
        if (!run) {bok_s2, bok_s1} <= 2'b00;
        else      {bok_s2, bok_s1} <= {bok_s1, bias_ok};

    // bias settle counter, counted with bias good only, then sw_en
    logic [CW-1:0] bias_cnt;
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            bias_cnt <= '0;
            sw_en    <= 1'b0;
        end else if (!bok_s2) begin
            bias_cnt <= '0;
            sw_en    <= 1'b0;
        end else if (bias_en && !sw_en) begin
            if (bias_cnt == CW'(N_BIAS - 1)) sw_en <= 1'b1;
            else                             bias_cnt <= bias_cnt + 1'b1;
        end

    // ss_done synchroniser
    logic ss_s1, ss_s2;
    always_ff @(posedge clk or negedge run)
        if (!run) {ss_s2, ss_s1} <= 2'b00;
        else      {ss_s2, ss_s1} <= {ss_s1, ss_done};

    // power good: armed by a low ss_done seen while sw_en is high, then N_PG cycles of high
    logic armed, pg_q;
    logic [PW-1:0] pg_cnt;
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            armed  <= 1'b0;
            pg_cnt <= '0;
            pg_q   <= 1'b0;
        end else if (!sw_en) begin
            armed  <= 1'b0;
            pg_cnt <= '0;
            pg_q   <= 1'b0;
        end else if (!ss_s2) begin
            armed  <= 1'b1;
            pg_cnt <= '0;
            pg_q   <= 1'b0;
        end else if (armed && !pg_q) begin
            if (pg_cnt == PW'(N_PG - 1)) pg_q <= 1'b1;
            else                         pg_cnt <= pg_cnt + 1'b1;
        end

    // drops at once, with or without a clock, when soft-start or bias is lost
    assign pg = pg_q & ss_done & bias_ok;
endmodule
