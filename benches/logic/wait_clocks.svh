// Shared by the sequencer's benches (included inside each bench module, which has `clk`):
// wait n rising clock edges, then 13 ns more, so that inputs change away from the clock edge.
task automatic wait_cycles(int n);
    repeat (n) @(posedge clk);
    #13;
endtask
