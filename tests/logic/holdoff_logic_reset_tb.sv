// Hold-off logic reset test

`timescale 1ns / 1ps

module holdoff_logic_reset_tb;

    // Front-end timing, from pd rising to det_in rising and from rel rising
    // to det_in falling
    localparam real SET_NS = 1.5;
    localparam real RELEASE_NS = 2.5;
    localparam real PERIOD_NS = 4.0;
    localparam real STEP_NS = 0.01;
    localparam int HOLDOFFS = 6;

    logic       clk = 1'b0;
    logic [5:0] code = 6'd3;
    logic       pd = 1'b0;
    logic       det_in = 1'b0;
    logic       ready_in = 1'b0;
    wire        rel;
    wire        det;

    bit      watching = 1'b0;
    int      unknown = 0;
    int      samples = 0;
    int      releases = 0;
    int      seed = 17;

    holdoff_logic dut (
        .clk(clk), .code(code), .pd(pd), .det_in(det_in), .ready_in(ready_in),
        .rel(rel), .det(det)
    );

    // Clock
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Front end: pd and a photon set q, rel clears it
    always @(posedge pd) begin
        #(SET_NS);
        if (pd) det_in = 1'b1;
    end
    always @(posedge rel) begin
        releases++;
        #(RELEASE_NS);
        if (!pd) det_in = 1'b0;
    end

    // Count unknown outputs at every step and on every change
    // Each output is compared with 0 and 1 in turn, because Icarus gave
    // $isunknown of these two nets as true while both were known.
    function automatic bit unknown_output();
        return !(rel === 1'b0 || rel === 1'b1) || !(det === 1'b0 || det === 1'b1);
    endfunction
    always #(STEP_NS) begin
        if (watching) begin
            samples++;
            if (unknown_output()) begin
                unknown++;
                if (unknown <= 5) $display("logic_reset: rel %b det %b at %.2f ns", rel, det, $realtime);
            end
        end
    end
    always @(rel or det) begin
        if (watching && unknown_output()) begin
            unknown++;
            if (unknown <= 5) $display("logic_reset: rel %b det %b at %.2f ns", rel, det, $realtime);
        end
    end

    // Release pd, then watch from the next clock edge
    task automatic release_pd(input real delay);
        #(delay);
        pd = 1'b0;
        @(posedge clk);
        watching = 1'b1;
    endtask

    // One photon at a pseudo-random phase, after the channel has re-armed
    task automatic photon(input logic [5:0] value);
        int wait_steps;
        code = value;
        wait_steps = 3 + $urandom(seed) % 5;
        seed = seed + 1;
        repeat (wait_steps) @(posedge clk);
        #((($urandom(seed) % 400) / 100.0));
        det_in = 1'b1;
        @(negedge det_in);
    endtask

    initial begin
        int start;

        // Power-down with the clock running
        #(0.1);
        pd = 1'b1;
        $display("logic_reset: pd high for 20 ns with the clock running");
        release_pd(20.2);
        $display("logic_reset: pd released, watching rel and det from %.2f ns", $realtime);

        // Wake-up ends on ready
        #(37.0);
        ready_in = 1'b1;
        wait (releases == 1);
        @(negedge det_in);
        $display("logic_reset: wake-up hold-off ended at %.2f ns", $realtime);

        // Hold-offs at several codes
        start = releases;
        photon(6'd1);
        photon(6'd3);
        photon(6'd5);
        photon(6'd2);
        $display("logic_reset: %0d hold-offs ended by %.2f ns", releases - start, $realtime);

        // Power-down again in the high phase of clk, then two more hold-offs
        watching = 1'b0;
        @(posedge clk);
        #(0.5);
        pd = 1'b1;
        ready_in = 1'b0;
        watching = 1'b1;
        repeat (5) @(posedge clk);
        watching = 1'b0;
        @(posedge clk);
        release_pd(1.0);
        $display("logic_reset: pd released again at %.2f ns", $realtime);
        #(21.0);
        ready_in = 1'b1;
        wait (releases == start + 5);
        @(negedge det_in);
        photon(6'd4);
        photon(6'd0);

        $display("logic_reset: %0d releases and %0d samples", releases, samples);
        if (releases != HOLDOFFS + 2) begin
            $display("logic_reset: expected %0d releases", HOLDOFFS + 2);
            $fatal(1, "logic_reset: the run did not complete its hold-offs");
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // Time-out
    initial begin
        #(5000.0);
        $fatal(1, "logic_reset: time-out at %.1f ns", $realtime);
    end

endmodule
