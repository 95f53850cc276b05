// pulsdm_seq_tb: self-checking bench of the wake-up sequencer against a reference model of its behaviour.
//
// The model is written here from the specification of the sequencer (architecture.md, Modes; DR-7), not from
// the RTL's registers: it counts the CLK rises seen since power-down was last released.
//   power-down (RST_N or EN low, asynchronous, clock or no clock): the count is 0;
//   every CLK rise while RST_N and EN are high adds one;
//   bias_en = clk_en = (count >= 2)    released through two flops;
//   ready = (count >= N + 2), int_rst = !ready    then exactly N counted reset cycles.
// The outputs are compared to the model 1 ps after every input or clock event, and between events every 487 ns
// at x.777 ns. No input moves on the clock grid (k * T/2) or at a sampling instant, so no check races the
// design; the bench checks both and counts a coincidence as a failure. Besides the model, two properties are checked from the outputs alone: clk_en rises on the
// 2nd CLK rise after release, and READY rises after exactly N rises with clk_en high and int_rst high.
//
// Scenarios: power-down entered by RST_N and by EN with CLK running, stopped high and stopped low (outputs
// must change with no clock edge); release through the two flops; exactly N counted cycles then READY; RST_N
// or EN dropped and raised at every cycle of the synchroniser and the count, in both clock levels and within
// 0.05 to 1 ns of the edges, never shortening the count (DR-7); a fixed-seed random sequence of RST_N, EN and
// clock stops. Each failed check prints a line starting FAIL; the end prints `failures = F` and `checks = C`,
// the only lines with an equals sign (signoff reads every `name = value`).
//
// Releases exactly at a clock edge are not simulated: in silicon that is the synchroniser's recovery window
// and in zero-delay RTL the outcome is an event-order race; releases 0.05 ns either side of an edge are.
//
// Icarus: iverilog -g2012 -P pulsdm_seq_tb.N=12 -s pulsdm_seq_tb rtl/tb/pulsdm_seq_tb.sv rtl/pulsdm_seq.sv
`timescale 1ns / 1ps
module pulsdm_seq_tb #(
    parameter int unsigned N = 8,             // reset cycles of the device under test
    parameter int unsigned SEED = 20261223,   // random sequence, fixed
    parameter int unsigned RANDOM_EVENTS = 4000
);
    localparam real T = 3906.25;              // CLK period, ns (256 kHz)
    localparam real TS = 487.0;               // sampling period between events, ns

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic bias_en, clk_en, int_rst, ready;

    pulsdm_seq #(.N(N)) dut (
        .clk(clk), .rst_n(rst_n), .en(en),
        .bias_en(bias_en), .clk_en(clk_en), .int_rst(int_rst), .ready(ready)
    );

    int unsigned failures = 0;
    int unsigned checks = 0;
    bit checking = 1'b0;                      // set once the first power-down is applied

    // ---- Clock: edges only on the grid k*T/2; it can stop at either level and restart on the grid ----
    bit clk_run = 1'b1;
    int unsigned rises = 0;                   // every CLK rise since time 0
    realtime t_rise = 0.0;                    // time of the last CLK rise
    initial forever begin
        #(T / 2);
        if (clk_run) clk = ~clk;
    end
    always @(posedge clk) begin
        rises++;
        t_rise = $realtime;
    end

    // ---- Reference model ----
    int unsigned m_rises = 0;                 // CLK rises since power-down was last released (saturates)
    function automatic bit m_pd();
        return !(rst_n === 1'b1 && en === 1'b1);
    endfunction
    always @(rst_n, en) if (m_pd()) m_rises = 0;
    always @(posedge clk) if (!m_pd() && m_rises < 100000) m_rises++;

    task automatic check_one(input string what, input logic got, input logic exp, input string where);
        checks++;
        if (got !== exp) begin
            failures++;
            $display("FAIL at %0.3f ns, N %0d, %s: %s is %b, model %b (%0d rises since release; rst_n %b, en %b, clk %b)",
                     $realtime, N, where, what, got, exp, m_rises, rst_n, en, clk);
        end
    endtask

    task automatic check_model(input string where);
        logic e_on, e_ready;
        if (!checking) return;
        e_on = (m_rises >= 2);
        e_ready = (m_rises >= N + 2);
        check_one("bias_en", bias_en, e_on, where);
        check_one("clk_en", clk_en, e_on, where);
        check_one("int_rst", int_rst, !e_ready, where);
        check_one("ready", ready, e_ready, where);
    endtask

    task automatic check_true(input bit ok, input string msg);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns, N %0d: %s", $realtime, N, msg);
        end
    endtask

    // Compared 1 ps after every input or clock event ...
    always @(clk, rst_n, en) begin
        #0.001;
        check_model("after event");
    end
    // ... and between events.
    initial begin
        #0.777;
        forever begin
            check_model("between events");
            #(TS);
        end
    end

    // ---- Properties from the outputs alone ----
    int unsigned p_rises = 0;                 // CLK rises since release, counted by this monitor
    int unsigned p_counted = 0;               // CLK rises with clk_en and int_rst high just before the edge
    int unsigned n_ready = 0;                 // READY rises seen
    always @(rst_n, en) if (m_pd()) begin
        p_rises = 0;
        p_counted = 0;
    end
    always @(posedge clk) if (!m_pd()) begin
        p_rises++;
        // the design's outputs are read before its flops update (nonblocking), i.e. as the edge found them
        if (clk_en === 1'b1 && int_rst === 1'b1) p_counted++;
    end
    always @(posedge clk_en) if (checking)
        check_true(p_rises == 2, $sformatf("clk_en rose %0d CLK rises after release, not 2", p_rises));
    always @(posedge ready) if (checking) begin
        n_ready++;
        check_true(p_counted == N, $sformatf("READY rose after %0d counted reset cycles, not N (%0d)", p_counted, N));
        check_true(p_rises == N + 2, $sformatf("READY rose %0d CLK rises after release, not N + 2 (%0d)", p_rises, N + 2));
    end

    // ---- Stimulus helpers ----
    // Wait until absolute time t (ns).
    task automatic wait_until(input realtime t);
        if (t > $realtime) #(t - $realtime);
    endtask
    task automatic wait_rises(input int unsigned k);
        repeat (k) @(posedge clk);
    endtask
    // Stop the clock at a level: wait until it sits there a quarter period, then hold it.
    task automatic stop_clock(input logic level);
        if (!clk_run) clk_run = 1'b1;
        if (level) @(posedge clk); else @(negedge clk);
        #(T / 4);
        clk_run = 1'b0;
    endtask
    task automatic start_clock();
        clk_run = 1'b1;
    endtask
    // A control never moves on the clock grid (that would be an event-order race, not a test): guarded here.
    function automatic bit on_grid(input realtime t);
        realtime r;
        r = t - $floor(t / (T / 2)) * (T / 2);
        return r < 0.01 || r > T / 2 - 0.01;
    endfunction
    always @(rst_n, en) if (checking && on_grid($realtime))
        check_true(1'b0, "bench error: a control moved on the clock grid");
    // Nor does any input or clock event fall on a sampling instant (0.777 + k * TS ns).
    function automatic bit on_sample(input realtime t);
        realtime r;
        r = (t - 0.777) - $floor((t - 0.777) / TS) * TS;
        return r < 0.0005 || r > TS - 0.0005;
    endfunction
    always @(clk, rst_n, en) if (checking && on_sample($realtime))
        check_true(1'b0, "bench error: an event fell on a sampling instant");
    // Drive one control: 0 = rst_n, 1 = en.
    task automatic drive(input int sel, input logic v);
        if (sel == 0) rst_n = v; else en = v;
    endtask
    function automatic string name_of(input int sel);
        return sel == 0 ? "RST_N" : "EN";
    endfunction
    // Power-down now, then its state must be at the outputs with no clock edge in between.
    task automatic drop_and_check(input int sel, input string where);
        int unsigned r0;
        r0 = rises;
        drive(sel, 1'b0);
        #0.002;
        check_true(rises == r0 && bias_en === 1'b0 && clk_en === 1'b0 && int_rst === 1'b1 && ready === 1'b0,
                   $sformatf("%s low %s: outputs %b%b%b%b (bias_en clk_en int_rst ready) not in power-down at once",
                             name_of(sel), where, bias_en, clk_en, int_rst, ready));
    endtask
    // Wake from power-down (clock running) and wait for READY plus two cycles; READY must come.
    task automatic wake_and_settle(input string where);
        int unsigned n0;
        n0 = n_ready;
        rst_n = 1'b1;
        en = 1'b1;
        wait_rises(N + 4);
        check_true(n_ready == n0 + 1 && ready === 1'b1,
                   $sformatf("%s: READY did not rise once within N + 4 CLK rises of release", where));
    endtask

    // ---- Scenarios ----
    // 1. Power-on into power-down, release through the two flops, exactly N counted cycles, READY.
    task automatic sc_power_on();
        int unsigned r_on, r_ready;
        wait_until(1.3);
        rst_n = 1'b0;
        en = 1'b0;
        checking = 1'b1;
        wait_rises(3);
        wait_until(t_rise + 0.6 * T + 0.3);   // in the low half
        en = 1'b1;
        wait_until($realtime + 100.0);
        check_model("EN high, RST_N still low");
        rst_n = 1'b1;
        // the rise after which each output is first seen high (0: never within N + 4 rises)
        r_on = 0;
        r_ready = 0;
        for (int i = 1; i <= int'(N) + 4; i++) begin
            @(posedge clk);
            #1.0;
            if (r_on == 0 && clk_en === 1'b1) r_on = i;
            if (r_ready == 0 && ready === 1'b1) r_ready = i;
        end
        check_true(r_on == 2, $sformatf("power-on: clk_en first high after rise %0d of the release, not 2", r_on));
        check_true(r_ready == N + 2, $sformatf("power-on: READY first high after rise %0d of the release, not N + 2", r_ready));
    endtask

    // 2. Power-down entered by RST_N and by EN, with CLK running, stopped high and stopped low.
    task automatic sc_entry();
        string where;
        for (int sel = 0; sel < 2; sel++) begin
            for (int mode = 0; mode < 3; mode++) begin
                where = mode == 0 ? "with CLK running" : mode == 1 ? "with CLK stopped high" : "with CLK stopped low";
                start_clock();
                wait_until(t_rise + 0.3);     // off the grid
                rst_n = 1'b0; en = 1'b0;
                wait_rises(2);
                wait_until(t_rise + 0.6 * T + 0.3);
                wake_and_settle($sformatf("entry %s %s, wake before", name_of(sel), where));
                if (mode == 0) begin
                    @(posedge clk);
                    #(T / 4 + 0.3);           // inside the high half, a quarter period from each edge
                    drop_and_check(sel, where);
                    #(T / 2);                 // inside the low half
                    drive(sel, 1'b1);
                    #0.002;
                    check_true(clk_en === 1'b0 && ready === 1'b0, $sformatf("%s released %s: outputs moved without an edge", name_of(sel), where));
                    wait_rises(N + 4);
                    check_true(ready === 1'b1, $sformatf("%s released %s: no READY", name_of(sel), where));
                end else begin
                    stop_clock(mode == 1 ? 1'b1 : 1'b0);
                    #(3 * T + 0.3);
                    drop_and_check(sel, where);
                    #(3 * T);
                    // Released while the clock stays stopped: nothing may move, there is no edge.
                    drive(sel, 1'b1);
                    #(5 * T);
                    check_true(bias_en === 1'b0 && clk_en === 1'b0 && int_rst === 1'b1 && ready === 1'b0,
                               $sformatf("%s released %s: outputs left power-down with no CLK edge", name_of(sel), where));
                    // Dropped again while stopped, then the clock restarts with the control low: still power-down.
                    drive(sel, 1'b0);
                    #(T);
                    start_clock();
                    wait_rises(N + 4);
                    check_true(ready === 1'b0 && clk_en === 1'b0,
                               $sformatf("%s low %s then CLK restarted: power-down not held", name_of(sel), where));
                    #(T / 8 + 0.3);
                    drive(sel, 1'b1);
                    wait_rises(N + 4);
                    check_true(ready === 1'b1, $sformatf("%s released after %s: no READY", name_of(sel), where));
                end
            end
        end
    endtask

    // 3. DR-7: a drop and raise of RST_N or EN at every cycle of the synchroniser and the count, at many
    //    places in the cycle (both levels, close to both edges), with pulses that end at many places too.
    //    The model restarts the count at each release; READY must come exactly N + 2 rises after the last.
    task automatic sc_dr7();
        real offs[$];
        real drop_t, raise_t, t_k;
        int unsigned n0;
        offs = '{0.05, 0.2, 1.0, T / 4, T / 2 - 1.0, T / 2 - 0.05, T / 2 + 0.05, T / 2 + 1.0, 3 * T / 4,
                 T - 1.0, T - 0.2, T - 0.05};
        start_clock();
        for (int sel = 0; sel < 2; sel++) begin
            for (int k = 0; k <= int'(N) + 2; k++) begin
                foreach (offs[i]) begin
                    for (int w = 0; w < 5; w++) begin
                        // power-down by this control, then a release in the low half
                        wait_until(t_rise + 0.3);
                        drive(sel, 1'b0);
                        drive(1 - sel, 1'b1);
                        wait_rises(1);
                        wait_until(t_rise + 0.6 * T + 0.3);
                        drive(sel, 1'b1);
                        t_k = t_rise;         // the release sits in the cycle that began here
                        if (k > 0) begin
                            wait_rises(k);
                            t_k = t_rise;
                        end
                        drop_t = t_k + offs[i];
                        if (drop_t <= $realtime + 0.01) continue;   // k = 0: only places after the release
                        // pulse end: a glitch, close before and after the next rise, close to the next fall,
                        // or after more than a cycle
                        case (w)
                            0: raise_t = drop_t + 0.1;
                            1: raise_t = t_k + T - 0.05;
                            2: raise_t = t_k + T + 0.05;
                            3: raise_t = t_k + 1.5 * T + 0.2;
                            default: raise_t = drop_t + 1.7 * T;
                        endcase
                        if (raise_t <= drop_t + 0.01) continue;
                        wait_until(drop_t);
                        drop_and_check(sel, $sformatf("at %0.2f ns into cycle %0d", offs[i], k));
                        wait_until(raise_t);
                        n0 = n_ready;
                        drive(sel, 1'b1);
                        wait_rises(N + 3);
                        check_true(n_ready == n0 + 1 && ready === 1'b1,
                                   $sformatf("%s dropped at %0.2f ns into cycle %0d (pulse %0d): READY did not rise once",
                                             name_of(sel), offs[i], k, w));
                    end
                end
            end
        end
    endtask

    // 4. Random sequence of RST_N, EN and clock stops and starts, fixed seed; all checks by the model.
    task automatic sc_random();
        int seed;
        int unsigned r;
        realtime t;
        seed = SEED;
        start_clock();
        rst_n = 1'b1;
        en = 1'b1;
        for (int i = 0; i < int'(RANDOM_EVENTS); i++) begin
            r = $unsigned($random(seed)) % 100;
            // next event: an integer number of ns ahead plus 0.3 ns, never on the clock grid (k * 0.125 ns)
            t = $floor($realtime) + 1.0 + ($unsigned($random(seed)) % (r < 50 ? 400 : 12000)) + 0.3;
            wait_until(t);
            if (r < 25) rst_n = ~rst_n;
            else if (r < 50) en = ~en;
            else if (r < 60) begin                          // short pulse on one control
                if (r < 55) rst_n = 1'b0; else en = 1'b0;
                #(1.0 + ($unsigned($random(seed)) % 50));
                rst_n = (r < 55) ? 1'b1 : rst_n;
                en = (r >= 55) ? 1'b1 : en;
            end else if (r < 66) clk_run = 1'b0;            // stops at whatever level it holds
            else if (r < 80) clk_run = 1'b1;
            else if (r < 92) begin                          // both high: let a wake run some way, often to READY
                rst_n = 1'b1; en = 1'b1; clk_run = 1'b1;
                #($unsigned($random(seed)) % (int'((N + 6) * T)));
            end
            // else: only time passes
        end
        clk_run = 1'b1;
        wait_until($floor($realtime) + 1.3);
        rst_n = 1'b0;
        wait_rises(1);
        wait_until(t_rise + 0.6 * T + 0.3);
        wake_and_settle("end of random sequence");
    endtask

    int unsigned last_ready = 0, last_checks = 0, last_failures = 0;
    task automatic report_scenario(input string what);
        $display("scenario %s: %0d READY rises, %0d checks, %0d failed", what, n_ready - last_ready,
                 checks - last_checks, failures - last_failures);
        last_ready = n_ready;
        last_checks = checks;
        last_failures = failures;
    endtask

    initial begin
        sc_power_on();
        report_scenario("power-on and first wake");
        sc_entry();
        report_scenario("power-down entry, CLK running, stopped high, stopped low");
        sc_dr7();
        report_scenario("DR-7 drops at every cycle of sync and count");
        sc_random();
        report_scenario("random sequence");
        if (n_ready == 0) check_true(1'b0, "READY never rose");
        $display("N %0d: READY rose %0d times, %0d CLK rises, %0.1f ms simulated", N, n_ready, rises, $realtime * 1e-6);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // Watchdog: every wait above is a bounded number of CLK rises, and the whole bench simulates about 0.2 s
    // at N = 12 and 0.3 s at N = 16; this only catches a bench that hangs.
    initial begin
        #(1.0e9);
        $display("FAIL watchdog: the bench did not finish");
        $display("failures = %0d", failures + 1);
        $display("checks = %0d", checks + 1);
        $finish;
    end
endmodule
