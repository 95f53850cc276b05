// pulsdm_seq_reset_tb: reset test of the wake-up sequencer in Icarus. Every register starts unknown (x), as at
// power-up; RST_N low (and EN low) must make all four outputs 0 or 1 at once, with the clock running, stopped
// low, stopped high or still unknown, and they must stay known through the release, the synchroniser, the N
// counted cycles and READY.
//
// Six copies of the design, each with its own inputs (x until its reset at 1.3 ns):
//   run_both    CLK running,      RST_N and EN low
//   stop_lo     CLK stopped low,  RST_N and EN low
//   stop_hi     CLK stopped high, RST_N and EN low
//   clk_x       CLK unknown,      RST_N and EN low
//   run_en      CLK running,      EN low, RST_N still unknown
//   stop_rst    CLK stopped low,  RST_N low, EN still unknown
// After 5 cycles in reset every clock runs, both controls rise (off the clock grid), and the run lasts N + 6
// cycles; then RST_N falls again with the clocks stopped (high for half the copies, low for the rest) and the
// outputs must still be known. Each output of each copy is checked 1 ps after every input or clock event and
// every 487 ns between events, from its reset on. The end prints `unknown_outputs = U` (the number of those
// checks that found x or z) and `checks = C`. A copy that does not reach READY after its release, or does not
// power down at the second reset, with no unknown output seen, makes the test void ($fatal): it has then not
// covered what it claims.
//
// Icarus: iverilog -g2012 -P pulsdm_seq_reset_tb.N=8 -s pulsdm_seq_reset_tb rtl/tb/pulsdm_seq_reset_tb.sv rtl/pulsdm_seq.sv
`timescale 1ns / 1ps
module pulsdm_seq_reset_tb #(
    parameter int unsigned N = 8
);
    localparam real T = 3906.25;              // CLK period, ns (256 kHz)
    localparam int K = 6;                     // copies
    localparam real TS = 487.0;               // sampling period between events, ns

    logic [K-1:0] clk, rst_n, en;
    logic [K-1:0] bias_en, clk_en, int_rst, ready;
    bit [K-1:0] armed = '0;                   // a copy is checked from its reset on
    string names[K] = '{"run_both", "stop_lo", "stop_hi", "clk_x", "run_en", "stop_rst"};

    for (genvar i = 0; i < K; i++) begin : g_dut
        pulsdm_seq #(.N(N)) dut (
            .clk(clk[i]), .rst_n(rst_n[i]), .en(en[i]),
            .bias_en(bias_en[i]), .clk_en(clk_en[i]), .int_rst(int_rst[i]), .ready(ready[i])
        );
    end

    int unsigned unknown_outputs = 0;
    int unsigned checks = 0;
    int unsigned copies_ready = 0;
    bit void_test = 1'b0;

    task automatic check_known(input string where);
        for (int i = 0; i < K; i++) if (armed[i]) begin
            logic [3:0] o;
            o = {bias_en[i], clk_en[i], int_rst[i], ready[i]};
            checks += 4;
            for (int b = 0; b < 4; b++) if ($isunknown(o[b])) begin
                unknown_outputs++;
                $display("FAIL at %0.3f ns, N %0d, %s %s: %s is %b (clk %b, rst_n %b, en %b)", $realtime, N, names[i],
                         where, b == 3 ? "bias_en" : b == 2 ? "clk_en" : b == 1 ? "int_rst" : "ready", o[b],
                         clk[i], rst_n[i], en[i]);
            end
        end
    endtask

    // 1 ps after every event on any input, and between events (x.777 ns never meets an event).
    always @(clk, rst_n, en) begin
        #0.001;
        check_known("after event");
    end
    initial begin
        #0.777;
        forever begin
            check_known("between events");
            #(TS);
        end
    end

    // Clocks: running copies toggle on the grid k * T/2; a stopped copy holds its level.
    bit [K-1:0] run = 6'b010001;               // run_both and run_en run from the start
    initial begin
        clk = {1'b0, 1'b0, 1'bx, 1'b1, 1'b0, 1'b0};   // stop_rst, run_en, clk_x, stop_hi, stop_lo, run_both
        forever begin
            #(T / 2);
            for (int i = 0; i < K; i++) if (run[i]) clk[i] = (clk[i] === 1'b1) ? 1'b0 : 1'b1;
        end
    end

    initial begin
        rst_n = 'x;
        en = 'x;
        #1.3;
        // reset: RST_N and EN low, except run_en (EN only) and stop_rst (RST_N only)
        rst_n = {1'b0, 1'bx, 1'b0, 1'b0, 1'b0, 1'b0};
        en    = {1'bx, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
        armed = '1;                            // checked at reset: 1 ps after this event
        #(5 * T);
        // every clock low now (clk_x gets a known level), then all run in phase from the next grid point
        clk = '0;
        run = '1;
        #(T + 0.3);
        rst_n = '1;                           // release, off the clock grid
        en = '1;
        #((N + 6) * T);
        for (int i = 0; i < K; i++) begin
            if (ready[i] === 1'b1) copies_ready++;
            else begin
                void_test = 1'b1;
                $display("FAIL N %0d, %s: READY not high %0d cycles after release", N, names[i], N + 6);
            end
        end
        // reset again with every clock stopped, half high and half low
        @(posedge clk[0]);
        #(T / 4 + 0.3);
        run[2:0] = '0;                        // stopped high
        @(negedge clk[3]);
        #(T / 4 + 0.3);
        run[5:3] = '0;                        // stopped low
        #(T);
        rst_n = '0;
        #(3 * T);
        for (int i = 0; i < K; i++)
            if (ready[i] !== 1'b0 || clk_en[i] !== 1'b0) begin
                void_test = 1'b1;
                $display("FAIL N %0d, %s: second reset with CLK stopped did not power down", N, names[i]);
            end
        $display("copies_ready: %0d of %0d reached READY after the release", copies_ready, K);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        // With unknowns found the figure already fails; without, a copy that missed READY voids the test.
        if (void_test && unknown_outputs == 0)
            $fatal(1, "reset test void: a copy did not reach READY, or did not power down again");
        $finish;
    end

    // Watchdog: the test simulates about 0.1 ms; this only catches a test that hangs.
    initial begin
        #(1.0e7);
        $fatal(1, "reset test void: it did not finish");
    end
endmodule
