// Logic bench around the auchold model

`timescale 1ns / 1ps

module auchold_model_tb;

    // Slack on every expected instant, for the 1 ps time grid and the kit flops' 20 ps
    localparam real TOLERANCE_NS = 0.05;
    localparam real ARMED_V = 0.05;
    localparam real QUENCHED_MARGIN_V = 0.1;

    real        period = 4.0;
    logic       clk = 1'b0;
    logic [5:0] code = 6'd1;
    logic       pd = 1'b0;
    logic       photon = 1'b0;
    wire        det;
    real        anode;

    auchold dut (.clk(clk), .code(code), .pd(pd), .det(det), .photon(photon), .anode(anode));

    // Parameters the expectations use
    real vdda, vth, c_anode, t_cmp, t_set, t_det, t_sample, t_clk_rel, t_ls_up, t_reset_on, r_reset, t_rearm, t_ready;

    // Tally
    int    passed = 0;
    int    failures = 0;
    string misses[$];

    // Codes run at T = 20 ns
    int slow_codes[11] = '{1, 2, 3, 7, 15, 30, 31, 32, 48, 63, 0};

    // Edge records
    real pin_edge = 0.0;
    real rel_edge = 0.0;
    real det_rise_time = 0.0;
    real det_fall_time = 0.0;
    real quench_time = 0.0;
    real anode_at_release = 0.0;
    int  det_rises = 0;
    int  rel_rises = 0;

    always #(period / 2.0) clk = ~clk;

    always @(posedge clk) pin_edge = $realtime;
    always @(posedge dut.rel) begin
        rel_edge = pin_edge;
        rel_rises++;
    end
    always @(posedge det) begin
        det_rise_time = $realtime;
        det_rises++;
    end
    always @(negedge det) det_fall_time = $realtime;
    always @(posedge dut.quench_gate) quench_time = $realtime;
    always @(posedge dut.rel_hv) anode_at_release = anode;

    // Read one parameter
    task automatic fetch(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "auchold_model_tb: parameter %s is missing", name);
    endtask

    task automatic check(input string name, input bit condition, input string detail);
        if (condition) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failures++;
            misses.push_back(name);
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic int periods_of(input logic [5:0] value);
        return value == 6'd0 ? 64 : int'(value);
    endfunction

    // Datasheet terms from the parameters
    // t_det runs from the vth crossing to the decision instant, t_rel from the
    // clock edge through ls_up, the latch and driver to the anode back at vth.
    function automatic real t_det_ns();
        return t_cmp + t_det - t_sample;
    endfunction

    function automatic real t_rel_ns();
        return t_clk_rel + t_ls_up + t_reset_on + 1.0e-3 * r_reset * c_anode * $ln(vdda / vth);
    endfunction

    function automatic real latency_ns();
        return period + t_det_ns() + t_rel_ns();
    endfunction

    // det reaches the logic's mask t_det after cmp, or later when the data is delayed
    function automatic real det_delay_ns();
        return t_cmp + t_det + (t_sample < 0.0 ? -t_sample : 0.0);
    endfunction

    // Wait for the next hold-off to end, or give up after a limit in ns
    task automatic wait_for_holdoff(input int start, input real limit, output bit seen);
        real deadline;
        deadline = $realtime + limit;
        while (dut.holdoffs == start && $realtime < deadline) #(0.1);
        seen = dut.holdoffs != start;
    endtask

    // Wait for re-arm, with the reset switch off
    task automatic wait_armed(input real limit, output bit seen);
        real deadline;
        deadline = $realtime + limit;
        while (!(dut.arm && !dut.reset_gate && !dut.q) && $realtime < deadline) #(0.1);
        seen = dut.arm && !dut.reset_gate && !dut.q;
    endtask

    // Wait for a switch edge, or give up after a limit in ns
    // where: 0 reset on, 1 anode back through vth, 2 reset off, 3 quench on,
    // 4 anode falling through 1.5 V in the reset, where the diode is above breakdown
    task automatic wait_switch(input int where, input real limit, output bit seen);
        int crossings;
        crossings = dut.crossing_count;
        fork : guard
            case (where)
                0: @(posedge dut.reset_gate);
                1: @(negedge dut.cmp);
                2: @(negedge dut.reset_gate);
                4: begin
                    @(posedge dut.reset_gate);
                    wait (dut.anode_v < 1.5);
                end
                default: @(posedge dut.quench_gate);
            endcase
            #(limit);
        join_any
        disable guard;
        case (where)
            0: seen = dut.reset_gate;
            1: seen = !dut.cmp && dut.crossing_count != crossings;
            2: seen = !dut.reset_gate && dut.arm;
            4: seen = dut.reset_gate && dut.anode_v < 1.5;
            default: seen = dut.quench_gate;
        endcase
    endtask

    task automatic fire();
        photon = 1'b1;
        #(0.1) photon = 1'b0;
    endtask

    task automatic fire_at(input real phase);
        @(posedge clk);
        #(phase * period);
        fire();
    endtask

    // Bring the channel back after a case that hung
    task automatic recover();
        bit seen;
        $display("auchold_model_tb: recovering through power-down");
        pd = 1'b1;
        repeat (4) @(posedge clk);
        #(0.3 * period) pd = 1'b0;
        wait_armed(t_ready + 40.0 * period, seen);
        repeat (4) @(posedge clk);
    endtask

    // Hold-off of the photon just fired against its window
    task automatic check_holdoff(input string name, input int n);
        real low, high;
        low = n * period + latency_ns();
        high = (n + 1) * period + latency_ns();
        check({name, " hold-off"}, dut.holdoff_ns >= low - TOLERANCE_NS && dut.holdoff_ns <= high + TOLERANCE_NS,
              $sformatf("%.3f ns, expected %.3f to %.3f ns (N %0d, T %.0f ns, L %.3f ns)",
                        dut.holdoff_ns, low, high, n, period, latency_ns()));
    endtask

    // Quench on the crossing, anode at vdda until the release, armed after it
    task automatic check_switches(input string name, input real quench_delay, input real anode_at_release);
        bit armed;
        wait_armed(t_rearm + 10.0, armed);
        #(0.5);
        check({name, " quench and reset"},
              quench_delay > t_cmp + t_set - TOLERANCE_NS && quench_delay < t_cmp + t_set + TOLERANCE_NS
              && anode_at_release > vdda - QUENCHED_MARGIN_V && armed && anode < ARMED_V,
              $sformatf("quench %.3f ns after the crossing, expected %.3f ns; anode %.3f V at the release, above %.3f V; re-armed at %.4f V, below %.2f V",
                        quench_delay, t_cmp + t_set, anode_at_release, vdda - QUENCHED_MARGIN_V, anode, ARMED_V));
    endtask

    // One detection at a phase of the clock
    task automatic detection(input string name, input logic [5:0] value, input real phase, output real holdoff);
        int  n, start, start_det;
        bit  seen;
        real rise, det_low, det_high;
        n = periods_of(value);
        code = value;
        start = dut.holdoffs;
        start_det = det_rises;
        fire_at(phase);
        wait_for_holdoff(start, (n + 3) * period + latency_ns() + 20.0, seen);
        holdoff = dut.holdoff_ns;
        if (!seen) begin
            check({name, " hold-off"}, 0, $sformatf("no hold-off ended within %.1f ns", (n + 3) * period + latency_ns() + 20.0));
            recover();
            return;
        end
        rise = dut.rise_time;
        check_holdoff(name, n);
        check({name, " terms"},
              dut.holdoff_periods == n + 1 && dut.holdoff_phi >= 0.0 && dut.holdoff_phi < 1.0
              && dut.holdoff_t_det > t_det_ns() - TOLERANCE_NS && dut.holdoff_t_det < t_det_ns() + TOLERANCE_NS
              && dut.holdoff_t_rel > t_rel_ns() - TOLERANCE_NS && dut.holdoff_t_rel < t_rel_ns() + TOLERANCE_NS
              && dut.holdoff_sum - dut.holdoff_ns < TOLERANCE_NS && dut.holdoff_ns - dut.holdoff_sum < TOLERANCE_NS,
              $sformatf("N + 1 of %0d, phi %.3f, t_det %.3f ns, t_rel %.3f ns, sum %.3f ns; expected %0d, 0 to 1, %.3f ns, %.3f ns and the hold-off",
                        dut.holdoff_periods, dut.holdoff_phi, dut.holdoff_t_det, dut.holdoff_t_rel, dut.holdoff_sum,
                        n + 1, t_det_ns(), t_rel_ns()));
        check_switches(name, quench_time - rise, anode_at_release);

        // det from the quench to the release
        repeat (2) @(posedge clk);
        det_high = det_rise_time - rise;
        det_low = det_fall_time - rel_edge;
        check({name, " det"},
              det_rises - start_det == 1 && !det
              && det_high > det_delay_ns() - TOLERANCE_NS && det_high < det_delay_ns() + TOLERANCE_NS
              && det_low >= 0.0 && det_low <= t_clk_rel + TOLERANCE_NS,
              $sformatf("%0d pulses, expected 1; high %.3f ns after the crossing, expected %.3f ns; low %.3f ns after the release edge, expected 0 to %.3f ns",
                        det_rises - start_det, det_high, det_delay_ns(), det_low, t_clk_rel));
    endtask

    // A sweep of phases at one code, which must spread over the period
    task automatic phase_sweep(input logic [5:0] value, input int phases);
        real holdoff, shortest, longest;
        shortest = 1.0e9;
        longest = 0.0;
        for (int index = 0; index < phases; index++) begin
            detection($sformatf("code %0d at T %.0f ns, phase %0d/%0d", value, period, index, phases),
                      value, (index + 0.5) / phases, holdoff);
            if (holdoff < shortest) shortest = holdoff;
            if (holdoff > longest) longest = holdoff;
            repeat (2) @(posedge clk);
        end
        check($sformatf("code %0d at T %.0f ns, phase spread", value, period),
              longest - shortest > (phases - 1.0) / phases * period - TOLERANCE_NS && longest - shortest < period,
              $sformatf("%.3f ns from the shortest to the longest hold-off, expected %.3f to %.3f ns",
                        longest - shortest, (phases - 1.0) / phases * period, period));
    endtask

    // Change the clock period while armed
    task automatic set_period(input real value);
        period = value;
        repeat (4) @(posedge clk);
    endtask

    // Wake-up after pd falls: det masked, then a release and re-arm on time
    task automatic wake_up(input string name, input real pd_fall);
        int  start_det, start;
        bit  armed;
        real   low, high, lead_in;
        string fall;
        start_det = det_rises;
        start = dut.holdoffs;
        lead_in = t_sample > 0.0 ? t_sample : 0.0;
        low = pd_fall + ((3.0 * period - lead_in > t_ready - t_sample + 2.0 * period) ? 3.0 * period - lead_in : t_ready - t_sample + 2.0 * period) + t_rel_ns();
        high = pd_fall + ((4.0 * period - lead_in > t_ready - t_sample + 3.0 * period) ? 4.0 * period - lead_in : t_ready - t_sample + 3.0 * period) + t_rel_ns();
        wait_armed(high - $realtime + t_rearm + 20.0, armed);
        repeat (3) @(posedge clk);
        fall = "never";
        if (dut.holdoffs != start) fall = $sformatf("%.2f ns", dut.fall_time - pd_fall);
        check({name, " wake-up"}, armed && dut.holdoffs - start == 1
              && dut.fall_time > low - TOLERANCE_NS && dut.fall_time < high + TOLERANCE_NS,
              $sformatf("anode back through vth %s after pd fell, expected %.2f to %.2f ns; %0d releases, expected 1",
                        fall, low - pd_fall, high - pd_fall, dut.holdoffs - start));
        check({name, " det masked in wake-up"}, det_rises == start_det && !det,
              $sformatf("%0d det pulses from pd to re-arm, expected 0", det_rises - start_det));
    endtask

    // Power-down held for some periods, then a wake-up and a normal hold-off
    task automatic power_down(input string name, input real hold, input bit check_anode);
        int  start_det, start_rel;
        real pd_fall, holdoff;
        start_det = det_rises;
        start_rel = rel_rises;
        pd = 1'b1;
        #(0.01);
        check({name, " det low at once"}, !det, $sformatf("det %b right after pd rose, expected 0", det));
        #(hold - 0.01);
        check({name, " held"}, dut.q && !dut.reset_gate && !det && rel_rises == start_rel
              && (!check_anode || anode > vdda - QUENCHED_MARGIN_V) && det_rises == start_det,
              $sformatf("q %b, reset gate %b, det %b, anode %.3f V%s; q 1, reset gate 0 and det 0 expected",
                        dut.q, dut.reset_gate, det, anode, check_anode ? $sformatf(", expected above %.3f V", vdda - QUENCHED_MARGIN_V) : ""));
        pd_fall = $realtime;
        pd = 1'b0;
        wake_up(name, pd_fall);
        detection({name, ", photon after wake-up"}, 6'd3, 0.4, holdoff);
    endtask

    // A second photon timed from a switch edge in the first one's release
    // A late photon must also find rel_hv still high and keep q set past it.
    task automatic second_photon(input string name, input logic [5:0] value, input int where, input real offset, input bit late);
        int  n, start, start_det, start_rel;
        bit  seen, in_release;
        real first, second_rise, quench_delay, limit;
        n = periods_of(value);
        limit = (n + 3) * period + latency_ns() + 20.0;
        code = value;
        start = dut.holdoffs;
        fire_at(0.3);
        wait_switch(where, limit, seen);
        if (!seen) begin
            check({name, ", first photon release"}, 0, $sformatf("no switch edge %0d within %.1f ns", where, limit));
            recover();
            return;
        end
        #(offset);
        in_release = dut.rel_hv;
        start_det = det_rises;
        start_rel = rel_rises;
        fire();

        // The first hold-off ends after the second photon when that photon comes before the crossing
        wait_for_holdoff(start, limit, seen);
        first = dut.holdoff_ns;
        check({name, ", first photon hold-off"},
              seen && first >= n * period + latency_ns() - TOLERANCE_NS && first <= (n + 1) * period + latency_ns() + TOLERANCE_NS,
              $sformatf("%.3f ns, expected %.3f to %.3f ns", first, n * period + latency_ns(), (n + 1) * period + latency_ns()));
        if (late)
            check({name, ", photon inside the release"}, in_release,
                  $sformatf("rel_hv %b when the photon came, expected 1", in_release));

        // The second photon's own quench and hold-off
        start = dut.holdoffs;
        if (!dut.quench_gate) wait_switch(3, 20.0, seen);
        second_rise = dut.rise_time;
        quench_delay = quench_time - second_rise;
        check({name, ", second photon quenched"},
              seen && quench_delay > t_cmp + t_set - TOLERANCE_NS && quench_delay < t_cmp + t_set + TOLERANCE_NS,
              $sformatf("quench %.3f ns after its crossing, expected %.3f ns", quench_delay, t_cmp + t_set));
        if (late) begin
            @(negedge dut.rel_hv);
            #(1.0);
            check({name, ", q kept over the release"}, dut.q, $sformatf("q %b after rel_hv fell, expected 1", dut.q));
        end
        wait_for_holdoff(start, limit, seen);
        if (!seen) begin
            check({name, ", second photon hold-off"}, 0, $sformatf("no hold-off ended within %.1f ns", limit));
            recover();
            return;
        end
        check_holdoff({name, ", second photon"}, n);
        wait_armed(t_rearm + 10.0, seen);
        repeat (2) @(posedge clk);
        check({name, ", second photon det"}, det_rises - start_det == 1 && rel_rises - start_rel == 1 && !det,
              $sformatf("%0d det pulses and %0d releases, expected 1 and 1", det_rises - start_det, rel_rises - start_rel));
    endtask

    // A photon while the anode is still above the excess bias
    // The diode is below breakdown, so no avalanche starts and the channel
    // re-arms after the first photon's hold-off alone.
    task automatic blind_photon(input string name, input logic [5:0] value, input real offset);
        int  n, start, start_det, start_rel;
        bit  seen;
        real limit, level;
        n = periods_of(value);
        limit = (n + 3) * period + latency_ns() + 20.0;
        code = value;
        start = dut.holdoffs;
        start_det = det_rises;
        start_rel = rel_rises;
        fire_at(0.3);
        wait_switch(0, limit, seen);
        if (!seen) begin
            check({name, ", first photon release"}, 0, $sformatf("no reset within %.1f ns", limit));
            recover();
            return;
        end
        #(offset);
        level = dut.anode_v;
        fire();
        check({name, ", anode above the excess bias"}, level > 2.0, $sformatf("anode %.3f V at the photon, expected above 2.0 V", level));
        wait_armed(t_rearm + 20.0, seen);
        repeat (4) @(posedge clk);
        check({name, ", no second detection"},
              seen && dut.holdoffs - start == 1 && det_rises - start_det == 1 && rel_rises - start_rel == 1 && !dut.q,
              $sformatf("%0d hold-offs, %0d det pulses and %0d releases, expected 1, 1 and 1, and re-armed",
                        dut.holdoffs - start, det_rises - start_det, rel_rises - start_rel));
    endtask

    // A code changed while a hold-off runs, at a known count
    // The hold-off ends at the first count whose successor matches the new code,
    // which wraps past 63 when the counter has already passed it.
    task automatic code_change(input logic [5:0] first, input logic [5:0] second, input int at_count);
        string name;
        int    n, start;
        bit    seen;
        real   deadline;
        name = $sformatf("code %0d changed to %0d at count %0d", first, second, at_count);
        n = periods_of(second) > at_count ? periods_of(second) : 64 + int'(second);
        code = first;
        start = dut.holdoffs;
        fire_at(0.5);
        deadline = $realtime + (periods_of(first) + 3) * period + 20.0;
        while (dut.logic_core.count != at_count && $realtime < deadline) @(negedge clk);
        code = second;
        wait_for_holdoff(start, (n + 3) * period + latency_ns() + 20.0, seen);
        if (!seen) begin
            check({name, " hold-off"}, 0, "no hold-off ended");
            recover();
            return;
        end
        check_holdoff(name, n);
        check({name, " within 64 periods"}, n - periods_of(first) <= 64,
              $sformatf("ended %0d periods after code %0d would have, at most 64", n - periods_of(first), first));
        wait_armed(t_rearm + 10.0, seen);
        repeat (2) @(posedge clk);
    endtask

    initial begin
        real holdoff;
        fetch("vdda", vdda);
        fetch("vth", vth);
        fetch("c_anode", c_anode);
        fetch("t_cmp", t_cmp);
        fetch("t_set", t_set);
        fetch("t_det", t_det);
        fetch("t_sample", t_sample);
        fetch("t_clk_rel", t_clk_rel);
        fetch("t_ls_up", t_ls_up);
        fetch("t_reset_on", t_reset_on);
        fetch("r_reset", r_reset);
        fetch("t_rearm", t_rearm);
        fetch("t_ready", t_ready);
        $display("auchold_model_tb: t_det %.3f ns, t_rel %.3f ns, L %.3f ns at T 4 ns and %.3f ns at T 20 ns",
                 t_det_ns(), t_rel_ns(), 4.0 + t_det_ns() + t_rel_ns(), 20.0 + t_det_ns() + t_rel_ns());

        // Power-up with pd high, then wake-up
        // pd rises after time zero, because the RTL resets on its edge.
        $display("auchold_model_tb: power-up");
        #(0.1) pd = 1'b1;
        repeat (10) @(posedge clk);
        check("power-up held", dut.q && !det && anode > vdda - QUENCHED_MARGIN_V,
              $sformatf("q %b, det %b, anode %.3f V; q 1, det 0 and anode above %.3f V expected", dut.q, det, anode, vdda - QUENCHED_MARGIN_V));
        #(0.6 * period);
        begin
            real pd_fall;
            pd_fall = $realtime;
            pd = 1'b0;
            wake_up("power-up", pd_fall);
        end

        // Every code at T = 4 ns, the phase stepping by 3/8 of a period
        $display("auchold_model_tb: every code at T 4 ns");
        for (int value = 1; value <= 64; value++) begin
            detection($sformatf("code %0d at T 4 ns", value % 64), value % 64, ((3 * value) % 8 + 0.5) / 8.0, holdoff);
            repeat (2) @(posedge clk);
        end

        $display("auchold_model_tb: phase sweeps at T 4 ns");
        phase_sweep(6'd1, 8);
        phase_sweep(6'd30, 8);
        phase_sweep(6'd0, 8);

        $display("auchold_model_tb: photons in the release and the reset at T 4 ns");
        blind_photon("code 5 at T 4 ns, photon 0.15 ns after the reset switch turns on", 6'd5, 0.15);
        second_photon("code 5 at T 4 ns, photon as the reset pulls the anode through 1.5 V", 6'd5, 4, 0.0, 0);
        second_photon("code 5 at T 4 ns, photon in the reset after the crossing", 6'd5, 1, 1.0, 0);
        second_photon("code 5 at T 4 ns, photon right after re-arm", 6'd5, 2, 0.05, 0);
        second_photon("code 1 at T 4 ns, photon right after re-arm", 6'd1, 2, 0.05, 0);

        $display("auchold_model_tb: code changes during a hold-off");
        code_change(6'd30, 6'd45, 10);
        code_change(6'd30, 6'd12, 20);
        code_change(6'd63, 6'd0, 40);
        code_change(6'd5, 6'd3, 4);

        $display("auchold_model_tb: power-down cases");
        code = 6'd30;
        fire_at(0.5);
        repeat (12) @(posedge clk);
        power_down("pd in a hold-off", 5.3 * period, 1);
        begin
            bit seen;
            code = 6'd2;
            fire_at(0.5);
            wait_switch(0, 40.0, seen);
            check("pd in a reset, reset reached", seen, "reset switch on within 40 ns of the photon");
            #(0.2);
            power_down("pd in a reset", 5.3 * period, 1);
        end
        @(negedge clk);
        power_down("pd for one period while armed", period, 0);

        $display("auchold_model_tb: codes at T 20 ns");
        set_period(20.0);
        foreach (slow_codes[index]) begin
            detection($sformatf("code %0d at T 20 ns", slow_codes[index]), slow_codes[index], (index % 8 + 0.5) / 8.0, holdoff);
            repeat (2) @(posedge clk);
        end
        phase_sweep(6'd5, 8);

        $display("auchold_model_tb: photons in the release and the reset at T 20 ns");
        second_photon("code 3 at T 20 ns, photon late in the release", 6'd3, 2, 10.0, 1);
        second_photon("code 3 at T 20 ns, photon in the reset after the crossing", 6'd3, 1, 1.0, 0);
        second_photon("code 3 at T 20 ns, photon right after re-arm", 6'd3, 2, 0.05, 0);
        power_down("pd for one period while armed at T 20 ns", period, 0);

        finish();
    end

    // Summary
    task automatic finish();
        $display("auchold_model_tb: %0d checks passed, %0d failed", passed, failures);
        foreach (misses[index]) $display("miss: %s", misses[index]);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // A bench that hangs counts as one more failure
    initial begin
        #(100us);
        failures++;
        misses.push_back("bench time-out at 100 us");
        finish();
    end

endmodule
