// Model hold-off bench

`timescale 1ns / 1ps

module model_holdoff;

    real        clock_period;
    real        clock_phase;
    real        pd_release;
    real        photon_time;
    real        stop_time;
    real        vth;
    int         code;
    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic       photon = 1'b0;
    logic [5:0] code_bits;
    logic       det;
    real        anode;
    real        rise_at = -1.0;
    real        fall_at = -1.0;

    auchold dut (.clk(clk), .code(code_bits), .pd(pd), .det(det), .photon(photon), .anode(anode));

    // Read the run
    initial begin
        if (!$value$plusargs("clock_period=%f", clock_period) || !$value$plusargs("clock_phase=%f", clock_phase) ||
            !$value$plusargs("pd_release=%f", pd_release) || !$value$plusargs("photon_time=%f", photon_time) ||
            !$value$plusargs("stop_time=%f", stop_time) || !$value$plusargs("vth=%f", vth) ||
            !$value$plusargs("code=%d", code))
            $fatal(1, "model_holdoff: a plusarg of the run is missing");
        code_bits = code[5:0];
    end

    // Clock, power-down and the photon
    initial begin
        #0.001;
        #(clock_phase - 0.001);
        forever begin
            clk = 1'b1;
            #(clock_period / 2.0);
            clk = 1'b0;
            #(clock_period / 2.0);
        end
    end

    initial begin
        #0.1 pd = 1'b1;
        #(pd_release - 0.1) pd = 1'b0;
    end

    initial begin
        #0.001;
        #(photon_time - 0.001) photon = 1'b1;
        #0.1 photon = 1'b0;
    end

    // Time the anode through vth after the photon
    always @(anode) begin
        if ($realtime > photon_time && rise_at < 0.0 && anode > vth)
            rise_at = $realtime;
        else if (rise_at >= 0.0 && fall_at < 0.0 && anode < vth)
            fall_at = $realtime;
    end

    // Report
    initial begin
        #0.001;
        #(stop_time - 0.001);
        if (rise_at < 0.0 || fall_at < 0.0)
            $fatal(1, "model_holdoff: the anode did not cross vth both ways after the photon");
        $display("rise_ns = %.4f", rise_at);
        $display("fall_ns = %.4f", fall_at);
        $display("holdoff_ns = %.4f", fall_at - rise_at);
        $finish;
    end

endmodule
