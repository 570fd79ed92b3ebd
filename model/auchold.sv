// auchold timed model

`timescale 1ns / 1ps

module auchold (
    input  logic       clk,
    input  logic [5:0] code,
    input  logic       pd,
    output logic       det,
    input  logic       photon,
    output real        anode
);

    // Bench sensor
    localparam real SENSOR_OHM = 250.0;
    localparam real EXCESS_V = 2.0;
    localparam real LATCH_A = 100.0e-6;
    localparam real STOP_V = EXCESS_V - LATCH_A * SENSOR_OHM;

    // Integration step
    localparam real STEP_NS = 0.002;
    localparam real SETTLED_V = 1.0e-4;

    // Parameters
    real vdda, vth, c_anode, t_cmp, t_set, t_det, r_quench, t_sample, t_clk_rel;
    real t_ls_up, t_clear, t_reset_on, r_reset, t_det_fall, r_keeper, t_rearm, t_ready;
    bit  loaded = 0;

    // Decision instant
    real sample_delay;
    real input_delay;

    // Logic side
    logic clk_logic = 1'b0;
    logic det_logic = 1'b0;
    logic ready_logic = 1'b0;
    logic rel;
    logic rel_out = 1'b0;
    real  logic_edge = 0.0;

    // Front end
    logic pd_hv = 1'b0;
    logic rel_hv = 1'b0;
    logic cmp = 1'b0;
    logic q = 1'b0;
    logic arm = 1'b1;
    logic det_in = 1'b0;
    logic ready_in = 1'b0;
    logic quench_gate = 1'b0;
    logic reset_gate = 1'b0;
    logic keeper_gate = 1'b1;
    logic avalanche = 1'b0;

    // Pending changes, each tagged with the change that scheduled it
    int q_change = 0;
    int release_count = 0;
    int crossing_count = 0;
    int wake_count = 0;
    int quench_due = 0;
    int det_due = 0;
    int reset_on_due = 0;
    int reset_off_due = 0;
    int cmp_due = 0;
    int ready_due = 0;

    // Anode network
    real  anode_v = 0.0;
    real  last_update = 0.0;
    real  g_total = 0.0;
    real  target_v = 0.0;
    event changed;
    event rose;
    event fell;

    // Hold-off terms, from crossing to crossing
    real holdoff_ns = 0.0;
    int  holdoffs = 0;
    real rise_time = 0.0;
    real fall_time = 0.0;
    real det_time = 0.0;
    real first_edge = 0.0;
    real release_edge = 0.0;
    real period_ns = 0.0;
    real holdoff_t_det = 0.0;
    real holdoff_t_rel = 0.0;
    real holdoff_phi = 0.0;
    int  holdoff_periods = 0;
    real holdoff_sum = 0.0;
    bit  counted = 0;
    bit  awaiting_edge = 0;
    real last_pin_edge = -1.0;

    holdoff_logic logic_core (
        .clk(clk_logic), .code(code), .pd(pd), .det_in(det_logic), .ready_in(ready_logic),
        .rel(rel), .det(det)
    );

    // Read one parameter
    task automatic fetch(input string name, output real value, inout int missing);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("auchold: parameter %s is missing", name);
            missing++;
        end
    endtask

    // Read every parameter at time 0
    initial begin
        int missing;
        missing = 0;
        fetch("vdda", vdda, missing);
        fetch("vth", vth, missing);
        fetch("c_anode", c_anode, missing);
        fetch("t_cmp", t_cmp, missing);
        fetch("t_set", t_set, missing);
        fetch("t_det", t_det, missing);
        fetch("r_quench", r_quench, missing);
        fetch("t_sample", t_sample, missing);
        fetch("t_clk_rel", t_clk_rel, missing);
        fetch("t_ls_up", t_ls_up, missing);
        fetch("t_clear", t_clear, missing);
        fetch("t_reset_on", t_reset_on, missing);
        fetch("r_reset", r_reset, missing);
        fetch("t_det_fall", t_det_fall, missing);
        fetch("r_keeper", r_keeper, missing);
        fetch("t_rearm", t_rearm, missing);
        fetch("t_ready", t_ready, missing);
        if (missing != 0)
            $fatal(1, "auchold: %0d parameters missing", missing);

        // Split the decision instant between clock and data
        sample_delay = t_sample > 0.0 ? t_sample : 0.0;
        input_delay = t_sample < 0.0 ? -t_sample : 0.0;
        if (t_clk_rel < sample_delay)
            $fatal(1, "auchold: t_clk_rel %.3f ns is shorter than t_sample %.3f ns", t_clk_rel, t_sample);

        rebuild();
        loaded = 1;
    end

    // Thevenin target of the anode
    function automatic void rebuild();
        real g_avalanche, g_quench, g_reset, g_keeper;
        g_avalanche = avalanche ? 1.0 / SENSOR_OHM : 0.0;
        g_quench = quench_gate ? 1.0 / r_quench : 0.0;
        g_reset = reset_gate ? 1.0 / r_reset : 0.0;
        g_keeper = keeper_gate ? 1.0 / r_keeper : 0.0;
        g_total = g_avalanche + g_quench + g_reset + g_keeper;
        target_v = g_total > 0.0 ? (g_avalanche * EXCESS_V + g_quench * vdda) / g_total : anode_v;
    endfunction

    // Time constant in ns, from pF and siemens
    function automatic real tau_ns();
        return g_total > 0.0 ? 1.0e-3 * c_anode / g_total : 1.0e9;
    endfunction

    // Instant at which the exponential from v reaches level
    function automatic real reach_ns(input real v, input real level);
        return tau_ns() * $ln((v - target_v) / (level - target_v));
    endfunction

    // Advance the anode exactly to a time
    // The step is exact for any length, so a crossing or the end of the
    // avalanche splits it at its own instant rather than at a step edge.
    task automatic advance(input real end_time);
        real span, v_next, stop_at;
        bit  stops;
        while (last_update < end_time) begin
            span = end_time - last_update;
            stops = 0;
            if (avalanche && target_v > STOP_V && anode_v < STOP_V) begin
                stop_at = reach_ns(anode_v, STOP_V);
                if (stop_at <= span) begin
                    span = stop_at;
                    stops = 1;
                end
            end
            v_next = stops ? STOP_V : target_v + (anode_v - target_v) * $exp(-span / tau_ns());

            // Detect vth crossings
            if (anode_v < vth && v_next >= vth) begin
                rise_time = last_update + reach_ns(anode_v, vth);
                crossing_count++;
                -> rose;
            end else if (anode_v >= vth && v_next < vth) begin
                fall_time = last_update + reach_ns(anode_v, vth);
                crossing_count++;
                -> fell;
            end

            anode_v = v_next;
            last_update += span;
            if (stops) begin
                avalanche = 0;
                rebuild();
            end
        end
        anode = anode_v;
    endtask

    // Integrate while the anode moves
    // Within 0.1 mV of its target, with no avalanche left to end, the anode is
    // set to the target and the loop sleeps until the next switch or photon,
    // because the keeper's 350 ns time constant would keep it stepping for most
    // of a run.
    initial begin
        wait (loaded);
        forever begin
            advance($realtime);
            if ((!avalanche || target_v <= STOP_V) && anode_v - target_v < SETTLED_V && target_v - anode_v < SETTLED_V) begin
                anode_v = target_v;
                anode = anode_v;
                @(changed);
            end else begin
                #(STEP_NS);
            end
        end
    end

    // Switch changes
    always @(quench_gate, reset_gate) begin
        advance($realtime);
        keeper_gate = !quench_gate;
        rebuild();
        -> changed;
    end

    // Photon
    always @(posedge photon) if (loaded) begin
        advance($realtime);
        if (!avalanche && (EXCESS_V - anode_v) / SENSOR_OHM >= LATCH_A) begin
            avalanche = 1;
            rebuild();
            -> changed;
        end
    end

    // Delay from now to an instant, never negative
    function automatic real later(input real instant);
        return instant > $realtime ? instant - $realtime : 0.0;
    endfunction

    // Comparator
    // cmp falls at the crossing itself, because t_rearm holds the comparator's
    // recovery together with the arm flag and the reset's own delay.
    always @(rose) cmp_due <= #(later(rise_time + t_cmp)) crossing_count;
    always @(cmp_due) if (cmp_due == crossing_count && anode_v >= vth) cmp = 1;
    always @(fell) begin
        cmp = 0;
        reset_off_due <= #(later(fall_time + t_rearm)) release_count;
    end

    // Level shifters
    always @(pd) pd_hv <= #(t_ls_up) pd;
    always @(posedge clk_logic) logic_edge = $realtime;

    // Time rel from the clock edge, so the kit flop's own delay drops out
    always @(rel) rel_out <= #(later(logic_edge + t_clk_rel - sample_delay)) rel;
    always @(rel_out) rel_hv <= #(t_ls_up) rel_out;

    // Decision instant
    always @(clk) clk_logic <= #(sample_delay) clk;
    always @(det_in) det_logic <= #(input_delay) det_in;
    always @(ready_in) ready_logic <= #(input_delay) ready_in;

    // Quench latch
    task automatic set_q(input bit by_photon);
        counted = by_photon;
        q = 1;
        arm = 0;
        q_change++;
        reset_gate = 0;
        quench_due <= #(t_set) q_change;
        det_due <= #(t_det) q_change;
    endtask

    task automatic clear_q();
        q = 0;
        q_change++;
        quench_due <= #(t_clear) q_change;
        det_due <= #(t_det_fall) q_change;
    endtask

    always @(posedge cmp) if (arm) set_q(1);
    always @(posedge pd_hv) set_q(0);
    always @(cmp, q, pd_hv) if (!pd_hv && !cmp && !q) arm = 1;

    // A rel_hv pulse clears q once, so a photon later in the same release
    // keeps q set until the next one.
    always @(posedge rel_hv) if (!pd_hv) begin
        clear_q();
        release_count++;
        reset_on_due <= #(t_reset_on) release_count;
    end

    always @(quench_due) if (quench_due == q_change) quench_gate = q;
    always @(det_due) if (det_due == q_change) det_in = q;

    // Self-timed reset
    always @(reset_on_due) if (reset_on_due == release_count && !q) reset_gate = 1;
    always @(reset_off_due) if (reset_off_due == release_count) reset_gate = 0;

    // Bias ready flag
    always @(posedge pd_hv) ready_in = 0;
    always @(negedge pd) begin
        wake_count++;
        ready_due <= #(t_ready) wake_count;
    end
    always @(ready_due) if (ready_due == wake_count && !pd) ready_in = 1;

    // Hold-off terms
    // hold-off = (N + 1 + phi) T + t_det + t_rel, each term referred to the clk pin
    always @(posedge clk) begin
        if (last_pin_edge >= 0.0) period_ns = $realtime - last_pin_edge;
        last_pin_edge = $realtime;
    end

    // t_det, vth crossing to the latest clk edge that takes det_in
    always @(posedge det_in) if (counted) begin
        det_time = $realtime;
        holdoff_t_det = det_time - t_sample - rise_time;
        awaiting_edge = 1;
    end

    // First edge that takes it, and the edge that sets rel
    always @(posedge clk_logic) if (awaiting_edge && det_logic) begin
        first_edge = $realtime - sample_delay;
        awaiting_edge = 0;
    end

    always @(posedge rel) release_edge = logic_edge - sample_delay;

    // t_rel, phi and N + 1 once the anode is back through vth
    always @(fell) begin
        holdoff_ns = fall_time - rise_time;
        if (counted && period_ns > 0.0) begin
            holdoff_t_rel = fall_time - release_edge;
            holdoff_phi = (first_edge - rise_time - holdoff_t_det) / period_ns;
            holdoff_periods = int'((release_edge - first_edge) / period_ns);
            holdoff_sum = (holdoff_periods + holdoff_phi) * period_ns + holdoff_t_det + holdoff_t_rel;
        end else begin
            holdoff_periods = 0;
        end
        holdoffs++;
    end

endmodule
