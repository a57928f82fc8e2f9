// ==========================================================================================
// aw_analog_model.sv  what aw_analog returns to the sequencer
// ==========================================================================================
`timescale 1ns / 1ps
module aw_analog_model #(
    parameter real T_BIAS = 3000.0,   // BEN to bias good, ns
    parameter real T_SS   = 30000.0,  // SS from 0 to the SSDONE threshold, ns
    parameter real T_DIS  = 200.0,    // SS discharge, full scale, ns
    parameter real T_LOSS = 1500.0,   // clock-loss timer: 1.5 periods (design review R9)
    parameter real DT     = 37.0      // step, ns: prime to the period, so edges take every phase
) (
    input  logic bias_en,             // BEN
    input  logic sw_en,               // SWEN
    input  logic clk_vin,             // CLKH
    input  logic ibias,               // bench: IBIAS present
    input  logic ss_hold,             // bench: SS kept charged whatever else (design review R6)
    input  logic ss_dump,             // bench: SS discharged on demand
    output logic bias_ok,             // bias good (design review R10)
    output logic ss_done              // SS past its threshold
);
    real    ss     = 0.0;             // SS, share of the threshold
    real    t_bias = 0.0;             // time with BEN high and IBIAS present
    real    t_edge = 0.0;             // last CLKH edge
    logic   clk_lost;

    initial begin
        bias_ok = 1'b0;
        ss_done = 1'b0;
        clk_lost = 1'b0;
    end

    always @(clk_vin or posedge bias_en) t_edge = $realtime;

    // ---- one step: the grid starts off the clock's (integer ns), so no step meets an edge --
    initial begin
        #(DT / 2.0 + 0.3);
        forever begin
            step();
            #(DT);
        end
    end

    task automatic step();
        // bias good after T_BIAS of BEN with IBIAS; lost at once without either
        if (bias_en === 1'b1 && ibias === 1'b1) t_bias = t_bias + DT;
        else                                    t_bias = 0.0;
        bias_ok = (t_bias >= T_BIAS);

        // clock-loss timer on the VIN side: only while BEN releases the clock
        clk_lost = (bias_en === 1'b1) && ($realtime - t_edge > T_LOSS);

        // SS: ramps with SWEN, bias and clock; discharged by clock loss, bias loss, SWEN low
        if (ss_dump === 1'b1 || (ss_hold !== 1'b1 && (clk_lost || !bias_ok || sw_en !== 1'b1)))
            ss = (ss - DT / T_DIS > 0.0) ? ss - DT / T_DIS : 0.0;
        else if (sw_en === 1'b1)
            ss = (ss + DT / T_SS < 1.2) ? ss + DT / T_SS : 1.2;
        ss_done = (ss >= 1.0);
    endtask
endmodule
