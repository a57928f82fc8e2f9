// ==========================================================================================
// aw_tb_finish.svh  a bench's closing counts
// ==========================================================================================
// included in a bench's module body, after its failures and passes counters
task automatic finish_bench();
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", passes, failures);
    $finish;
endtask
