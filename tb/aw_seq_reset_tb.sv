// ==========================================================================================
// aw_seq_reset_tb.sv  no unknown output after reset, RTL or gates
// ==========================================================================================
`timescale 1ns / 1ps
module aw_seq_reset_tb;
    localparam real T     = 1000.0;   // bench clock, 1 MHz
    localparam int  BOUND = 200;      // reference clock cycles

    // ---- two sequencers: a: CLK running from power-on; b: CLK held low until after reset ------
    logic clk = 1'b0, clk_b = 1'b0, run, ss_done, bias_ok;
    logic [3:0] out_a, out_b;         // {bias_en, sw_en, clk_vin, pg}
    always #(T / 2) clk = ~clk;

    wire  [1:0] clks = {clk_b, clk};
    wire  [3:0] outs [2];
    assign out_a = outs[0];
    assign out_b = outs[1];
    for (genvar i = 0; i < 2; i++) begin : dut
`ifdef GATE
        aw_seq u (
`else
        aw_seq #(.N_BIAS(4), .N_PG(20)) u (
`endif
            .clk(clks[i]), .run(run), .ss_done(ss_done), .bias_ok(bias_ok),
            .bias_en(outs[i][3]), .sw_en(outs[i][2]), .clk_vin(outs[i][1]), .pg(outs[i][0]));
    end

    int  failures = 0, passes = 0;
    `include "aw_tb_finish.svh"
    bit  mon = 1'b0;

    function automatic void check(input bit ok, input string what);
        if (ok) passes++;
        else begin
            failures++;
            if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endfunction

    // reductions, not $isunknown: Icarus 13 misreads that on a concatenation
    function automatic bit unknown(input logic [3:0] v);
        return (^v) === 1'bx;
    endfunction

    // ---- after reset: known at every change and every half period -------------------------
    always @(out_a or out_b) if (mon) begin
        if (unknown(out_a)) check(0, $sformatf("sequencer a: output x or z (%b)", out_a));
        if (unknown(out_b)) check(0, $sformatf("sequencer b: output x or z (%b)", out_b));
    end
    always @(clk) if (mon) begin
        #1;
        check(!unknown(out_a) && !unknown(out_b), $sformatf("output x or z (a %b, b %b)", out_a, out_b));
    end

    task automatic edges(input int n);
        repeat (n) @(posedge clk);
        #2;
    endtask

    initial begin
        // power-on: RUN, ss_done and bias_ok unknown (VIN absent, shifters unpowered)
        run = 1'bx;
        ss_done = 1'bx;
        bias_ok = 1'bx;
        edges(3);
        #100 run = 1'b0;
        // b, with its clock low, is known at once; a after one full clock cycle
        #2 check(!unknown(out_b) && out_b === 4'b0000, $sformatf("b not low at once after RUN fell (%b)", out_b));
        @(negedge clk);
        edges(1);
        check(!unknown(out_a) && out_a === 4'b0000, $sformatf("a not low one cycle after RUN fell (%b)", out_a));
        mon = 1'b1;

        // still known with the inputs unknown, and with b's clock starting
        edges(5);
        force clk_b = clk;
        edges(5);
        check(out_a === 4'b0000 && out_b === 4'b0000, "outputs not low in reset with inputs unknown");

        // a wake with the inputs driven: every output stays known
        ss_done = 1'b0;
        bias_ok = 1'b0;
        edges(2);
        #300 run = 1'b1;
        edges(4);
        bias_ok = 1'b1;
        edges(8);
        check(out_a[2] === 1'b1 && out_b[2] === 1'b1, "sw_en not high after bias_ok");
        #400 ss_done = 1'b1;
        edges(24);
        check(out_a[0] === 1'b1 && out_b[0] === 1'b1, "pg not high after ss_done");

        // inputs unknown again while running: outputs unknown through pg's gate are the inputs'
        // own, so RUN goes low first
        #200 run = 1'b0;
        #2 check(out_a === 4'b0000 || out_a === 4'b0010, "a not reset at once by RUN");
        ss_done = 1'bx;
        bias_ok = 1'bx;
        edges(5);
        check(out_a === 4'b0000 && out_b === 4'b0000, "outputs not low in reset with inputs unknown again");

        finish_bench();
    end

    initial begin
        repeat (BOUND) @(posedge clk);
        failures++;
        $display("FAIL: bench did not finish within %0d clock cycles", BOUND);
        finish_bench();
    end
endmodule
