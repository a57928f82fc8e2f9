// ==========================================================================================
// aw_seq_tb.sv  self-checking bench of the sequencer, RTL or gates
// ==========================================================================================
`timescale 1ns / 1ps
module aw_seq_tb;
    localparam int  N_BIAS = 4;        // as aw_seq's defaults: the netlist has no parameters
    localparam int  N_PG   = 20;
    localparam real T      = 1000.0;   // bench clock, 1 MHz
    localparam int  BOUND  = 4000;     // the whole bench, reference clock cycles
    localparam int  NPRINT = 40;       // failures printed in full

    // ---- clocks: a free reference, and CLK that the bench can hold at either level ---------
    logic ref_clk = 1'b0, clk = 1'b0, stop = 1'b0;
    always #(T / 2) ref_clk = ~ref_clk;
    always @(ref_clk) if (!stop) clk = ref_clk;

    // ---- the sequencer and the analog side ---------------------------------------------------
    logic run, ibias = 1'b1, ss_hold = 1'b0, ss_dump = 1'b0;
    logic bias_ok, ss_done;
    logic bias_en, sw_en, clk_vin, pg;

`ifdef GATE
    aw_seq dut (
`else
    aw_seq #(.N_BIAS(N_BIAS), .N_PG(N_PG)) dut (
`endif
        .clk(clk), .run(run), .ss_done(ss_done), .bias_ok(bias_ok),
        .bias_en(bias_en), .sw_en(sw_en), .clk_vin(clk_vin), .pg(pg));

    aw_analog_model ana (
        .bias_en(bias_en), .sw_en(sw_en), .clk_vin(clk_vin),
        .ibias(ibias), .ss_hold(ss_hold), .ss_dump(ss_dump),
        .bias_ok(bias_ok), .ss_done(ss_done));

    // ---- counting ---------------------------------------------------------------------------
    int    failures = 0, passes = 0;
    `include "aw_tb_finish.svh"
    string where = "power-on";
    bit    mon = 1'b0;                 // monitors on: from the end of the power-on reset

    function automatic void fail(input string what);
        failures++;
        if (failures <= NPRINT) $display("FAIL [%s] at %0.1f ns: %s", where, $realtime, what);
    endfunction

    function automatic void check(input bit ok, input string what);
        if (ok) passes++;
        else    fail(what);
    endfunction

    // ---- monitors: hold at every moment after reset ----------------------------------------
    // no unknown output (a reduction, not $isunknown: Icarus 13 misreads it on a concatenation)
    function automatic bit unknown_out();
        return (^{bias_en, sw_en, clk_vin, pg}) === 1'bx;
    endfunction
    always @(bias_en or sw_en or clk_vin or pg)
        if (mon && unknown_out()) fail("an output is x or z");
    always @(posedge ref_clk)
        if (mon && unknown_out()) fail("an output is x or z");

    // RUN low: everything low at once, clk_vin never rises
    always @(negedge run) if (mon) begin
        #2;
        if ({bias_en, sw_en, pg} !== 3'b000) fail("bias_en, sw_en or pg still high 2 ns after RUN fell");
    end
    always @(posedge clk) if (mon) begin
        #2;
        if (run === 1'b0 && {bias_en, sw_en, pg} !== 3'b000) fail("an output high with RUN low");
        if (sw_en === 1'b1 && bias_en !== 1'b1) fail("sw_en high with bias_en low");
    end

    // clk_vin: never rises without bias_en, no phase shorter than half a period
    realtime vin_rise = -1.0e9, vin_fall = -1.0e9;
    always @(posedge clk_vin) if (mon) begin
        if (run !== 1'b1)                   fail("clk_vin rose with RUN low");
        if (bias_en !== 1'b1)               fail("clk_vin rose with bias_en low");
        if ($realtime - vin_fall < T / 2 - 2) fail("clk_vin made a short low phase");
        vin_rise = $realtime;
    end
    always @(negedge clk_vin) if (mon) begin
        if ($realtime - vin_rise < T / 2 - 2) fail("clk_vin made a short high pulse");
        vin_fall = $realtime;
    end

    // pg follows the raw ss_done and bias_ok with no clock (design review R9)
    always @(negedge ss_done or negedge bias_ok) if (mon) begin
        #2;
        if (pg !== 1'b0) fail("pg still high 2 ns after ss_done or bias_ok fell");
    end

    // sw_en only after N_BIAS cycles of synchronised bias good, and off within the synchroniser
    int bok_edges = 0, bok_low_edges = 0;
    always @(posedge bias_ok) bok_edges = 0;
    always @(negedge bias_ok) bok_low_edges = 0;
    always @(posedge clk) begin
        bok_edges++;
        bok_low_edges++;
        #2;
        if (mon && bias_ok === 1'b0 && sw_en === 1'b1 && bok_low_edges > 3)
            fail("sw_en still high 3 cycles after bias_ok fell");
    end
    always @(posedge sw_en) if (mon) begin
        if (bias_ok !== 1'b1)         fail("sw_en rose with bias_ok low");
        if (bok_edges < N_BIAS + 2)   fail($sformatf("sw_en rose %0d cycles after bias_ok, under %0d", bok_edges, N_BIAS + 2));
    end

    // pg only after a rising ss_done seen after sw_en (design review R6), N_PG cycles on
    bit ss_fresh = 1'b0;
    int ss_edges = 0;
    always @(posedge ss_done) begin ss_fresh = 1'b1; ss_edges = 0; end
    always @(posedge sw_en)   if (ss_done === 1'b1) ss_fresh = 1'b0;
    always @(negedge sw_en)   ss_fresh = 1'b0;
    always @(posedge clk)     ss_edges++;
    always @(posedge pg) if (mon) begin
        if ({ss_done, bias_ok, sw_en} !== 3'b111) fail("pg rose without ss_done, bias_ok and sw_en");
        if (!ss_fresh)            fail("pg rose from an ss_done that was high before sw_en");
        if (ss_edges < N_PG)      fail($sformatf("pg rose %0d cycles after ss_done, under %0d", ss_edges, N_PG));
    end

    // events seen since a mark
    bit saw_bias_en = 0, saw_sw_en = 0, saw_pg = 0;
    int vin_pulses = 0;
    always @(posedge bias_en) saw_bias_en = 1;
    always @(posedge sw_en)   saw_sw_en = 1;
    always @(posedge pg)      saw_pg = 1;
    always @(posedge clk_vin) vin_pulses++;
    task automatic mark();
        saw_bias_en = 0; saw_sw_en = 0; saw_pg = 0; vin_pulses = 0;
    endtask

    // ---- steps ------------------------------------------------------------------------------
    // rising CLK edges until a signal is high, up to a limit: 0 bias_en, 1 sw_en, 2 pg,
    // 3 bias_ok, 4 ss_done, 5 sw_en low
    function automatic logic pick(input int which);
        case (which)
            0: return bias_en;
            1: return sw_en;
            2: return pg;
            3: return bias_ok;
            4: return ss_done;
            default: return !sw_en;
        endcase
    endfunction
    task automatic cycles_until(input int which, input int limit, output int n);
        n = 0;
        while (pick(which) !== 1'b1 && n < limit) begin
            @(posedge clk);
            #2;
            n++;
        end
    endtask

    // wait for an asynchronous event, bounded by reference cycles
    task automatic wait_high(input int which, input int limit, output bit ok);
        int k = 0;
        while (pick(which) !== 1'b1 && k < 4 * limit) begin
            #(T / 4);
            k++;
        end
        ok = (pick(which) === 1'b1);
    endtask

    // RUN high PHASE ns after a rising CLK edge, then on through the stages up to UPTO:
    // 0 synchroniser, 1 bias wait, 2 bias count, 3 SS ramp, 4 PG count, 5 running
    localparam int SYNC = 0, BIAS_WAIT = 1, BIAS_COUNT = 2, SS_RAMP = 3, PG_COUNT = 4, RUNNING = 5;
    task automatic wake(input real phase, input int upto);
        int n;
        bit ok;
        @(posedge clk);
        #(phase) run = 1'b1;
        if (upto == SYNC) begin @(posedge clk); return; end
        cycles_until(0, 10, n);
        check(n == 2, $sformatf("bias_en took %0d cycles after RUN, expected 2", n));
        if (upto == BIAS_WAIT) begin @(posedge clk); return; end
        wait_high(3, 20, ok);
        check(ok, "no bias_ok after bias_en");
        check(sw_en === 1'b0, "sw_en high before bias_ok");
        if (upto == BIAS_COUNT) begin repeat (3) @(posedge clk); return; end
        cycles_until(1, 20, n);
        check(bok_edges == N_BIAS + 2, $sformatf("sw_en took %0d cycles after bias_ok, expected %0d", bok_edges, N_BIAS + 2));
        if (upto == SS_RAMP) begin repeat (5) @(posedge clk); return; end
        wait_high(4, 60, ok);
        check(ok, "no ss_done after sw_en");
        check(pg === 1'b0, "pg high before ss_done");
        if (upto == PG_COUNT) begin repeat (10) @(posedge clk); return; end
        cycles_until(2, 60, n);
        check(ss_edges == N_PG + 2, $sformatf("pg took %0d cycles after ss_done, expected %0d", ss_edges, N_PG + 2));
    endtask

    // pg again after a new rising ss_done, while sw_en stays high
    task automatic pg_again(input string what);
        int n;
        bit ok;
        wait_high(4, 80, ok);
        check(ok, $sformatf("no new ss_done %s", what));
        cycles_until(2, 60, n);
        check(ss_edges == N_PG + 2, $sformatf("pg took %0d cycles after the new ss_done %s, expected %0d", ss_edges, what, N_PG + 2));
    endtask

    // RUN low PHASE ns after a rising CLK edge; clk_vin low by the next falling CLK edge
    task automatic shut(input real phase);
        @(posedge clk);
        #(phase) run = 1'b0;
        #2 check({bias_en, sw_en, pg} === 3'b000, "bias_en, sw_en, pg not low at once after RUN fell");
        if (clk === 1'b1) @(negedge clk);
        #2 check(clk_vin === 1'b0, "clk_vin not low at the first falling CLK after RUN fell");
        mark();
        repeat (4) @(posedge clk);
        #2 check(vin_pulses == 0 && {bias_en, sw_en, clk_vin, pg} === 4'b0000,
                 "outputs or clk_vin active in shutdown");
    endtask

    // ---- the cases --------------------------------------------------------------------------
    real phases[4] = '{100.0, 350.0, 620.0, 880.0};
    int  n, t0;
    bit  ok;
    realtime t_stop, t_pgfall;

    initial begin
        // power-on: RUN unknown for three cycles, then low; from here no output may be unknown
        run = 1'bx;
        repeat (3) @(posedge ref_clk);
        #100 run = 1'b0;
        repeat (2) @(posedge clk);
        #2;
        check(!unknown_out(), "an output unknown after the power-on reset");
        check({bias_en, sw_en, clk_vin, pg} === 4'b0000, "outputs not low with RUN low");
        mon = 1'b1;

        // wake at four phases of CLK, to pg, and shut down at four others
        where = "wake";
        foreach (phases[i]) begin
            wake(phases[i], RUNNING);
            repeat (3) @(posedge clk);
            shut(phases[3 - i]);
        end

        // RUN low in every stage, in CLK's high and low phase
        where = "run low";
        for (int stage = SYNC; stage <= RUNNING; stage++)
            for (int hi = 0; hi < 2; hi++) begin
                wake(phases[(stage + hi) % 4], stage);
                shut(hi ? 250.0 : 750.0);
            end

        // RUN pulses shorter than the synchroniser wake nothing; a longer one no more than bias
        where = "short run";
        foreach (phases[i]) begin
            mark();
            @(posedge clk);
            #(phases[i]) run = 1'b1;
            #(phases[3 - i] / 2 + 50) run = 1'b0;
            repeat (4) @(posedge clk);
            #2 check(!saw_bias_en && !saw_sw_en && !saw_pg && vin_pulses == 0,
                     $sformatf("a RUN pulse of %0.0f ns woke the sequencer", phases[3 - i] / 2 + 50));
        end
        foreach (phases[i]) begin
            mark();
            @(posedge clk);
            #(phases[i]) run = 1'b1;
            #(1200.0 + 300.0 * i) run = 1'b0;
            repeat (4) @(posedge clk);
            #2 check(!saw_sw_en && !saw_pg, $sformatf("a RUN pulse of %0.0f ns raised sw_en or pg", 1200.0 + 300.0 * i));
        end

        // bias_ok missing: bias_en and the clock on, no switching, no pg
        where = "bias missing";
        ibias = 1'b0;
        mark();
        wake(300.0, BIAS_WAIT);
        repeat (60) @(posedge clk);
        #2 check(!saw_sw_en && !saw_pg && bias_en === 1'b1 && vin_pulses > 55,
                 "without bias_ok: sw_en or pg rose, or bias_en or clk_vin stopped");
        shut(600.0);

        // bias_ok low at wake, then late; a one-cycle dip during the count restarts it
        where = "bias late";
        wake(450.0, BIAS_WAIT);
        repeat (20) @(posedge clk);
        check(sw_en === 1'b0, "sw_en rose before bias_ok");
        ibias = 1'b1;
        wait_high(3, 20, ok);
        check(ok, "no bias_ok after IBIAS came");
        repeat (3) @(posedge clk);
        #300 ibias = 1'b0;
        #1500 ibias = 1'b1;
        mark();
        wait_high(3, 20, ok);
        check(ok && !saw_sw_en, "sw_en rose through a dip of bias_ok");
        cycles_until(1, 20, n);
        check(bok_edges == N_BIAS + 2, $sformatf("sw_en took %0d cycles after bias_ok came back, expected %0d", bok_edges, N_BIAS + 2));
        pg_again("after a late bias");

        // bias_ok lost while running: pg at once, sw_en within the synchroniser, then again
        where = "bias lost";
        repeat (5) @(posedge clk);
        #(330) ibias = 1'b0;
        cycles_until(5, 10, n);
        check(n <= 3, $sformatf("sw_en fell %0d cycles after IBIAS went, expected 3 at most", n));
        repeat (10) @(posedge clk);
        ibias = 1'b1;
        wait_high(3, 20, ok);
        check(ok, "no bias_ok after IBIAS came back");
        cycles_until(1, 20, n);
        check(bok_edges == N_BIAS + 2, $sformatf("sw_en took %0d cycles after bias_ok came back, expected %0d", bok_edges, N_BIAS + 2));
        pg_again("after bias came back");

        // ss_done falls while running: pg at once, and only again after a new rise
        where = "ss lost";
        repeat (5) @(posedge clk);
        #(710) ss_dump = 1'b1;
        #500 ss_dump = 1'b0;
        check(pg === 1'b0, "pg high with ss_done low");
        pg_again("after ss_done fell");

        // ss_done already high at restart (design review R6): no pg without a new rising edge
        where = "ss high at restart";
        ss_hold = 1'b1;
        shut(300.0);
        wake(500.0, SS_RAMP);
        check(ss_done === 1'b1, "the bench's ss_done was not high at restart");
        mark();
        repeat (3 * N_PG) @(posedge clk);
        #2 check(!saw_pg && pg === 1'b0, "pg rose from an ss_done that was high before sw_en");
        ss_hold = 1'b0;
        ss_dump = 1'b1;
        #1000 ss_dump = 1'b0;
        pg_again("after the held ss_done fell");

        // CLK stops high, then low, while running: pg drops with no clock (R9), and comes back
        for (int lvl = 1; lvl >= 0; lvl--) begin
            where = lvl ? "clock stops high" : "clock stops low";
            repeat (3) @(posedge clk);
            if (lvl) #200; else #700;
            stop = 1'b1;
            t_stop = $realtime;
            for (int k = 0; k < 2000 && pg !== 1'b0; k++) #10;   // up to 20 us, 10 ns steps
            t_pgfall = $realtime;
            check(pg === 1'b0 && t_pgfall - t_stop <= 5000.0,
                  $sformatf("pg fell %0.0f ns after CLK stopped, limit 5000", t_pgfall - t_stop));
            #(20000.0 - (t_pgfall - t_stop));
            check(pg === 1'b0 && ss_done === 1'b0 && clk_vin === lvl[0],
                  "with CLK stopped: pg or ss_done high, or clk_vin not at CLK's level");
            stop = 1'b0;
            pg_again("after CLK resumed");
        end

        // RUN low with CLK stopped low: all low at once; then nothing toggles with CLK back
        where = "run low, clock stopped";
        repeat (3) @(posedge clk);
        #700 stop = 1'b1;
        #3000 run = 1'b0;
        #2 check({bias_en, sw_en, clk_vin, pg} === 4'b0000, "outputs not low at once with CLK stopped");
        #5000 stop = 1'b0;
        mark();
        repeat (5) @(posedge clk);
        #2 check(vin_pulses == 0 && {bias_en, sw_en, clk_vin, pg} === 4'b0000,
                 "outputs or clk_vin active with RUN low after CLK resumed");
        wake(200.0, RUNNING);

        // RUN low with CLK stopped high: bias_en, sw_en, pg at once; clk_vin at CLK's first fall
        where = "run low, clock stopped high";
        repeat (3) @(posedge clk);
        #200 stop = 1'b1;
        #3000 run = 1'b0;
        #2 check({bias_en, sw_en, pg} === 3'b000, "bias_en, sw_en or pg not low at once with CLK stopped");
        #5000 stop = 1'b0;
        @(negedge clk);
        #2 check(clk_vin === 1'b0, "clk_vin not low at the first falling CLK after it resumed");
        mark();
        repeat (5) @(posedge clk);
        #2 check(vin_pulses == 0, "clk_vin toggled with RUN low after CLK resumed");

        // a last wake after all of it
        where = "last wake";
        wake(800.0, RUNNING);
        shut(400.0);

        finish_bench();
    end

    // ---- a bound by clock count -------------------------------------------------------------
    initial begin
        repeat (BOUND) @(posedge ref_clk);
        where = "bound";
        fail($sformatf("bench did not finish within %0d clock cycles", BOUND));
        finish_bench();
    end
endmodule
