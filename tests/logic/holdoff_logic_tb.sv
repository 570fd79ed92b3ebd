// Hold-off logic testbench

`timescale 1ns / 1ps

module holdoff_logic_tb;

    // Front-end timing, from pd rising to det_in rising and from rel rising
    // to det_in falling
    localparam real SET_NS = 1.5;
    localparam real RELEASE_NS = 2.5;

    real        period = 4.0;
    logic       clk = 1'b0;
    logic [5:0] code = 6'd1;
    logic       pd = 1'b0;
    logic       det_in = 1'b1;
    logic       ready_in = 1'b0;
    wire        rel;
    wire        det;

    int passed = 0;
    int failed = 0;
    int edges = 0;
    int gated_edges = 0;
    int det_pulses = 0;
    int rel_pulses = 0;
    realtime det_rise_time = 0;
    realtime rel_rise_time = 0;
    realtime shortest_det = 1.0e9;
    realtime shortest_rel = 1.0e9;
    event    rel_rose;

    holdoff_logic dut (
        .clk(clk), .code(code), .pd(pd), .det_in(det_in), .ready_in(ready_in),
        .rel(rel), .det(det)
    );

    // Clock
    always begin
        #(period / 2.0) clk = ~clk;
    end

    // Front end: pd and a photon set q, rel clears it
    always @(posedge pd) begin
        #(SET_NS);
        if (pd) det_in = 1'b1;
    end
    always @(posedge rel) begin
        #(RELEASE_NS);
        if (!pd) det_in = 1'b0;
    end

    // Edge and pulse counters
    always @(posedge clk) edges++;
    always @(posedge dut.gclk) gated_edges++;
    always @(posedge det) begin
        det_pulses++;
        det_rise_time = $realtime;
    end
    always @(negedge det)
        if ($realtime > 1.0 && $realtime - det_rise_time < shortest_det) begin
            shortest_det = $realtime - det_rise_time;
            if (shortest_det < 1.0) $display("note: det pulse of %.2f ns at %.1f ns", shortest_det, $realtime);
        end
    always @(posedge rel) begin
        rel_pulses++;
        rel_rise_time = $realtime;
        -> rel_rose;
    end
    always @(negedge rel)
        if ($realtime > 1.0 && $realtime - rel_rise_time < shortest_rel) shortest_rel = $realtime - rel_rise_time;

    task automatic check(input string name, input bit condition, input string detail);
        if (condition) begin
            passed++;
            $display("PASS %s (%s)", name, detail);
        end else begin
            failed++;
            $display("FAIL %s (%s)", name, detail);
        end
    endtask

    // Wait until a given fraction of the period after the next rising edge
    task automatic after_edge(input real fraction);
        @(posedge clk);
        #(period * fraction);
    endtask

    // Wait for a rising rel with a time-out, in clock edges
    task automatic wait_rel(input int limit, output bit seen);
        int start, start_rel;
        start = edges;
        start_rel = rel_pulses;
        while (rel_pulses == start_rel && edges - start < limit)
            @(posedge clk or rel_rose);
        seen = rel_pulses != start_rel;
    endtask

    function automatic int periods(input logic [5:0] value);
        return value == 6'd0 ? 64 : int'(value);
    endfunction

    // One detection at a phase of the clock, held until the release
    task automatic detection(input logic [5:0] value, input real phase);
        int start_edges, start_gated, start_det, n, clk_count, gated_count;
        bit seen;
        realtime rise;
        n = periods(value);
        code = value;
        after_edge(phase);
        start_edges = edges;
        start_gated = gated_edges;
        start_det = det_pulses;
        det_in = 1'b1;
        wait_rel(n + 8, seen);
        clk_count = edges - start_edges;
        gated_count = gated_edges - start_gated;
        check($sformatf("code %0d rel", value), seen, $sformatf("rel after %0d edges", clk_count));
        check($sformatf("code %0d hold-off", value), clk_count == n + 2,
              $sformatf("%0d clock edges from det_in, expected %0d", clk_count, n + 2));
        check($sformatf("code %0d gated edges", value), gated_count == n,
              $sformatf("rel on gated edge %0d, expected %0d", gated_count, n));
        rise = $realtime;
        @(negedge rel);
        check($sformatf("code %0d rel width", value), $realtime - rise > period - 0.2 && $realtime - rise < period + 0.2,
              $sformatf("%.2f ns", $realtime - rise));
        repeat (3) @(posedge clk);
        check($sformatf("code %0d det pulse", value), det_pulses - start_det == 1 && !det,
              $sformatf("%0d pulses", det_pulses - start_det));
    endtask

    // Power-down, then the wake-up hold-off that ends on ready
    // With pd released in the high phase of clk, the input gate passes one
    // more edge, so the wake-up may end one edge earlier.
    task automatic wake_up(input real ready_delay, input real new_period, input real phase);
        int fall_edge, ready_edge, rel_edge, expected, start_det;
        bit seen;
        realtime fall_time;
        pd = 1'b1;
        ready_in = 1'b0;
        period = new_period;
        repeat (4) @(posedge clk);
        check("power-down outputs", rel === 1'b0 && det === 1'b0, $sformatf("rel %b det %b", rel, det));
        start_det = det_pulses;
        after_edge(phase);
        fall_edge = edges;
        fall_time = $realtime;
        pd = 1'b0;
        ready_edge = -1;
        fork
            begin
                #(ready_delay);
                ready_in = 1'b1;
                after_edge(0.25);
                ready_edge = edges - fall_edge;
            end
            wait_rel(200, seen);
        join
        rel_edge = edges - fall_edge;
        expected = ready_edge + 2 > 4 ? ready_edge + 2 : 4;
        check($sformatf("wake-up rel, ready at %.0f ns, T %.0f ns, pd at phase %.1f", ready_delay, period, phase),
              seen && (rel_edge == expected || phase < 0.5 && rel_edge == expected - 1),
              $sformatf("rel on edge %0d after pd, expected %0d, %.1f ns", rel_edge, expected, $realtime - fall_time));
        repeat (4) @(posedge clk);
        check("wake-up det masked", det_pulses == start_det && !det, $sformatf("%0d det pulses", det_pulses - start_det));
    endtask

    // A second detection right after the release
    task automatic back_to_back(input logic [5:0] value, input real delay);
        int first_edge, second_edge, n, start_rel;
        bit seen;
        n = periods(value);
        code = value;
        after_edge(0.4);
        det_in = 1'b1;
        wait_rel(n + 8, seen);
        first_edge = edges;
        start_rel = rel_pulses;
        #(delay);
        det_in = 1'b1;
        wait_rel(n + 10, seen);
        second_edge = edges;
        check($sformatf("code %0d detection %.1f ns after rel", value, delay), seen && second_edge - first_edge == n + 2,
              $sformatf("%0d edges between releases, expected %0d", second_edge - first_edge, n + 2));
        repeat (3 * n + 10) @(posedge clk);
        check($sformatf("code %0d no stale count", value), rel_pulses - start_rel == 1,
              $sformatf("%0d releases for one detection", rel_pulses - start_rel));
    endtask

    initial begin
        $display("holdoff_logic_tb: power-down");
        #(0.1);
        pd = 1'b1;
        #(3 * period);
        check("power-down outputs known", rel === 1'b0 && det === 1'b0, $sformatf("rel %b det %b", rel, det));

        $display("holdoff_logic_tb: wake-up");
        wake_up(40.0, 4.0, 0.7);
        wake_up(1.0, 4.0, 0.7);
        wake_up(1.0, 4.0, 0.3);
        wake_up(40.0, 20.0, 0.7);
        wake_up(40.0, 20.0, 0.3);
        period = 4.0;
        repeat (10) @(posedge clk);
        check("armed after wake-up", rel === 1'b0 && det === 1'b0 && det_in === 1'b0, "");

        $display("holdoff_logic_tb: hold-off codes");
        detection(6'd1, 0.3);
        repeat (5) @(posedge clk);
        detection(6'd2, 0.7);
        repeat (5) @(posedge clk);
        detection(6'd30, 0.5);
        repeat (5) @(posedge clk);
        detection(6'd63, 0.2);
        repeat (5) @(posedge clk);
        detection(6'd0, 0.9);
        repeat (5) @(posedge clk);

        $display("holdoff_logic_tb: detections right after a release");
        back_to_back(6'd3, RELEASE_NS + 0.5);
        back_to_back(6'd1, RELEASE_NS + 0.5);
        back_to_back(6'd30, RELEASE_NS + 0.5);

        $display("holdoff_logic_tb: glitches");
        check("det has no runt pulse", shortest_det > 1.0, $sformatf("shortest det pulse %.2f ns", shortest_det));
        check("rel is one period", shortest_rel > period - 0.2, $sformatf("shortest rel pulse %.2f ns", shortest_rel));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "holdoff_logic_tb: %0d checks failed", failed);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #200us;
        $fatal(1, "holdoff_logic_tb: time-out");
    end

endmodule
