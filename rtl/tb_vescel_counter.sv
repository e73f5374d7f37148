// tb_vescel_counter: self-checking Icarus bench and reset test for vescel_counter.
//
// The input model: ref_clk is the bench's 100 MHz clock; osc_clk models the relaxation
// oscillator as a clock of a chosen period and start phase (100 to 480 MHz, the test mode's
// 100 to 400 MHz and beyond), or stopped (a dead oscillator). For each case the bench
// resets the counter with a real edge and checks:
//   - every output is 0 while reset is low and 0 or 1 (never x or z) from the first reset on;
//   - the window opens exactly SETTLE ref edges after the reset's release and stays open
//     exactly WINDOW ref cycles (an off-by-one window fails here);
//   - count is floor or ceil of WINDOW * T_ref / T_osc (the oscillator edges in the window);
//   - done rises within 8 ref cycles after the window closes, and count holds afterwards;
//   - a dead oscillator gives done with count 0 after the time-out;
//   - a reset in the middle of a window clears the outputs at once and the next run is right;
//   - a second instance with a short window and a very fast clock saturates at 16'hFFFF.
// Prints `failures = N` and `unknown_outputs = N` (output bits ever seen x or z after the
// first reset), the figures of the rtl bench. Fixed stimulus: no random numbers.
`timescale 1ns/1ps

module tb_vescel_counter;

    localparam int unsigned SETTLE  = 20;
    localparam int unsigned WINDOW  = 100;
    localparam int unsigned TIMEOUT = 64;
    localparam realtime     TREF    = 10.0;   // ns, 100 MHz

    logic        rst_n;
    logic        ref_clk;
    logic        osc_clk;
    logic [15:0] count;
    logic        done;

    int          failures;
    int          checks;
    logic [16:0] unknown_seen;                // per output bit: ever x/z after the first reset
    bit          armed;                       // first reset applied

    vescel_counter #(.SETTLE(SETTLE), .WINDOW(WINDOW), .TIMEOUT(TIMEOUT)) dut (
        .rst_n(rst_n), .ref_clk(ref_clk), .osc_clk(osc_clk), .count(count), .done(done));

    // Second instance: saturation at 65535 (a 200-cycle window of a 30 ps clock holds 66667 edges).
    logic        rst2_n, fast_clk;
    logic [15:0] count2;
    logic        done2;
    vescel_counter #(.SETTLE(4), .WINDOW(200), .TIMEOUT(TIMEOUT)) dut_sat (
        .rst_n(rst2_n), .ref_clk(ref_clk), .osc_clk(fast_clk), .count(count2), .done(done2));

    // ------------------------------------------------------------------ input model
    initial ref_clk = 1'b0;
    always #(TREF / 2) ref_clk = ~ref_clk;

    realtime t_osc  = 5.0;                    // oscillator period, ns
    bit      osc_on = 1'b0;
    initial osc_clk = 1'b0;
    always begin
        if (osc_on) begin
            #(t_osc / 2) osc_clk = ~osc_clk;
        end else begin
            osc_clk = 1'b0;
            @(osc_on);
        end
    end

    initial fast_clk = 1'b0;
    always #0.015 fast_clk = ~fast_clk;       // 33.3 GHz: only for the saturation check

    // ------------------------------------------------------------------ monitors
    // Sampled on every change and on every ref clock's falling edge, from 0.1 ns after the
    // first reset's fall (the asynchronous clear's own update time) to the end.
    always @(count or done or negedge ref_clk) begin
        if (armed) begin
            for (int i = 0; i < 16; i++) if ($isunknown(count[i])) unknown_seen[i] = 1'b1;
            if ($isunknown(done)) unknown_seen[16] = 1'b1;
        end
    end

    // Window length and position, from the counter's own gate (ref domain).
    int ref_edges;                            // ref edges since the reset's release
    int gate_rise_edge, gate_fall_edge;
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_edges      <= 0;
            gate_rise_edge <= -1;
            gate_fall_edge <= -1;
        end else begin
            ref_edges <= ref_edges + 1;
        end
    end
    always @(posedge dut.gate_ref) gate_rise_edge = ref_edges;
    always @(negedge dut.gate_ref) if (rst_n) gate_fall_edge = ref_edges;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL: %s (t=%0t)", what, $realtime);
        end
    endtask

    // Reset with a real edge: low for 3.3 ref cycles, released between ref edges.
    task automatic do_reset();
        #1.7 rst_n = 1'b0;
        #0.1;
        armed = 1'b1;
        check(count === 16'd0 && done === 1'b0, "outputs 0 at once when reset falls");
        #33.0;
        check(count === 16'd0 && done === 1'b0, "outputs 0 while reset is low");
        rst_n = 1'b1;
    endtask

    // One measurement: oscillator period tosc (0 = dead), start phase in ns.
    task automatic run_case(input realtime tosc, input realtime phase, input string name);
        real    x;
        int     lo, hi, waited;
        logic [15:0] held;
        osc_on = 1'b0;
        @(negedge ref_clk);
        do_reset();
        if (tosc > 0) begin
            t_osc = tosc;
            #(phase) osc_on = 1'b1;
        end
        waited = 0;
        while (done !== 1'b1 && waited < SETTLE + WINDOW + TIMEOUT + 20) begin
            @(posedge ref_clk);
            waited++;
        end
        #1;
        check(done === 1'b1, {name, ": done rose"});
        check(gate_rise_edge == SETTLE, $sformatf("%s: window opens at ref edge %0d (want %0d)",
              name, gate_rise_edge, SETTLE));
        check(gate_fall_edge - gate_rise_edge == WINDOW,
              $sformatf("%s: window is %0d ref cycles (want %0d)", name,
                        gate_fall_edge - gate_rise_edge, WINDOW));
        if (tosc > 0) begin
            x  = WINDOW * TREF / tosc;
            lo = $floor(x);
            hi = $ceil(x);
            check(count >= lo && count <= hi,
                  $sformatf("%s: count %0d, want %0d..%0d (%.3f)", name, count, lo, hi, x));
            check(waited <= SETTLE + WINDOW + 8,
                  $sformatf("%s: done %0d ref cycles after reset (want <= %0d)", name, waited,
                            SETTLE + WINDOW + 8));
        end else begin
            check(count === 16'd0, $sformatf("%s: dead oscillator gives count 0, got %0d", name, count));
        end
        held = count;
        repeat (50) @(posedge ref_clk);
        check(count === held && done === 1'b1, {name, ": count and done hold"});
        $display("case %-10s f_osc = %7.2f MHz  count = %0d  done after %0d ref cycles", name,
                 (tosc > 0) ? 1000.0 / tosc : 0.0, count, waited);
    endtask

    initial begin
        failures     = 0;
        checks       = 0;
        unknown_seen = '0;
        armed        = 1'b0;
        rst_n        = 1'b1;                  // reset starts high: the first fall is a real edge
        rst2_n       = 1'b1;

        // Before any reset the outputs may be x: that is not judged.
        run_case(10.0,   1.3,  "100MHz");
        run_case(5.0,    0.7,  "200MHz");
        run_case(4.2137, 2.9,  "237MHz");
        run_case(3.0,    0.45, "333MHz");
        run_case(2.5,    1.1,  "400MHz");
        run_case(2.0833, 0.2,  "480MHz");
        run_case(7.77,   3.3,  "129MHz");
        run_case(0.0,    0.0,  "dead");

        // Reset in the middle of a window: outputs clear at once, the next run is right.
        osc_on = 1'b0;
        @(negedge ref_clk);
        do_reset();
        t_osc = 5.0;
        #0.9 osc_on = 1'b1;
        repeat (SETTLE + WINDOW / 2) @(posedge ref_clk);
        check(dut.gate_ref === 1'b1 && done === 1'b0, "mid-window: window open, not done");
        run_case(5.0, 0.9, "after-rst");

        // Saturation.
        #2.3 rst2_n = 1'b0;
        #20  rst2_n = 1'b1;
        wait (done2 === 1'b1);
        #1;
        check(count2 === 16'hFFFF, $sformatf("saturation: count %0d, want 65535", count2));
        $display("case %-10s f_osc = 33333 MHz  count = %0d", "saturate", count2);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

    // Watchdog: a hung handshake ends the run as a failure.
    initial begin
        #200us;
        $display("FAIL: watchdog");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
