// Bench of aw_seq: drives RUN, CLK and ss_done through the cases of the Aarwake architecture
// ("Blocks" aw_seq, "Start-up and modes") and design review R1 and R6, counts the checks that
// fail, and prints each failure, then "failures = N" and "N passed, N failed".
`timescale 1ns / 1ps
module aw_seq_tb;
    localparam int N_BIAS = 4;
    localparam int N_PG   = 8;
    localparam real T     = 1000.0;   // 1 MHz bench clock

    logic clk = 1'b0, run, ss_done = 1'b0;  // run starts unknown, then falls: the power-on reset
    logic bias_en, sw_en, clk_vin, pg;
    int failures = 0, passes = 0;

    aw_seq #(.N_BIAS(N_BIAS), .N_PG(N_PG)) dut (
        .clk(clk), .run(run), .ss_done(ss_done),
        .bias_en(bias_en), .sw_en(sw_en), .clk_vin(clk_vin), .pg(pg));

    always #(T / 2) clk = ~clk;

    task automatic check(input bit ok, input string what);
        if (ok) passes++;
        else begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // clk_vin never makes a pulse shorter than half a period, and never toggles without bias
    realtime rise_t = 0;
    always @(posedge clk_vin) begin
        rise_t = $realtime;
        check(bias_en === 1'b1 || $realtime - rise_t < 1, "clk_vin rose with bias_en low");
    end
    always @(negedge clk_vin)
        check($realtime - rise_t > T / 2 - 1, "clk_vin made a short pulse");

    // count rising clock edges until a signal is high, up to a limit of cycles
    // which: 0 bias_en, 1 sw_en, 2 pg
    function automatic logic pick(input int which);
        case (which)
            0: return bias_en;
            1: return sw_en;
            default: return pg;
        endcase
    endfunction
    task automatic cycles_until(input int which, input int limit, output int n);
        n = 0;
        while (pick(which) !== 1'b1 && n < limit) begin
            @(posedge clk);
            #1;
            n++;
        end
    endtask

    int n, k, vin_pulses;
    always @(posedge clk_vin) vin_pulses++;

    initial begin
        run = 1'b0;
        // shutdown: everything low, clk_vin quiet
        vin_pulses = 0;
        repeat (5) @(posedge clk);
        #1;
        check({bias_en, sw_en, clk_vin, pg} === 4'b0000, "outputs not low with RUN low");
        check(vin_pulses == 0, "clk_vin toggled with RUN low");

        // wake: RUN rises just after a clock edge
        #100 run = 1'b1;
        cycles_until(0, 10, n);
        check(n == 2, $sformatf("bias_en took %0d cycles after RUN, expected 2", n));
        cycles_until(1, 20, n);
        check(n == N_BIAS, $sformatf("sw_en took %0d cycles after bias_en, expected %0d", n, N_BIAS));
        check(pg === 1'b0, "pg high before ss_done");

        // soft-start ends: pg N_PG cycles after the synchronised rising edge
        repeat (20) @(posedge clk);
        #300 ss_done = 1'b1;
        cycles_until(2, 40, n);
        check(n == N_PG + 2, $sformatf("pg took %0d cycles after ss_done, expected %0d", n, N_PG + 2));

        // ss_done falls: pg drops after the synchroniser, and comes back only after a new rise
        repeat (5) @(posedge clk);
        #200 ss_done = 1'b0;
        repeat (3) @(posedge clk);
        #1 check(pg === 1'b0, "pg still high 3 cycles after ss_done fell");
        repeat (5) @(posedge clk);
        #200 ss_done = 1'b1;
        cycles_until(2, 40, n);
        check(n == N_PG + 2, $sformatf("pg took %0d cycles after the second ss_done, expected %0d", n, N_PG + 2));

        // RUN low in the high phase of clk: outputs but clk_vin drop at once, clk_vin at clk's fall
        @(posedge clk);
        #100 run = 1'b0;
        #1 check({bias_en, sw_en, pg} === 3'b000, "bias_en, sw_en, pg not low at once after RUN fell");
        @(negedge clk);
        #1 check(clk_vin === 1'b0, "clk_vin not low at the first falling clk after RUN fell");
        vin_pulses = 0;
        repeat (5) @(posedge clk);
        check(vin_pulses == 0, "clk_vin toggled after RUN fell");

        // restart with ss_done stuck high from the last run (R6): no pg without a new rising edge
        #100 run = 1'b1;
        cycles_until(1, 20, n);
        check(sw_en === 1'b1, "sw_en did not rise on restart");
        repeat (3 * N_PG) @(posedge clk);
        #1 check(pg === 1'b0, "pg rose from an ss_done that was high before sw_en");
        ss_done = 1'b0;
        repeat (4) @(posedge clk);
        #300 ss_done = 1'b1;
        cycles_until(2, 40, n);
        check(n == N_PG + 2, $sformatf("pg after a fresh ss_done took %0d cycles", n));

        // a RUN pulse shorter than the synchroniser wakes nothing
        run = 1'b0;
        ss_done = 1'b0;
        repeat (3) @(posedge clk);
        #200 run = 1'b1;
        #300 run = 1'b0;
        repeat (5) @(posedge clk);
        #1 check({bias_en, sw_en, clk_vin, pg} === 4'b0000, "a short RUN pulse woke the sequencer");

        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passes, failures);
        $finish;
    end

    // a bound on the bench by clock count, never by time
    initial begin
        repeat (400) @(posedge clk);
        failures++;
        $display("FAIL: bench did not finish within 400 clock cycles");
        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passes, failures);
        $finish;
    end
endmodule
