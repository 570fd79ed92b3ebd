// Model smoke run

`timescale 1ns / 1ps

module auchold_smoke_tb;

    real        period = 4.0;
    logic       clk = 1'b0;
    logic [5:0] code = 6'd1;
    logic       pd = 1'b0;
    logic       photon = 1'b0;
    wire        det;
    real        anode;
    int         failures = 0;

    auchold dut (.clk(clk), .code(code), .pd(pd), .det(det), .photon(photon), .anode(anode));

    always #(period / 2.0) clk = ~clk;

    // Fire one photon and print its hold-off
    task automatic fire(input logic [5:0] value, input real phase);
        int start;
        code = value;
        @(posedge clk);
        #(phase * period);
        start = dut.holdoffs;
        photon = 1'b1;
        #(0.1) photon = 1'b0;
        wait (dut.holdoffs != start || $realtime > 2000.0 + 5.0 * period * 64);
        if (dut.holdoffs == start) begin
            $display("smoke: code %0d never ended", value);
            failures++;
        end else begin
            $display("smoke: code %0d, phase %.2f, hold-off %.3f ns (%0d periods, phi %.3f, t_det %.3f ns, t_rel %.3f ns, sum %.3f ns)",
                     value, phase, dut.holdoff_ns, dut.holdoff_periods, dut.holdoff_phi, dut.holdoff_t_det, dut.holdoff_t_rel, dut.holdoff_sum);
        end
        wait (!dut.reset_gate && dut.arm);
        repeat (3) @(posedge clk);
    endtask

    initial begin
        $display("smoke: power-down");
        #(0.1) pd = 1'b1;
        repeat (5) @(posedge clk);
        $display("smoke: anode %.3f V in power-down, q %b, det %b", anode, dut.q, det);
        #(0.7 * period) pd = 1'b0;
        wait (dut.holdoffs == 1);
        wait (!dut.reset_gate && dut.arm);
        $display("smoke: armed at %.1f ns, wake-up hold-off %.2f ns, anode %.4f V", $realtime, dut.holdoff_ns, anode);
        repeat (3) @(posedge clk);
        fire(6'd1, 0.1);
        fire(6'd1, 0.6);
        fire(6'd30, 0.3);
        fire(6'd63, 0.8);
        $display("smoke: finished at %.1f ns with %0d failures", $realtime, failures);
        if (failures != 0) $fatal(1, "smoke: failed");
        $finish;
    end

endmodule
