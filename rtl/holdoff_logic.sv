// Hold-off counter and release

module holdoff_logic (
    input  logic       clk,
    input  logic [5:0] code,
    input  logic       pd,
    input  logic       det_in,
    input  logic       ready_in,
    output logic       rel,
    output logic       det
);

    logic       pd_n;
    logic       clk_on;
    logic       gclk;
    logic       enable;
    logic [1:0] reset_sync;
    logic       rst_n;
    logic [1:0] det_sync;
    logic [1:0] ready_sync;
    logic       det_s;
    logic       ready_s;
    logic       hold;
    logic       wake;
    logic       match;
    logic       rel_next;
    logic [5:0] count;
    logic [5:0] count_up;

    // Input clock gate
    assign pd_n = ~pd;
    sky130_fd_sc_hd__and2_1 clock_and (.A(clk), .B(pd_n), .X(clk_on));

    // Reset synchroniser
    always_ff @(posedge clk_on or negedge pd_n)
        if (!pd_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    assign rst_n = reset_sync[1];

    // Detection and ready synchronisers
    always_ff @(posedge clk_on or negedge pd_n)
        if (!pd_n) begin
            det_sync   <= 2'b00;
            ready_sync <= 2'b00;
        end else begin
            det_sync   <= {det_sync[0], det_in};
            ready_sync <= {ready_sync[0], ready_in};
        end
    assign det_s   = det_sync[1];
    assign ready_s = ready_sync[1];

    // Counter clock gate
    assign enable = det_s | rel | hold;
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk_on), .GATE(enable), .GCLK(gclk));

    // Release condition
    // The wake-up hold-off ignores the code and ends on ready once the count
    // has reached 2, so a count of 63 wrapping to 0 never delays it.
    assign count_up = count + 6'd1;
    assign match    = wake ? ready_s & (count != 6'd0) : count_up == code;

    // Counter and hold
    // The count is zero while rel or hold is set, so the edge that clears hold
    // never counts the stale synchroniser level of the hold-off just ended.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            count <= 6'd0;
            hold  <= 1'b0;
        end else begin
            count <= (rel | hold) ? 6'd0 : count_up;
            hold  <= rel;
        end

    // Release flop
    // rel drives the thick-oxide input of ls_up on top of its logic fan-out, and
    // a _1 flop took 0.7 ns into that load at ss, so a _4 flop is placed by name.
    assign rel_next = ~rel & ~hold & match;
    sky130_fd_sc_hd__dfrtp_4 release_flop (.CLK(gclk), .D(rel_next), .RESET_B(rst_n), .Q(rel));

    // Wake-up flag
    // It clears on the edge after rel rises, together with rel, to avoid a
    // runt pulse on det.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n)
            wake <= 1'b1;
        else if (rel)
            wake <= 1'b0;

    // Detection output
    assign det = det_in & ~(pd | wake | rel);

endmodule
