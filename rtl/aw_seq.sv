// aw_seq: the wake-up sequencer of Aarwake (VDDD domain, sky130_fd_sc_hd).
//
// Ports (all VDDD logic):
//   clk      bench clock, 1 MHz, 50 %
//   run      RUN pin: high runs, low shuts down; asynchronous
//   ss_done  soft-start done, from the VIN domain through aw_ls's down path; asynchronous
//   bias_en  releases aw_bias (BEN) and the VIN-side clock
//   sw_en    enables switching and soft-start together (SWEN)
//   clk_vin  clk gated glitch-free by bias_en (CLKH after aw_ls); low while bias is off (R1)
//   pg       power good
//
// Behaviour (Aarwake architecture, "Blocks" aw_seq and "Start-up and modes"):
//   - run low clears every register at once and holds all outputs low (clk_vin falls at the
//     next low phase of clk, so it never makes a short pulse).
//   - run is synchronised by two flip-flops (cleared asynchronously by run low); bias_en
//     follows the synchronised run.
//   - N_BIAS cycles after bias_en, sw_en rises.
//   - pg rises N_PG cycles after a rising ss_done seen after sw_en (ss_done synchronised by
//     two flip-flops); a high ss_done that was already there before sw_en does not count
//     (design review R6). pg drops at once when the synchronised ss_done falls, and waits
//     for the next rising edge.
`timescale 1ns / 1ps
module aw_seq #(
    parameter int N_BIAS = 4,   // bias settle, clock cycles from bias_en to sw_en
    parameter int N_PG   = 8    // cycles from a rising ss_done to pg
) (
    input  logic clk,
    input  logic run,
    input  logic ss_done,
    output logic bias_en,
    output logic sw_en,
    output logic clk_vin,
    output logic pg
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

    // bias settle counter, then sw_en
    logic [CW-1:0] bias_cnt;
    always_ff @(posedge clk or negedge run)
        if (!run) begin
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
    logic armed;
    logic [PW-1:0] pg_cnt;
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            armed  <= 1'b0;
            pg_cnt <= '0;
            pg     <= 1'b0;
        end else if (!sw_en) begin
            armed  <= 1'b0;
            pg_cnt <= '0;
            pg     <= 1'b0;
        end else if (!ss_s2) begin
            armed  <= 1'b1;
            pg_cnt <= '0;
            pg     <= 1'b0;
        end else if (armed && !pg) begin
            if (pg_cnt == PW'(N_PG - 1)) pg <= 1'b1;
            else                         pg_cnt <= pg_cnt + 1'b1;
        end
endmodule
